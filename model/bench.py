#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, HERE)
import characterise  # noqa: E402
import edges  # noqa: E402
import rawfile  # noqa: E402
import thd  # noqa: E402
from characterise import ModelError  # noqa: E402

SOURCES = [os.path.join(HERE, "subgem.sv"), os.path.join(HERE, "testbench.sv")]
STEP_AMPLITUDE = 1e-3
STEP_SPAN = 4e-6
TONE_A, TONE_B = 10e6, 10.2e6
TONE_AMPLITUDE = 0.075
TONE_SETTLE = 2e-6
TONE_SPAN = 5e-6
GRID = np.logspace(5, 9, 401)


def reference_deck(header, netlist):
    # the ac bench itself, with the cells of this run and the operating point kept
    with open(os.path.join(ROOT, "benches", "ac.sp")) as handle:
        lines = handle.read().splitlines()
    out = []
    for line in lines:
        line = line.replace("$ROOT", ROOT)
        if line.startswith(".include") and "subgem.spice" in line:
            out += [f".include {header}", f".include {netlist}",
                    f".include {os.path.join(ROOT, 'cells', 'subgem.spice')}"]
        elif line.startswith(".save"):
            continue
        else:
            out.append(line)
            if line.strip() == "op":
                out.append("write op.raw")
    if "write op.raw" not in out:
        raise ModelError("benches/ac.sp has no op line to take the operating point from")
    return "\n".join(out) + "\n"


def compile_model(folder, parameters):
    binary = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-o", binary, parameters] + SOURCES
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr}")
    return binary


def run_model(binary, out, *arguments):
    result = subprocess.run(["vvp", "-n", binary, f"+out={out}"] + list(arguments),
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return read_record(out)


def read_record(path):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
        with open(path) as handle:
            head = handle.readline().split()
        step = float(head[2])
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"{path}: not a record of the model: {error}") from None
    if head[:2] != ["#", "step"] or data.shape[1] != 3 or len(data) < 10 \
            or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: the model wrote no usable record")
    return step, data


def step_response(step, data, amplitude, frequency=GRID):
    # transfer of the sampled system, (1 - z^-1) Y(z) / A on the unit circle, with the
    # input stepping at the first recorded sample
    output = data[:, 2]
    tail = np.max(np.abs(output[-len(output) // 20:]))
    if tail > 1e-4 * np.max(np.abs(output)):
        raise ModelError("the step response has not died away by the end of the record")
    phase = np.exp(-1j * 2 * math.pi * np.outer(frequency, np.arange(len(output))) * step)
    z_inverse = np.exp(-1j * 2 * math.pi * frequency * step)
    return (1 - z_inverse) * (phase @ output) / amplitude


def model_figures(folder, parameters, reference):
    binary = compile_model(folder, parameters)
    step, data = run_model(binary, os.path.join(folder, "step.txt"), "+step",
                           f"+amplitude={STEP_AMPLITUDE}", f"+span={STEP_SPAN}")
    gain = step_response(step, data, STEP_AMPLITUDE)
    band = edges.band(GRID, 20 * np.log10(np.abs(gain)), "model")

    # largest gain difference between the transistors' own edges
    frequency, gain_db, edges_of = reference
    inside = (frequency >= edges_of["lower_edge_mhz"] * 1e6) \
        & (frequency <= edges_of["upper_edge_mhz"] * 1e6)
    model_db = 20 * np.log10(np.abs(step_response(step, data, STEP_AMPLITUDE, frequency[inside])))
    band["passband_error_db"] = float(np.max(np.abs(model_db - gain_db[inside])))

    _, record = run_model(binary, os.path.join(folder, "tones.txt"), "+tones",
                          f"+amplitude={TONE_AMPLITUDE}", f"+fa={TONE_A}", f"+fb={TONE_B}",
                          f"+settle={TONE_SETTLE}", f"+span={TONE_SPAN}")
    im3 = thd.intermodulation(record[:, 0], record[:, 2], TONE_A, TONE_B, 1, "model")["im3_dbc"]
    return band, im3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "vdd"):
        if getattr(args, name) is None:
            print(f"bench.py: error: no {name} given", file=sys.stderr)
            return 1

    try:
        with open(os.path.join(args.folder, "reference.sp"), "w") as handle:
            handle.write(reference_deck(args.header, args.netlist))
        characterise.run_ngspice(args.folder, "reference.sp")
        frequency, gain_db = edges.response(os.path.join(args.folder, "ac.raw"))
        reference = edges.band(frequency, gain_db, "transistor ac")

        found = characterise.characterise(args.folder, args.header, args.netlist, args.vdd,
                                          os.path.join(args.folder, "op.raw"),
                                          os.path.join(ROOT, "cells", "subgem.spice"))
        parameters = os.path.join(args.folder, "subgem_params.sv")
        characterise.write_parameters(parameters, found, args.netlist)
        band, im3 = model_figures(args.folder, parameters, (frequency, gain_db, reference))
    except (ModelError, rawfile.RawFileError, edges.EdgeError, thd.ThdError, OSError) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1

    error_pct = 100 * abs(band["upper_edge_mhz"] - reference["upper_edge_mhz"]) \
        / reference["upper_edge_mhz"]
    rawfile.print_figures({
        "upper_edge_error_pct": error_pct,
        "im3_dbc": im3,
        "upper_edge_mhz": band["upper_edge_mhz"],
        "lower_edge_mhz": band["lower_edge_mhz"],
        "ripple_db": band["ripple_db"],
        "passband_error_db": band["passband_error_db"],
        "reference_upper_edge_mhz": reference["upper_edge_mhz"],
        "reference_lower_edge_mhz": reference["lower_edge_mhz"],
        "rail_v": found["op"]["vreg"],
        "vq_v": found["op"]["vq"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
