Q loop amplifier out of headroom at slow_cold
=============================================

The loop bench of the sign-off run gives the Q loop a dc gain of 34.5 dB at tt and 27.2 dB at fast_hot but only 7.4 dB at slow_cold. At 2.5 V the level shifters put the amplifier's inputs near 2.2 V, so its tail sits near 1.1 V, while the vq device needs its gate at about 1.15 V. The output pair is then in triode. The same limit stops vq at 1.24 V at ff, 125 C and 2.5 V (make crossings), where 1.58 V is needed, and the high-pass Q falls to 0.866 there.

A vq device of 2 x 50 um in place of 20 um lifts the gate, and with a res_high_po load of about 7.8 kohm across the replica pair in place of its narrower fixed cross pairs the loop gain becomes 36 to 42 dB at all three corners. Section Q at slow_cold then lands 2.8 to 3.0% (high-pass) and 3.3 to 4.0% (low-pass) over tt in every variant tried: a node-1 tuning share of 0.2 and 0.287 unit in biquad_lf, a replica target of 196 and 235 mV, and biquad_hf's tuning shares at 0.25 and 0.25 or 0.364 and 0.2 unit. These variants moved the fast_hot Q by up to 2.5% but the slow_cold Q by under 0.3%. So the present hold of section Q within 3% rests partly on the low loop gain at slow_cold, and the slow_cold offset has a cause that the tuning shares do not reach. Not fixed. The circuit keeps the 20 um vq device, and the item stands in signoff/pending.

The figures are from the section_lf, section_hf and loop benches run with ``signoff sim`` on trial copies of the cells, which are not kept in the project.
