#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402

VECTORS = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")
POINTS_PER_PERIOD = 512
HARMONICS = range(2, 10)


class ThdError(ValueError):
    pass


def tones(time, signal, frequency, count):
    phase = 2j * np.pi * frequency * time
    return [2 * abs(np.mean(signal * np.exp(-k * phase))) for k in range(1, count + 1)]


def resample(time, signals, frequency, cycles, name="record"):
    if frequency <= 0 or cycles < 1:
        raise ThdError("frequency must be positive and cycles at least 1")
    if np.any(np.diff(time) < 0):
        raise ThdError(f"{name}: time runs backwards")
    time, unique = np.unique(time, return_index=True)
    span = cycles / frequency
    start = time[-1] - span
    if start < time[0]:
        raise ThdError(f"{name}: record of {(time[-1] - time[0]) * 1e6:.4g} us is shorter than "
                       f"{cycles} cycles at {frequency / 1e6:.6g} MHz")

    # uniform grid over whole periods, end point left out
    grid = start + np.arange(cycles * POINTS_PER_PERIOD) * span / (cycles * POINTS_PER_PERIOD)
    return grid, [np.interp(grid, time, signal[unique]) for signal in signals]


def analyse(time, vout, vin, frequency, cycles, name="record"):
    grid, (out, inp) = resample(time, (vout, vin), frequency, cycles, name)
    out_tones = tones(grid, out, frequency, max(HARMONICS))
    in_fundamental = tones(grid, inp, frequency, 1)[0]
    if out_tones[0] == 0 or in_fundamental == 0:
        raise ThdError(f"{name}: no fundamental in the output or the input")
    harmonics = np.sqrt(sum(out_tones[k - 1] ** 2 for k in HARMONICS))
    return {"thd_dbc": 20 * np.log10(harmonics / out_tones[0]),
            "gain_db": 20 * np.log10(out_tones[0] / in_fundamental)}


def thd(path, frequency, cycles):
    plot = rawfile.find(rawfile.locate(path), VECTORS)
    if plot.complex:
        raise ThdError(f"{path}: plot {plot.name!r} is complex, a transient was expected")
    return analyse(plot["time"], plot["v(outp)"] - plot["v(outn)"],
                   plot["v(inp)"] - plot["v(inn)"], frequency, cycles, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thd.py")
    parser.add_argument("raw")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        figures = thd(args.raw, args.freq, args.cycles)
    except (rawfile.RawFileError, ThdError) as error:
        print(f"thd.py: error: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
