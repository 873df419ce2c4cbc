Extracted low-pass f0 below the schematic
=========================================

With biquad_hf extracted inside the filter, the section_hf bench gives f0 = 37.32 MHz at tt, against 40.15 MHz for the schematic without wire loads (30.44 against 32.49 MHz at slow_cold and 46.66 against 50.66 MHz at fast_hot). Q moves by less than 0.001. The extraction adds about 90 fF between the two nodes of each pair and 20 to 30 fF from each node to vss. About 63 fF of the coupling comes from the MIM halves themselves, since Magic puts about 16 fF between the plates of each half beyond the device's area value. Channel and trunk wiring adds the rest. Both node capacitances grow by about 7.5%, so f0 falls by 7% and Q holds.

The section has since been re-centred on the extracted netlist: the MIM halves are now 13.0 um (c1) and 12.8 um (c2) square, with the high-pass section and the buffer current changed as well, and the upper edge sits 5% or more inside its window at both extreme corners in the sign-off run.

The figures above are from ``signoff run signoff/biquad_hf.toml`` and ``signoff sim signoff/biquad_hf.toml section_hf --schematic`` at each corner.
