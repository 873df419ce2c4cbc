No absolute ceiling on vq
=========================

The Q loop limits vq only through the replica's own state. The state clamp lowers vq once the replica has latched with qa above qb, and nothing else stops the loop from raising vq. A Q replica whose offsets ask for a high vq therefore gets it. In the 30-sample ac run at fast_hot (``signoff sim signoff/subgem.toml ac --corner fast_hot --samples 30``), sample 17 regulates with vq at 1.957 V and gives 2.20 dB of ripple, and the four next highest samples sit between 1.70 and 1.78 V with ripple of 1.41 to 1.57 dB. Ripple rises with vq, because a higher vq lowers the filter nodes' net conductance and raises section Q. A ceiling near 1.8 V would therefore cut the ripple of these samples as well as hold the tuning pfets to their rating. The vq that the loop needs at nominal process is 1.585 V at fast_hot and 1.811 V at ss, 125 C, res low and 5.0 V, so a ceiling must stay between about 1.65 and 1.8 V at every corner and supply, and would clip the ss, 125 C case by a few millivolts.

Two references for such a ceiling were tried in a trial deck with the bias block, run with ``signoff sim`` at tt, slow_cold, fast_hot, the ss and ff crossings and the passive crossings. Neither deck is kept in the project.

- A PNP (pnp_05v5, 3.4 um) Vbe in series with res_high_po fed from the bias block's 10 uA beta-multiplier line. The multiplier's I·R rises from 0.33 V at slow_cold to 0.78 V at fast_hot and 0.94 V at ss, 125 C, and Vbe falls from 0.85 to 0.58 V. With the resistor scaled for the flattest sum, the reference spreads by 5.4% either way over the locked corners and the ss and ff crossings, and by 9% with the passive crossings. Scaled so that it never exceeds 1.8 V, it falls to about 1.63 V at fast_hot, 45 mV above the nominal vq there, and would clip most mismatch samples.
- A bandgap core of the Banba kind at 1.72 V (self-biased g5v0d10v5 core, 1:8 PNPs, res_high_po of 27, 247 and 355 kohm). At slow_cold and 2.5 V the operating point lands in the state where the PNPs carry almost no current and the core runs on its R2 resistors, with the output at 1.06 V, because the start-up releases before the diodes conduct. At fast_hot the core's offset moves by 4.5 mV between 2.5 and 5.0 V, which the ratio of R3 to R1 of about 13 turns into 1.65 to 1.83 V. Wider and longer core devices (40/8 um) changed neither figure.

A ceiling that holds within a few percent needs an amplifier-forced core whose start-up senses the diode current, and a comparator that works with its inputs near 1.7 V at 2.5 V of supply. It is not built. The item stays in signoff/pending with the figures above.
