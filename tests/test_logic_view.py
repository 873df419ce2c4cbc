import json

import logic_view
from conftest import case, run


def view(tmp_path, name="counter_netlist.json", *args):
    out = tmp_path / "view.spice"
    result = run("logic_view.py", case(name) if not str(name).startswith("/") else name, str(out), *args)
    return result, out.read_text() if out.exists() else ""


def test_ports_in_module_order_vectors_msb_first(tmp_path):
    result, text = view(tmp_path)
    assert result.returncode == 0, result.stderr
    assert text.splitlines()[0] == ".subckt trimcal dvdd vss clk rst_n q1 q0 tied"
    assert "aout [b5 b4 one] [q1 q0 tied] bridge_out" in text


def test_flops_take_their_asynchronous_level_through_an_inverter(tmp_path):
    _, text = view(tmp_path)
    lines = text.splitlines()
    reset = next(line for line in lines if line.endswith(" flop") and " b4 " in line)
    preset = next(line for line in lines if line.endswith(" flop") and " b5 " in line)
    assert reset.split()[3] == "null" and reset.split()[4].endswith("_reset")
    assert preset.split()[3].endswith("_set") and preset.split()[4] == "null"
    assert sum(line.endswith(" gate_inverter") for line in lines) == 4


def test_bridges_at_dvdd(tmp_path):
    _, text = view(tmp_path)
    assert "in_low={dvdd/2} in_high={dvdd/2}" in text
    assert "out_high={dvdd} t_rise=100p t_fall=100p" in text


def test_unknown_cell_fails(tmp_path):
    design = json.load(open(case("counter_netlist.json")))
    design["modules"]["trimcal"]["cells"]["l0"] = {"type": "$_DLATCH_P_", "connections": {"E": [2], "D": [3], "Q": [9]}}
    path = tmp_path / "latch.json"
    path.write_text(json.dumps(design))
    result, text = view(tmp_path, str(path))
    assert result.returncode == 1
    assert "$_DLATCH_P_" in result.stderr
    assert text == ""


def test_missing_module_fails(tmp_path):
    result, _ = view(tmp_path, "counter_netlist.json", "--top", "other")
    assert result.returncode == 1
    assert "no module other" in result.stderr


def test_undriven_bit_fails():
    module = {"ports": {"a": {"direction": "output", "bits": ["x"]}}, "cells": {}}
    try:
        logic_view.write_view(module, "top", 100)
    except logic_view.ViewError as error:
        assert "'x'" in str(error)
    else:
        raise AssertionError("an undriven output bit gave a view")
