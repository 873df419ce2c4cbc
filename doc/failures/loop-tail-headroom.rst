Amplifier tail in triode
========================

With 10 uA of tail and 100 kohm of degeneration the tail sink had 0.18 V across it at tt and less at ff, 125 C, below its Vdsat of 0.22 V. The 0.5 V drop across the degeneration resistors took the headroom. The tail is now 5 uA and the level shifters have a lower w/l, which raises the pair inputs and leaves the tail sink 0.12 V clear at ff, 125 C.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
