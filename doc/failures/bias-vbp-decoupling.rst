Reference pulled down by the buffer current sources
===================================================

With the vbr start-up source in place, the reference current at slow_cold comes within 5% of its final value 1.77 us after the start of the supply ramp and leaves that band again while the rail rises. It falls 5.8% under its final value at 2.98 us and is back within 5% at 3.10 us, which is the startup bench's bias_settle_us. The figure is therefore set by the rise of the rail, not by the start of the beta multiplier, which carries half its final current at 1.06 us with or without the new source. The two buffers' current sources (560/2 um, gates on vbp) see their drains rise with the outputs, and their gate-drain capacitance lifts vbp by 7.1 mV. vbp is the diode node of the beta multiplier, whose loop gain raises its impedance, and vbn falls by 5.9 mV with it. With the buffers' gates driven from an ideal copy of vbp, the reference stays inside 5% and bias_settle_us is 2.38 us.

A 10 pF MIM capacitor from vbp to vdd was tried. bias_settle_us fell only to 3.00 us, because the capacitor also delays the core's start and the decay of its overshoot, and the rail and vq settled later (3.20 and 3.34 us against 3.04 and 3.23 us without it). The capacitor was removed. Removing the dip needs a gate line for the buffers that is not the beta multiplier's own diode node, for example a PMOS diode of its own fed from vbn, which changes the bias ports and the top-level netlist.

The figures above are from copies of the deck that ``signoff sim signoff/subgem.toml startup --corner slow_cold --samples 0`` writes, with the bias nodes saved and the change applied, run with the same .spiceinit. The copies are not kept in the project.
