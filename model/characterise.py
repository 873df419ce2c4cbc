import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import rawfile  # noqa: E402

STEP = 0.1e-9
SWEEP = 0.15
SWEEP_STEP = 0.01
FIT_SPAN = 0.10
CAP_FREQUENCY = 10e6
LOAD_R = 10e3
LOAD_C = 2e-12

AC_GROUND = {"vss", "vreg", "vq", "vdd", "0", "gnd"}
SOURCE_RAILS = {"vss": "0", "vreg": "vreg", "vq": "vq"}

# nets of each block as nodes of the half circuit, with the side's sign
NODES = {
    "biquad_lf": {"inp": ("pin", 1), "inn": ("pin", -1), "outp": ("a1", 1), "outn": ("a1", -1),
                  "n2p": ("a2", 1), "n2n": ("a2", -1)},
    "biquad_hf": {"inp": ("a1", 1), "inn": ("a1", -1), "n1p": ("b1", 1), "n1n": ("b1", -1),
                  "outp": ("b2", 1), "outn": ("b2", -1)},
    "subgem": {"n1p": ("a1", 1), "n1n": ("a1", -1), "n2p": ("b2", 1), "n2n": ("b2", -1)},
}

# operating point of each half-circuit node in the reference run
OP_VECTORS = {"a1": "xdut.n1p", "a2": "xdut.xlf.n2p", "b1": "xdut.xhf.n1p", "b2": "xdut.n2p"}

# p-side cells by block, output net and input net
CELLS = {
    ("biquad_lf", "outp", "n2n"): "LF_GM2",
    ("biquad_lf", "outp", "outp"): "LF_SELF1",
    ("biquad_lf", "outp", "outn"): "LF_CROSS1",
    ("biquad_lf", "n2p", "outp"): "LF_GM1",
    ("biquad_lf", "n2p", "n2p"): "LF_SELF2",
    ("biquad_lf", "n2p", "n2n"): "LF_CROSS2",
    ("biquad_hf", "n1p", "inp"): "HF_GMIN",
    ("biquad_hf", "n1p", "outn"): "HF_GM2",
    ("biquad_hf", "n1p", "n1p"): "HF_SELF1",
    ("biquad_hf", "n1p", "n1n"): "HF_CROSS1",
    ("biquad_hf", "outp", "n1p"): "HF_GM1",
    ("biquad_hf", "outp", "outp"): "HF_SELF2",
    ("biquad_hf", "outp", "outn"): "HF_CROSS2",
}

SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
            ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]


class ModelError(RuntimeError):
    pass


def number(text):
    text = text.strip().lower()
    try:
        return float(text)
    except ValueError:
        pass
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text)
    if match:
        for suffix, scale in SUFFIXES:
            if match.group(2).startswith(suffix):
                return float(match.group(1)) * scale
    raise ModelError(f"not a number: {text!r}")


def subcircuits(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            blocks[current] = {"ports": [w.lower() for w in words[2:]], "lines": []}
        elif head == ".ends":
            current = None
        elif current:
            blocks[current]["lines"].append(line)
    return blocks


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            found[key.lower()] = value
    return found


class Device:
    def __init__(self, line):
        words = line.split()
        self.line = line
        self.name = words[0]
        self.nets = [w.lower() for w in words[1:5]]
        self.model = words[5]
        self.params = " ".join(words[6:])
        drain, gate, source, _ = self.nets
        self.gate = gate
        if source in SOURCE_RAILS and drain not in AC_GROUND:
            self.output, self.rail, self.flipped = drain, source, False
        elif drain in SOURCE_RAILS and source not in AC_GROUND:
            self.output, self.rail, self.flipped = source, drain, True
        elif drain in AC_GROUND and source in AC_GROUND:
            self.output, self.rail, self.flipped = None, source, False
        else:
            raise ModelError(f"{self.name}: neither end of the channel is on a rail: {line}")

    @property
    def dummy(self):
        return self.output is None or self.gate in AC_GROUND

    def instance(self, label, gate_net, output_net):
        rail = SOURCE_RAILS[self.rail]
        bulk = SOURCE_RAILS.get(self.nets[3], self.nets[3])
        ends = [rail, output_net] if self.flipped else [output_net, rail]
        return f"x{label} {ends[0]} {gate_net} {ends[1]} {bulk} {self.model} {self.params}"


def block_parts(blocks, name):
    if name not in blocks:
        raise ModelError(f"the netlist has no subcircuit {name}")
    devices, capacitors = [], []
    for line in blocks[name]["lines"]:
        words = line.split()
        head = words[0].lower()
        if head.startswith("x") and "fet" in line.lower():
            devices.append(Device(line))
        elif head.startswith("x") and "cap_mim" in line.lower():
            found = parameters(words)
            capacitors.append(("mim", words[1].lower(), words[2].lower(),
                               (number(found["w"]), number(found["l"]))))
        elif head.startswith("c"):
            capacitors.append(("c", words[1].lower(), words[2].lower(), number(words[3])))
        elif head.startswith("x"):
            continue
        else:
            raise ModelError(f"{name}: line not understood: {line}")
    return devices, capacitors


def cell_groups(blocks):
    groups = {}
    for block in ("biquad_lf", "biquad_hf"):
        devices, _ = block_parts(blocks, block)
        for device in devices:
            if device.dummy:
                continue
            groups.setdefault((block, device.output, device.gate), []).append(device)
    for key in groups:
        if key not in CELLS and mirror(key) not in CELLS:
            raise ModelError(f"{key[0]}: a cell from {key[2]} into {key[1]} is not in the model")
    for key, name in CELLS.items():
        if key not in groups:
            raise ModelError(f"{key[0]}: no devices from {key[2]} into {key[1]} for {name}")
        twin = groups.get(mirror(key), [])
        if widths(groups[key]) != widths(twin):
            raise ModelError(f"{key[0]}: the n side of {name} differs from its p side, "
                             f"which the half circuit cannot hold")
    return groups


def mirror(key):
    block, output, gate = key
    nodes = NODES[block]
    def flip(net):
        node, sign = nodes[net]
        return next(n for n, v in nodes.items() if v == (node, -sign))
    return block, flip(output), flip(gate)


def widths(devices):
    return sorted((d.model, d.rail, parameters(d.params.split()).get("w")) for d in devices)


def operating_point(path):
    plots = rawfile.read(path)
    plot = plots[0]
    values = {}
    for name in plot.names:
        values[name.lower()] = float(np.real(plot[name][0]))
    def voltage(net):
        for key in (net, f"v({net})"):
            if key in values:
                return values[key]
        raise ModelError(f"{path}: no voltage of {net} in the operating point")
    found = {node: voltage(net) for node, net in OP_VECTORS.items()}
    for rail, net in (("vreg", "vreg"), ("vq", "vq"), ("vbpb", "xdut.vbpb")):
        found[rail] = voltage(net)
    return found


def deck(header, netlist, groups, op, vdd, mims):
    lines = ["subgem model cells, dc sweeps and capacitances",
             f".include {header}", f".include {netlist}", "",
             f"vdd vdd 0 {vdd}", f"vreg vreg 0 {op['vreg']}", f"vq vq 0 {op['vq']}",
             "vgsweep gsweep 0 dc 0 ac 1", "vdsweep dsweep 0 dc 0 ac 0", ""]
    for index, (key, name) in enumerate(CELLS.items()):
        block, output, gate = key
        gate_node = NODES[block][gate]
        output_node = NODES[block][output]
        lines.append(f"* {name}")
        lines.append(f"vg{index} g{index} gsweep dc {op[gate_node[0]]}")
        lines.append(f"vd{index} d{index} dsweep dc {op[output_node[0]]}")
        for number_, device in enumerate(groups[key]):
            lines.append(device.instance(f"c{index}_{number_}", f"g{index}", f"d{index}"))
        lines.append("")

    lines += ["* buffer with its load, output probed by a current",
              f"vbpb vbpb 0 {op['vbpb']}", f"vbin bin gsweep dc {op['b2']}",
              "xbuffer vdd 0 bin bout vbpb buffer",
              f"rload bout 0 {LOAD_R}", f"cload bout 0 {LOAD_C}", "iprobe 0 bout dc 0", ""]
    lines.append("* capacitors, one of each size")
    for index, (w, l) in enumerate(mims):
        lines.append(f"vm{index} m{index} 0 dc 0 ac 1")
        lines.append(f"xm{index} m{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}")

    count = len(CELLS)
    drains = " ".join(f"i(vd{i})" for i in range(count))
    gates = " ".join(f"i(vg{i})" for i in range(count))
    caps = " ".join(f"i(vm{i})" for i in range(len(mims)))
    lines += ["", ".control", "set num_threads=1",
              f"dc vgsweep -{SWEEP} {SWEEP} {SWEEP_STEP} vdsweep -{SWEEP} {SWEEP} {SWEEP_STEP}",
              f"write surface.raw {drains} v(gsweep) v(dsweep)", "destroy",
              f"dc vgsweep -{SWEEP} {SWEEP} {SWEEP_STEP / 2}",
              "write gate.raw v(bout)", "destroy",
              "dc iprobe -20u 20u 2u", "write buffer.raw v(bout)", "destroy",
              f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
              f"write gate_ac.raw {gates} i(vbin) {caps}", "destroy",
              "alter vgsweep acmag = 0", "alter vdsweep acmag = 1",
              f"ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}",
              f"write drain_ac.raw {drains}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, name):
    log = os.path.join(folder, name.replace(".sp", ".log"))
    result = subprocess.run(["ngspice", "-b", name, "-o", os.path.basename(log)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    with open(log, errors="replace") as handle:
        text = handle.read()
    for bad in ("Error", "error:", "no convergence", "singular matrix"):
        if bad in text:
            raise ModelError(f"ngspice reported '{bad}' in {log}")


def sweep(folder, name, vectors):
    # the first vector of a dc plot is its swept value
    plot = rawfile.find(os.path.join(folder, name), vectors)
    return np.real(plot[plot.names[0]]), [np.real(plot[v]) for v in vectors]


def surface(gate, drain, current):
    # polynomial of total degree five in the gate and drain excursions
    powers = [(i, j) for i in range(6) for j in range(6 - i)]
    basis = np.vstack([gate ** i * drain ** j for i, j in powers]).T
    fitted = np.linalg.lstsq(basis, current, rcond=None)[0]
    return dict(zip(powers, fitted))


def cell_terms(kind, c):
    # a self or crossed cell always sees its output at plus or minus its input, so its
    # square and cubic terms take the mixed terms along that line; a forward cell
    # keeps the gate's alone
    gm, gout = -c[1, 0], -c[0, 1]
    if kind == "self":
        g2 = c[2, 0] + c[1, 1] + c[0, 2]
        g3 = c[3, 0] + c[2, 1] + c[1, 2] + c[0, 3]
    elif kind == "cross":
        g2 = c[2, 0] - c[1, 1] + c[0, 2]
        g3 = c[3, 0] - c[2, 1] + c[1, 2] - c[0, 3]
    else:
        g2, g3 = c[2, 0], c[3, 0]
    return gm, g2, g3, gout


def kind_of(key):
    block, output, gate = key
    node, _ = NODES[block][output]
    if gate == output:
        return "self"
    if NODES[block][gate] == (node, -1):
        return "cross"
    return "forward"


def slope(volts, values):
    return float(np.polyfit(volts, values, 1)[0])


def capacitance(folder, name, vector):
    plot = rawfile.find(os.path.join(folder, name), [vector])
    return -float(np.imag(plot[vector][0])) / (2 * math.pi * CAP_FREQUENCY)


def node_capacitors(blocks, top_path, mim_value):
    capacitance_of = {"a1": 0.0, "a2": 0.0, "b1": 0.0, "b2": 0.0}
    floating_of = dict(capacitance_of)
    input_capacitor = 0.0
    top = subcircuits(top_path)
    sources = [(b, block_parts(blocks, b)[1]) for b in ("biquad_lf", "biquad_hf")]
    sources.append(("subgem", block_parts(top, "subgem")[1]))
    # a capacitor across a node's two sides loads each side with twice its value; every
    # other one has its mirror on the n side, so it adds half its value per side
    for block, capacitors in sources:
        nodes = NODES[block]
        for kind, net_a, net_b, size in capacitors:
            value = mim_value[size] if kind == "mim" else size
            end_a, end_b = nodes.get(net_a), nodes.get(net_b)
            if end_a and end_b and end_a[0] == end_b[0] and end_a[1] != end_b[1]:
                floating_of[end_a[0]] += 2 * value
            elif end_a and end_b and {end_a[0], end_b[0]} == {"pin", "a1"} \
                    and end_a[1] == end_b[1]:
                input_capacitor += value / 2
            else:
                # a capacitor at an input pin is driven by the source, and a coupling
                # between unlike nodes is lumped to ground at both ends
                for end in (end_a, end_b):
                    if end and end[0] != "pin":
                        capacitance_of[end[0]] += value / 2
    # across biquad_lf node 1 there is only wiring, femtofarads beside the input
    # capacitor, so it is taken as grounded there
    capacitance_of["a1"] += floating_of.pop("a1")
    return input_capacitor, capacitance_of, floating_of


def characterise(folder, header, netlist, vdd, op_raw, top_path):
    blocks = subcircuits(netlist)
    groups = cell_groups(blocks)
    op = operating_point(op_raw)
    sizes = sorted({c[3] for b in ("biquad_lf", "biquad_hf")
                    for c in block_parts(blocks, b)[1] if c[0] == "mim"})
    with open(os.path.join(folder, "cells.sp"), "w") as handle:
        handle.write(deck(header, netlist, groups, op, vdd, sizes))
    run_ngspice(folder, "cells.sp")

    count = len(CELLS)
    drains = [f"i(vd{i})" for i in range(count)]
    _, surface_i = sweep(folder, "surface.raw", drains + ["v(gsweep)", "v(dsweep)"])
    gate_v, (bout,) = sweep(folder, "gate.raw", ["v(bout)"])
    probe_i, (probe_v,) = sweep(folder, "buffer.raw", ["v(bout)"])
    gate_swing, drain_swing = surface_i[count], surface_i[count + 1]
    near = (np.abs(gate_swing) <= FIT_SPAN + 1e-9) & (np.abs(drain_swing) <= FIT_SPAN + 1e-9)
    gate_ac = rawfile.find(os.path.join(folder, "gate_ac.raw"), [f"i(vg{i})" for i in range(count)])
    drain_ac = rawfile.find(os.path.join(folder, "drain_ac.raw"), drains)
    omega = 2 * math.pi * CAP_FREQUENCY

    cells = {}
    drain_square = {"a1": 0.0, "a2": 0.0, "b1": 0.0, "b2": 0.0}
    drain_cubic = dict(drain_square)
    for index, (key, name) in enumerate(CELLS.items()):
        terms = surface(gate_swing[near], drain_swing[near], surface_i[index][near])
        gm, g2, g3, gout = cell_terms(kind_of(key), terms)
        if kind_of(key) == "forward":
            drain_square[NODES[key[0]][key[1]][0]] += terms[0, 2]
            drain_cubic[NODES[key[0]][key[1]][0]] += terms[0, 3]
        cin = -float(np.imag(gate_ac[f"i(vg{index})"][0])) / omega
        cout = -float(np.imag(drain_ac[drains[index]][0])) / omega
        cells[name] = {"gm": gm, "g2": g2, "g3": g3, "gout": gout, "cin": cin, "cout": cout, "key": key}

    # a forward cell's terms in its own output voltage are carried by the self cell of
    # that node, whose input is the same voltage
    for name, cell in cells.items():
        if kind_of(cell["key"]) == "self":
            node = NODES[cell["key"][0]][cell["key"][1]][0]
            cell["g2"] += drain_square[node]
            cell["g3"] += drain_cubic[node]

    mim_value = {size: capacitance(folder, "gate_ac.raw", f"i(vm{i})")
                 for i, size in enumerate(sizes)}
    input_capacitor, node_c, floating_c = node_capacitors(blocks, top_path, mim_value)
    for name, cell in cells.items():
        block, output, gate = cell["key"]
        node_c[NODES[block][output][0]] += cell["cout"]
        node_c[NODES[block][gate][0]] += cell["cin"]

    # buffer: loaded gain and output resistance give its open-circuit source
    small = np.abs(gate_v) <= 0.02 + 1e-9
    loaded_gain = slope(gate_v[small], bout[small])
    loaded_r = slope(probe_i, probe_v)
    buffer_r = loaded_r * LOAD_R / (LOAD_R - loaded_r)
    buffer_gain = loaded_gain * (LOAD_R + buffer_r) / LOAD_R
    buffer_c = -float(np.imag(gate_ac["i(vbin)"][0])) / omega
    node_c["b2"] += buffer_c

    return {"op": op, "cells": cells, "lf_c1": input_capacitor, "node_c": node_c,
            "floating_c": floating_c,
            "buffer_gain": buffer_gain, "buffer_r": buffer_r, "buffer_c": buffer_c,
            "mim": mim_value}


NAMES = (["STEP", "LF_C1", "LF_NODE1_C", "LF_NODE2_C", "LF_NODE2_CM", "HF_NODE1_C",
          "HF_NODE1_CM", "HF_NODE2_C", "HF_NODE2_CM", "BUFFER_GAIN", "BUFFER_R", "LOAD_R",
          "LOAD_C"]
         + [f"{cell}_{field}" for cell in CELLS.values() for field in ("GM", "G2", "G3", "GOUT")])


def package(values, source):
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise ModelError(f"parameters missing: {missing}, unknown: {unknown}")
    lines = [f"// written by model/characterise.py from {source}; do not edit",
             "package subgem_params;"]
    lines += [f"  localparam real {name} = {values[name]:.9e};" for name in NAMES]
    lines += ["endpackage", ""]
    return "\n".join(lines)


def write_parameters(path, found, source):
    node_c, floating_c = found["node_c"], found["floating_c"]
    values = {"STEP": STEP, "LF_C1": found["lf_c1"], "LF_NODE1_C": node_c["a1"],
              "BUFFER_GAIN": found["buffer_gain"], "BUFFER_R": found["buffer_r"],
              "LOAD_R": LOAD_R, "LOAD_C": LOAD_C}
    for name, node in (("LF_NODE2", "a2"), ("HF_NODE1", "b1"), ("HF_NODE2", "b2")):
        values[f"{name}_C"] = node_c[node] + floating_c[node]
        values[f"{name}_CM"] = node_c[node]
    for name, cell in found["cells"].items():
        for field in ("gm", "g2", "g3", "gout"):
            values[f"{name}_{field.upper()}"] = cell[field]
    with open(path, "w") as handle:
        handle.write(package(values, source))
