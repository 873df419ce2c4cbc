import pytest

import verilog_ports

RTL = """`timescale 1ns/1ps
module counter #(
  // width (in bits), at least 2
  parameter int unsigned WIDTH = 4
) (
  input  logic clk,
  input  logic reset_n, enable,
  output logic carry,
  output logic [3:0] count
);
endmodule
"""
NETLIST = """module counter (clk,
    carry,
    enable,
    reset_n,
    count);
 input clk;
 output carry;
 input enable;
 input reset_n;
 output [3:0] count;
 wire _000_;
endmodule
"""


def test_rtl_ports_in_order():
    assert verilog_ports.rtl_ports(RTL, "counter") == [
        ("clk", "input", 1), ("reset_n", "input", 1), ("enable", "input", 1),
        ("carry", "output", 1), ("count", "output", 4)]


def test_netlist_ports_as_listed():
    names = [name for name, _, _ in verilog_ports.netlist_ports(NETLIST, "counter")]
    assert names == ["clk", "carry", "enable", "reset_n", "count"]


def test_reordered_netlist_follows_the_rtl():
    order = [name for name, _, _ in verilog_ports.rtl_ports(RTL, "counter")]
    text = verilog_ports.reordered(NETLIST, "counter", order)
    assert [name for name, _, _ in verilog_ports.netlist_ports(text, "counter")] == order
    assert text.endswith(" wire _000_;\nendmodule\n")


def test_reordering_other_ports_fails():
    with pytest.raises(verilog_ports.PortError):
        verilog_ports.reordered(NETLIST, "counter", ["clk", "enable", "reset_n", "count", "overflow"])


def test_missing_module_fails():
    with pytest.raises(verilog_ports.PortError):
        verilog_ports.rtl_ports(RTL, "trimcal")


def test_parametric_width_fails():
    with pytest.raises(verilog_ports.PortError):
        verilog_ports.rtl_ports(RTL.replace("[3:0]", "[WIDTH-1:0]"), "counter")
