#!/usr/bin/env python3
"""Event-driven view of a synthesised logic block for ngspice.

Reads the JSON that Yosys writes after `synth -flatten`, `dfflegalize` to plain and
asynchronously reset flip-flops, and `abc -g AND,OR,XOR,MUX`, and writes a subcircuit of
XSPICE digital primitives with bridges at dvdd levels. The ports are dvdd, vss, then the
module's ports in order, with vectors MSB first (code[2:0] becomes code2 code1 code0).
"""
import argparse
import json
import sys

GATES = {"$_AND_": "and", "$_OR_": "or", "$_XOR_": "xor", "$_NOT_": "inverter", "$_BUF_": "buffer"}
FLOPS = {"$_DFF_P_": None, "$_DFF_PN0_": "reset", "$_DFF_PN1_": "set"}


class ViewError(Exception):
    pass


def port_nets(name, bits):
    if len(bits) == 1:
        return [name]
    return [f"{name}{index}" for index in reversed(range(len(bits)))]


def write_view(module, top, delay_ps):
    ports = module["ports"]
    inputs, outputs = [], []
    for name, port in ports.items():
        nets = port_nets(name, port["bits"])
        pairs = list(zip(nets, reversed(port["bits"])))
        if port["direction"] == "input":
            inputs += pairs
        elif port["direction"] == "output":
            outputs += pairs
        else:
            raise ViewError(f"port {name} is {port['direction']}; only inputs and outputs are mapped")

    def node(bit):
        if bit == "0":
            return "zero"
        if bit == "1":
            return "one"
        if bit == "x" or bit == "z":
            raise ViewError(f"undriven or unknown constant bit {bit!r} in the netlist")
        return f"b{bit}"

    lines = [f".subckt {top} dvdd vss " + " ".join(net for net, _ in inputs + outputs)]
    lines += ["", "* bridges at dvdd levels"]
    lines.append("ain [" + " ".join(net for net, _ in inputs) + "] [" +
                 " ".join(node(bit) for _, bit in inputs) + "] bridge_in")
    lines.append("aout [" + " ".join(node(bit) for _, bit in outputs) + "] [" +
                 " ".join(net for net, _ in outputs) + "] bridge_out")
    lines.append(".model bridge_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2})")
    lines.append(".model bridge_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)")
    lines += ["", "* constants"]
    lines.append("azero zero logic_zero")
    lines.append("aone one logic_one")
    lines.append(".model logic_zero d_pulldown")
    lines.append(".model logic_one d_pullup")

    delay = f"{delay_ps}p"
    lines += ["", "* gates"]
    count = 0
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        pins = {pin: node(bits[0]) for pin, bits in cell["connections"].items()}
        count += 1
        label = f"a{count}"
        if kind in GATES:
            primitive = GATES[kind]
            inputs_of = [pins[pin] for pin in ("A", "B") if pin in pins]
            if primitive in ("inverter", "buffer"):
                lines.append(f"{label} {inputs_of[0]} {pins['Y']} gate_{primitive}")
            else:
                lines.append(f"{label} [{' '.join(inputs_of)}] {pins['Y']} gate_{primitive}")
        elif kind == "$_MUX_":
            select_low = f"m{count}_sn"
            lines.append(f"{label}n {pins['S']} {select_low} gate_inverter")
            lines.append(f"{label}a [{pins['A']} {select_low}] m{count}_a gate_and")
            lines.append(f"{label}b [{pins['B']} {pins['S']}] m{count}_b gate_and")
            lines.append(f"{label} [m{count}_a m{count}_b] {pins['Y']} gate_or")
        elif kind in FLOPS:
            asynchronous = FLOPS[kind]
            set_node = reset_node = "null"
            if asynchronous:
                level = f"f{count}_{asynchronous}"
                lines.append(f"{label}r {pins['R']} {level} gate_inverter")
                if asynchronous == "set":
                    set_node = level
                else:
                    reset_node = level
            lines.append(f"{label} {pins['D']} {pins['C']} {set_node} {reset_node} {pins['Q']} null flop")
        else:
            raise ViewError(f"cell {name} of type {kind} has no primitive here")

    lines += ["", "* models"]
    for primitive in ("and", "or", "xor", "inverter", "buffer"):
        lines.append(f".model gate_{primitive} d_{primitive}(rise_delay={delay} fall_delay={delay})")
    lines.append(f".model flop d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} "
                 f"rise_delay={delay} fall_delay={delay})")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("out")
    parser.add_argument("--top", default="trimcal")
    parser.add_argument("--delay-ps", type=int, default=100)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            design = json.load(handle)
        module = design["modules"].get(args.top)
        if module is None:
            raise ViewError(f"no module {args.top} in {args.json}")
        text = write_view(module, args.top, args.delay_ps)
    except (OSError, ValueError, KeyError, ViewError) as error:
        print(f"logic_view: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
