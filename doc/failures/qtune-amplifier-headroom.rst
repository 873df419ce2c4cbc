Q loop amplifier out of headroom at slow_cold
=============================================

The loop bench of the sign-off run gave the Q loop a dc gain of 34.5 dB at tt and 27.2 dB at fast_hot but only 7.4 dB at slow_cold. At 2.5 V the level shifters put the amplifier's inputs near 2.2 V, so its tail sat near 1.1 V, while the 20/0.5 um vq device needed its gate at about 1.15 V. The output pair was then in triode. The same limit stopped vq at 1.24 V at ff, 125 C and 2.5 V, where 1.58 V is needed, and the high-pass Q fell to 0.866 there.

Cause of the slow_cold Q rise
-----------------------------

With the gain restored, section Q at slow_cold lands about 3% over tt. A deck that injects a differential ac current at 10 Hz into each node pair in turn, and inverts the two-by-two impedance of each section, shows the net conductance of each node beyond its damping gm. With the gain restored by the wider vq device alone, every node sits 0.4 to 2.0% of gm lower at slow_cold than at tt, and node 1 of each section moves most (biquad_lf 0.21% at tt and −1.01% at slow_cold, biquad_hf 0.55% and −1.43%). Node 1 holds the damping unit, whose output conductance at the operating point falls from 4.6% of gm at tt to 3.7% at slow_cold and rises to 8.5% at fast_hot, while the 0.038 unit of extra fixed cross pair at node 1 follows gm. The replica copies node 2 and does not see it. Earlier trials of the node-1 tuning share (0.2 and 0.287 unit in biquad_lf, 0.25 and 0.25 or 0.364 and 0.2 unit in biquad_hf) and of the replica target (196 and 235 mV) moved the fast_hot Q by up to 2.5% but the slow_cold Q by under 0.3%.

By estimate from these figures, a replica that also holds the damping unit's output conductance needs about half a unit per copy side to move the slow_cold Q by 1%. That costs about 0.7 mW at tt, where the supply has 0.2 mW left under its 14 mW budget, and it would lift the fast_hot Q by about 4%. Long-channel (1 um) fixed cross pairs in the replica moved the fast_hot Q by −4% and the slow_cold Q by only −0.4% relative to tt. Neither is used.

Fix
---

The vq device is 2 x 50/0.5 um, and the level shifters are 48/1.5 um in place of 16/4 um, so their Vsg sits near threshold and the amplifier's tails sit lower. This restores the loop gain (first attempt). The replica's fixed cross pairs are 0.475/0.81 um in place of 0.46/0.78 um. The loop then sets vq lower at every corner, so section Q sits 1.5% under its design value at tt and the slow_cold rise lands inside the 3% window (second attempt). The tt ripple falls from 0.98 to 0.90 dB.

The figures come from ``signoff sim signoff/subgem.toml section_lf section_hf loop ac startup vq_range detector --corner tt,slow_cold,fast_hot --samples 0 -j 2`` and ``signoff sim signoff/subgem.toml loop ac section_lf section_hf --corner fast_hot --at vdd=2.5 --samples 0 -j 2``. The column fh 2.5 V is fast_hot at a 2.5 V supply.

.. list-table:: Q loop
   :header-rows: 1

   * - Attempt
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - fh 2.5 V
   * - before
     - q_loop_dc_db
     - 34.5
     - 7.4
     - 27.2
     -
   * - 1
     - q_loop_dc_db
     - 42.2
     - 40.8
     - 34.4
     - 29.2
   * - 1
     - q_phase_margin_deg (rail loop)
     - 83.3 (86.3)
     - 82.8 (84.4)
     - 87.2 (87.5)
     - 88.7 (87.7)
   * - 2
     - q_loop_dc_db
     - 42.0
     - 40.9
     - 34.7
     - 30.2
   * - 2
     - q_phase_margin_deg (rail loop)
     - 83.2 (86.4)
     - 82.5 (84.5)
     - 87.1 (87.7)
     - 88.4 (87.9)

.. list-table:: Section Q, band edges and ripple
   :header-rows: 1

   * - Attempt
     - Figure
     - tt
     - slow_cold
     - fast_hot
     - fh 2.5 V
   * - before
     - Q high-pass, low-pass
     - 1.008, 1.026
     - 1.027, 1.048
     - 1.019, 1.029
     -
   * - 1
     - Q high-pass, low-pass
     - 1.011, 1.028
     - 1.040, 1.061
     - 1.029, 1.039
     - 1.027, 1.038
   * - 1
     - edges (MHz), ripple (dB)
     - 1.945, 38.71, 0.98
     - 1.565, 31.82, 1.08
     - 2.393, 47.41, 1.00
     - 2.390, 47.29, 0.99
   * - 2
     - Q high-pass, low-pass
     - 0.994, 1.011
     - 1.023, 1.044
     - 1.006, 1.016
     - 1.005, 1.015
   * - 2
     - edges (MHz), ripple (dB)
     - 1.951, 38.53, 0.90
     - 1.570, 31.69, 1.00
     - 2.404, 47.14, 0.94
     - 2.402, 47.03, 0.96

The first attempt misses q_section_hf at slow_cold (1.061 against at most 1.058). The second meets every row of the run at the three corners except the power row at fast_hot (36.2 mW against 20 mW), which the circuit missed before by the same amount. The same holds when every bench of the configuration runs at the three corners without mismatch samples. Supply power at tt is 13.85 mW (first) and 13.80 mW (second). vq settles in at most 4.34 and 4.35 us, and peaks at 1.602 and 1.560 V. With the planted fault q_amplifier_pair_swapped, the section_lf bench still gives a high-pass Q out of its row (0.893 to 1.345).

``signoff sim signoff/subgem.toml ac --corner fast_hot --samples 10 -j 2`` on the second attempt gives vq from 1.431 to 1.739 V, ripple at most 1.43 dB and a lower edge of at most 2.499 MHz. The circuit before gave 1.463 to 1.779 V, 1.57 dB and 2.466 MHz.

The node 1 output conductance is not cancelled, so the slow_cold rise of about 3% is held by centring, not removed. Q tuning then has no margin left for a further corner shift of the same size.
