Q loop amplifier out of headroom at slow_cold
=============================================

The loop bench of the sign-off run gives the Q loop a dc gain of 34.5 dB at tt and 27.2 dB at fast_hot but only 7.4 dB at slow_cold. At 2.5 V the level shifters put the amplifier's inputs near 2.2 V, so its tail sits near 1.1 V, while the vq device needs its gate at about 1.15 V. The output pair is then in triode. The same limit stops vq at 1.24 V at ff, 125 C and 2.5 V (make crossings), where 1.58 V is needed, and the high-pass Q falls to 0.866 there.

A vq device of 2 x 50 um in place of 20 um lifts the gate, and with a res_high_po load of about 7.8 kohm across the replica pair in place of its narrower fixed cross pairs the loop gain becomes 36 to 42 dB at all three corners. Section Q at slow_cold then lands 2.8 to 3.0% (high-pass) and 3.3 to 4.0% (low-pass) over tt in every variant tried: a node-1 tuning share of 0.2 and 0.287 unit in biquad_lf, a replica target of 196 and 235 mV, and biquad_hf's tuning shares at 0.25 and 0.25 or 0.364 and 0.2 unit. These variants moved the fast_hot Q by up to 2.5% but the slow_cold Q by under 0.3%. So the present hold of section Q within 3% rests partly on the low loop gain at slow_cold, and the slow_cold offset has a cause that the tuning shares do not reach.

A deck that injects a differential ac current at 10 Hz into each node pair in turn, and inverts the two-by-two impedance of each section, shows where it sits. Node 2, a copy of the replica, stays within 1% of gm of zero at every corner. Node 1 does not. With node 1's fixed and tuning parts made equal to node 2's, node 1's conductance beyond the damping unit's gm is 4.0% of gm at tt, 0.2% at slow_cold and 2.9% at fast_hot (biquad_lf, with the gain restored). That is the output conductance of the damping unit, which the design cancels with 0.038 unit more fixed cross pair at node 1. A fixed pair follows gm, not output conductance, so node 1 is 3.2 to 3.7% of gm short of damping at slow_cold in every split tried. The replica copies node 2, which holds no damping unit, so vq cannot correct it. Not fixed. A replica that holds the damping unit's output conductance too, or a damping unit whose output conductance is cancelled by a like device, would address it. The circuit keeps the 20 um vq device, and the item stands in signoff/pending.

The figures are from the section_lf, section_hf and loop benches and the node-conductance deck, run with ``signoff sim`` on trial copies of the cells. The trial copies and the deck are not kept in the project.
