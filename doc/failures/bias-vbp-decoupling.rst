Reference pulled down by the buffer current sources
===================================================

With the vbr start-up source in place, the reference current at slow_cold comes within 5% of its final value 1.77 us after the start of the supply ramp and leaves that band again while the rail rises. It falls 5.8% under its final value at 2.98 us and is back within 5% at 3.10 us, which is the startup bench's bias_settle_us. The figure is therefore set by the rise of the rail, not by the start of the beta multiplier, which carries half its final current at 1.06 us with or without the new source. The two buffers' current sources (560/2 um, gates on vbp) see their drains rise with the outputs, and their gate-drain capacitance lifts vbp by 7.1 mV. vbp is the diode node of the beta multiplier, whose loop gain raises its impedance, and vbn falls by 5.9 mV with it. With the buffers' gates driven from an ideal copy of vbp, the reference stays inside 5% and bias_settle_us is 2.38 us.

A 10 pF MIM capacitor from vbp to vdd was tried. bias_settle_us fell only to 3.00 us, because the capacitor also delays the core's start and the decay of its overshoot, and the rail and vq settled later (3.20 and 3.34 us against 3.04 and 3.23 us without it). The capacitor was removed. Removing the dip needs a gate line for the buffers that is not the beta multiplier's own diode node, for example a PMOS diode of its own fed from vbn, which changes the bias ports and the top-level netlist.

The buffers' current sources now take their gates from vbpb, a line of its own in bias. It repeats the vbn branch (xn1 and xnc1) with the PMOS pair of xp1 and xpc1 as its diode, so vbpb sits within 1 mV of vbp at the operating point. The buffer current is 0.5630, 0.3442 and 1.0188 mA at tt, slow_cold and fast_hot against 0.5626, 0.3442 and 1.0153 mA on vbp, and the line adds 10 uA at tt (supply power 13.84 mW against 13.81 mW). At slow_cold the reference now stays within 0.5% of its final value from 1.18 us on while the rail rises, and vbpb takes the buffers' kick instead. bias_settle_us is 2.18 us in the single run. It is set by one excursion of 6.3% and 9 ns at the moment the rail detector switches (vreg near 1.0 V), whose devices xdp and xdh also hang on vbp. In 10 samples at slow_cold bias_settle_us is 2.13 to 2.25 us, the rail settles by 2.86 to 3.05 us and vq by 2.94 to 3.45 us. At fast_hot they are 1.03 to 1.06, 1.75 to 1.88 and 1.86 to 2.04 us, with vq of one sample judged against a false operating point (failure note "Startup bench operating point on a high vq state under mismatch"). Unloading vbp also slowed the charge of vbr (failure note "vbr charged later once vbp was unloaded").

The figures above are from copies of the deck that ``signoff sim signoff/subgem.toml startup --corner slow_cold --samples 0`` writes, with the bias nodes saved and the change applied, run with the same .spiceinit. The copies are not kept in the project. The bench figures of the fix are from that command, the 10-sample figures from ``signoff sim signoff/review/crossings.toml startup --corner C --samples 10 -j 2`` at slow_cold and fast_hot, and the buffer currents from operating points in copies of the startup deck at each corner.
