Co-simulated logic voided every bench with a second analysis
============================================================

The first top level carried trimcal as its d_cosim wrapper (cells/trimcal.spice), so that every bench ran the RTL in Icarus. ngspice builds the XSPICE instances again for each analysis, and Icarus cannot be started a second time in the same process. The ac bench, which runs an operating point and then the ac analysis, gave "mismatched XSPICE/co-simulator input counts: 4/0" on the second analysis, and signoff voided the run (`signoff sim signoff/subgem.toml ac --corner tt --samples 0`). A standalone deck showed the same with `op` before `tran`, while a single `tran` ran the RTL correctly, its reset at time zero included.

The analog benches now take trimcal as its synthesised view. `make rtl` runs Yosys on rtl/trimcal.sv down to AND, OR, XOR, multiplexers and flip-flops with asynchronous set or reset, and scripts/logic_view.py writes them as XSPICE digital primitives behind the same dvdd bridges (build/rtl/trimcal.spice). It holds state across analyses and costs nothing while cal is low. The ac figures at tt are unchanged by it (lower edge 1.9512 MHz, upper edge 38.533 MHz, ripple 0.898 dB, rail 1.2841 V). The trim bench, whose search is one transient, keeps the co-simulation of the RTL, and its ac deck takes the view.
