Routed netlist of trimcal with its ports sorted by name
=======================================================

The first routed netlist of trimcal from the stock OpenROAD flow (``make flow``, results/sky130hd/trimcal/base/6_final.v) listed its ports as cal, cal_done, osc_clk, osc_en, pd, rail_good, refclk and code. The RTL lists them as refclk, cal, osc_clk, rail_good, pd, osc_en, code and cal_done, and so does Yosys' netlist of the same run (1_2_yosys.v). cells/trimcal.spice maps its d_cosim ports onto the module's by order, so the netlist in its place would have taken the reference clock on cal and cal on cal_done, with no error from ngspice or Icarus.

OpenROAD's write_verilog writes the ports in the order of its database, which sorts them by name with the buses last. The flow script now copies the netlist to build/flow/trimcal.v with only its module header put in the RTL's order (scripts/verilog_ports.py), and every bench that compiles the netlist (benches/trim.py, and benches/logic.py through it) first checks that its port names, directions and widths equal the RTL's in order, and fails otherwise.
