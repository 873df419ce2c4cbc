Replica gm spread from single string current devices
====================================================

A 10-sample mismatch run at tt gave a rail spread of 11 mV, 2.7 % of gm, against the 1.5 % replica share. The string's top source and bottom sink were single small devices whose ratio to the bridge currents sets gm directly, and the narrow level shifters added offset against a bridge gain of 4.8. The vreg mirror devices are now 24/3 um, the bottom sink is two stacks of two vbr devices, the level shifters are 16/4 um and the bridge load is 40 kohm, which brought the spread to 1.4 to 1.65 % in three 20-sample runs.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
