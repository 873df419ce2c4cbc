Rail held at the release threshold
==================================

An operating point at ss, -40 C and 2.5 V held vreg at 0.94 V with the pre-bias enable and the amplifier tail switch both half on, so the pass device carried only what the load drew at that voltage. The detector had no hysteresis and the tail switch turned the amplifier off while the pre-bias was active, so nothing pushed the rail past the threshold. The tail switch was removed, so the amplifier always pulls the gate the right way, and the detector got 20 uA of extra load until release, giving 75 to 120 mV of hysteresis.

The figures above are from the block test decks used during design, which drive the block from ideal sources and are not kept in the project.
