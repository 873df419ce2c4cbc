#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

VECTORS = ("frequency", "v(outp)", "v(outn)", "v(inp)", "v(inn)")


class EdgeError(ValueError):
    pass


def response(path):
    plot = rawfile.find(rawfile.locate(path), VECTORS)
    frequency = np.real(plot["frequency"])
    vin = plot["v(inp)"] - plot["v(inn)"]
    if np.any(vin == 0):
        raise EdgeError(f"{path}: differential input is zero at some frequency")
    gain = (plot["v(outp)"] - plot["v(outn)"]) / vin
    order = np.argsort(frequency)
    frequency = frequency[order]
    if len(frequency) < 3 or np.any(frequency <= 0) or np.any(np.diff(frequency) == 0):
        raise EdgeError(f"{path}: frequency grid needs three or more distinct positive points")
    return frequency, 20 * np.log10(np.maximum(np.abs(gain[order]), 1e-30))


def rising(time, wave, level):
    # times at which a waveform rises through level, interpolated between samples
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def crossing(frequency, gain_db, level, index):
    # linear in dB against log frequency between samples index and index + 1
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    fraction = (level - gain_db[index]) / (gain_db[index + 1] - gain_db[index])
    return float(np.exp(low + fraction * (high - low)))


def band(frequency, gain_db, name="response"):
    peak = float(np.max(gain_db))
    level = peak - 1.0
    above = gain_db >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rising) == 0:
        raise EdgeError(f"{name}: gain never rises through peak - 1 dB: no lower edge")
    if len(falling) == 0:
        raise EdgeError(f"{name}: gain never falls through peak - 1 dB: no upper edge")
    lower = crossing(frequency, gain_db, level, rising[0])
    upper = crossing(frequency, gain_db, level, falling[-1])
    if lower >= upper:
        raise EdgeError(f"{name}: edges swapped, lower {lower / 1e6:.6g} MHz >= "
                        f"upper {upper / 1e6:.6g} MHz: no passband between the crossings")
    inside = gain_db[rising[0] + 1:falling[-1] + 1]
    ripple = peak - float(np.min(inside))
    return {"lower_edge_mhz": lower / 1e6, "upper_edge_mhz": upper / 1e6,
            "ripple_db": ripple, "peak_gain_db": peak}


def edges(path):
    frequency, gain_db = response(path)
    return band(frequency, gain_db, path)


def shift(path_a, path_b):
    upper_a = edges(path_a)["upper_edge_mhz"]
    upper_b = edges(path_b)["upper_edge_mhz"]
    return {"upper_shift_pct": 100 * abs(upper_b - upper_a) / upper_a}


def worst(values):
    return max(values)


def drift(reference, paths):
    ref = edges(reference)
    moves = []
    for path in paths:
        result = edges(path)
        for key in ("lower_edge_mhz", "upper_edge_mhz"):
            moves.append(100 * abs(result[key] - ref[key]) / ref[key])
    return {"edge_drift_pct": worst(moves)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="edges.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("band")
    command.add_argument("raw")
    command = commands.add_parser("shift")
    command.add_argument("raw_a")
    command.add_argument("raw_b")
    command = commands.add_parser("drift")
    command.add_argument("--ref", required=True)
    command.add_argument("raw", nargs="+")
    args = parser.parse_args(argv)

    try:
        if args.command == "band":
            figures = edges(args.raw)
        elif args.command == "shift":
            figures = shift(args.raw_a, args.raw_b)
        else:
            figures = drift(args.ref, args.raw)
    except (rawfile.RawFileError, EdgeError) as error:
        print(f"edges.py: error: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
