Rail held low by the release pull-up
====================================

In 30 ac mismatch samples at fast_hot (``signoff sim signoff/subgem.toml ac --corner fast_hot --samples 30 -j 2``), samples 14 and 16 took a false operating point. In sample 14 vreg was at 0.68 V, detect at 1.97 V and release at 4.22 V, and the edges read 0.79 and 8.45 MHz. Every operating point of the 30 samples needed gmin stepping, and in these two it ended on the false point in spite of the nodesets of benches/live_point.inc.

At that point release, the output of a plain inverter, sat 0.78 V under vdd. The pmos switch xpsw was therefore half on while prebias was already low, and the release pull-up xpr held copy_gate at vdd. Through xpsw it pulled the pass gate up with 3.9 uA, as much as the amplifier sank, and the hysteresis device xds carried only 4 uA of its 20 uA. A transient started from the point of sample 14 in the same deck passed 0.9 V within 0.13 to 0.25 us for time steps of 1 to 20 ns and settled at 1.21 V. In these runs the point is therefore an unstable equilibrium, and it was the operating point analysis that chose it.

Two changes were made. Release now comes from a Schmitt trigger on detect whose feedback devices are as wide as its stacks. It has 0.7 to 1.4 V of hysteresis on detect at all three corners, at 2.5 V and at 5.0 V, and release cannot rest between the rails. The pull-up xpr is removed. After release copy_gate stays 0.3 to 0.6 V under vdd on the copy device alone, and a half-on switch no longer ties the pass gate to a node held at vdd. The release and re-arm points, taken with vreg forced by a slow triangle, are within 6 mV of the old ones:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, V
     - Re-arm, V
   * - tt
     - 0.879
     - 0.777
   * - slow_cold
     - 0.961
     - 0.884
   * - fast_hot
     - 0.789
     - 0.647

With the nodesets still in place, removing xpr alone gave normal edges in all 30 fast_hot samples (lower edge 2.50 to 2.67 MHz). The Schmitt trigger alone left one of 30 with release at 4.23 V and vreg at 0.68 V. With both changes every bench finds the live rail at tt, slow_cold and fast_hot without nodesets, so benches/live_point.inc and the nodesets of the loop bench are removed. Every bench now prints the rail of each of its operating points (rail_op_v), and own rows hold it between 1.0 and 1.8 V at every corner and in the ac and distortion mismatch samples. The 30-sample ac runs give rails of 1.156 to 1.211 V at fast_hot, 1.418 to 1.445 V at slow_cold and 1.268 to 1.301 V at tt, all 30 in range each time. The same benches on the old replica give 2 of 30 fast_hot rails at 0.68 V, and the row rail_op_ac_mismatch fails. Note that a change in the device count changes the mismatch draws, so sample numbers do not carry over between the two designs.

The detector bench holds vreg at 0.68 V, the pass gate 0.73 V under vdd, and detect, release and prebias at a quarter, a half and three quarters of vdd, then lets go. It reports the time until the rail is within 1% of its live operating point and release is within 5% of vdd: 0.55 to 0.57 us at tt, 0.89 to 0.91 us at slow_cold and 0.69 to 0.85 us at fast_hot. The old replica leaves the forced state too (0.56 to 0.91 us), as the transient above suggests. The bench guards the regeneration: with the feedback pmos of the Schmitt trigger gated from prebias instead of release, release rests at 3.78 V of 5.0 V at fast_hot and the bench reports 1000 us at every corner.

The hysteresis, the release and re-arm points and the transients from the false point are from decks used during design, built from the run decks of signoff and not kept in the project. The other figures are from ``signoff sim`` runs of the project's benches: ac with ``--samples 30`` at each corner, and detector with ``--corner tt,slow_cold,fast_hot``.
