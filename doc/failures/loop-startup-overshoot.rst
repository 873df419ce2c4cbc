Rail overshoot after release with a small gate capacitor
========================================================

With a 4 pF gate capacitor the rail overshot by 93 mV at ff, 125 C and 5.0 V. The amplifier can move the gate by only 2.5 uA, so once the pre-bias released the gate lagged the rising supply, and the short-channel pass device gained current as its drain voltage grew. The gate capacitor went back to 10 pF and the pre-bias sink down to 20 uA, leaving a 23 mV overshoot at ff, -40 C, res low, 5.0 V and none above 1 mV at the other corners.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
