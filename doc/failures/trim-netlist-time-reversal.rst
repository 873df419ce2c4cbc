Trim bench voided by a time reversal of the co-simulated netlist
================================================================

The first trim bench with trimcal's routed netlist in place of the RTL (``signoff sim signoff/subgem.toml trim --corner tt --samples 0``) ran the whole search: trial codes 100, 110, 101 and 100, code 100 found after 25.16 µs, as with the RTL. The bench still exited with an error and gave no figures, because the ngspice log held the line "Error: time reversal (2.4883059e-05->2.488294987e-05) in Icarus Shim VPI!", after a note that the XSPICE time was behind the co-simulator's. The RTL had never printed it.

The RTL changes its outputs at the time of the input edge that causes them. The netlist's cells are simulated at 1 ns each, so Icarus runs ahead to its next output change, and ngspice can still reject the step that led there. Icarus cannot go back, so the shim reports the reversal and goes on. Here the logic saw its inputs 110 ps late once in the search, against a transient step of 1.5 ns and a count of 40 ns.

The bench now takes the shim's reversal lines out of its error check, prints their number and the largest, and fails only on a reversal longer than the 1.5 ns step. Every other line that names an error still voids the run.
