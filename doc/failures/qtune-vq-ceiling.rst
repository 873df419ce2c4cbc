No absolute ceiling on vq
=========================

The Q loop limits vq only through the replica's own state. The state clamp lowers vq once the replica has latched with qa above qb, and nothing else stops the loop from raising vq. A Q replica whose offsets ask for a high vq therefore gets it. In the 30-sample ac run at fast_hot (``signoff sim signoff/subgem.toml ac --corner fast_hot --samples 30``), sample 17 regulates with vq at 1.957 V and gives 2.20 dB of ripple, and the four next highest samples sit between 1.70 and 1.78 V with ripple of 1.41 to 1.57 dB. Ripple rises with vq, because a higher vq lowers the filter nodes' net conductance and raises section Q. A ceiling near 1.8 V would therefore cut the ripple of these samples as well as hold the tuning pfets to their rating. The vq that the loop needs at nominal process is 1.585 V at fast_hot and 1.811 V at ss, 125 C, res low and 5.0 V, so a ceiling must stay between about 1.65 and 1.8 V at every corner and supply, and would clip the ss, 125 C case by a few millivolts.

Two references for such a ceiling were first tried in a trial deck with the bias block, run with ``signoff sim`` at tt, slow_cold, fast_hot, the ss and ff crossings and the passive crossings. Neither deck is kept in the project.

- A PNP (pnp_05v5, 3.4 um) Vbe in series with res_high_po fed from the bias block's 10 uA beta-multiplier line. The multiplier's I·R rises from 0.33 V at slow_cold to 0.78 V at fast_hot and 0.94 V at ss, 125 C, and Vbe falls from 0.85 to 0.58 V. With the resistor scaled for the flattest sum, the reference spreads by 5.4% either way over the locked corners and the ss and ff crossings, and by 9% with the passive crossings. Scaled so that it never exceeds 1.8 V, it falls to about 1.63 V at fast_hot, 45 mV above the nominal vq there, and would clip most mismatch samples.
- A bandgap core of the Banba kind at 1.72 V (self-biased g5v0d10v5 core, 1:8 PNPs, res_high_po of 27, 247 and 355 kohm). At slow_cold and 2.5 V the operating point lands in the state where the PNPs carry almost no current and the core runs on its R2 resistors, with the output at 1.06 V, because the start-up releases before the diodes conduct. At fast_hot the core's offset moves by 4.5 mV between 2.5 and 5.0 V, which the ratio of R3 to R1 of about 13 turns into 1.65 to 1.83 V. Wider and longer core devices (40/8 um) changed neither figure.

A third reference was built and run in the whole filter: a bandgap whose PNP core (1 to 8, res_high_po) is forced by a pmos-input amplifier, with degenerated mirrors and a 4 pF dominant pole. It gave 1.211 to 1.219 V over the locked corners and the ss, ff and passive crossings, 6.7 mV sigma in 10 mismatch samples, 57 to 65 degrees of loop phase margin and settled within 3 us of the supply ramp. A comparator on 0.73 of vq against it passed only the current beyond half its 5 uA tail to qamp, mirrored eight times, so it drew nothing below its 1.67 V trip. With the Q replica pulled towards a high vq by a current from qb into qa, vq stopped at 1.68 to 1.72 V at the three corners, and in the 30-sample ac run at fast_hot the highest vq fell to 1.68 V and the largest ripple to 1.28 dB (``signoff sim`` runs of the sign-off configuration with the ceiling's bench added). At ss, 125 C, res low and 5.0 V, however, the nominal circuit needs vq above the trip, the ceiling holds it there, and the Q loop's phase margin fell to 4 degrees with eight mirror fingers and 28 degrees with four (``make crossings`` and the loop bench at that crossing), because the ceiling path's gain moves the loop's crossover to 8 to 9 MHz. A softer path holds vq up to about 90 mV above the trip when the Q amplifier is driven to its limit. The ceiling was therefore taken out again. A ceiling path with its own compensation, or a trip above the highest vq that any corner needs, is still to be found, and the item stays in signoff/pending.

With the Q loop's gain restored (failure note "Q loop amplifier out of headroom") and without a ceiling, the 30-sample ac run at fast_hot gives vq of at most 1.714 V and ripple of at most 1.37 dB, and ss, 125 C, res low, 5.0 V settles at 1.786 V (``make mismatch30`` and ``make crossings``).
