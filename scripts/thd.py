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


def intermodulation(time, signal, tone_a, tone_b, periods=1, name="record"):
    # whole periods of the tone spacing at the end of the record, on a uniform grid
    spacing = abs(tone_b - tone_a)
    if min(tone_a, tone_b) <= 0 or spacing == 0 or periods < 1:
        raise ThdError("tones must be positive and distinct, and periods at least 1")
    if np.any(np.diff(time) < 0):
        raise ThdError(f"{name}: time runs backwards")
    time, unique = np.unique(time, return_index=True)
    signal = signal[unique]
    span = periods / spacing
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise ThdError(f"{name}: record of {(time[-1] - time[0]) * 1e6:.4g} us is shorter than "
                       f"{periods} periods of the {spacing / 1e3:.6g} kHz tone spacing")
    highest = 2 * max(tone_a, tone_b) - min(tone_a, tone_b)
    count = int(np.ceil(highest * span)) * 64
    grid = start + np.arange(count) * span / count
    out = np.interp(grid, time, signal)
    tones = [tones_at(grid, out, f) for f in (tone_a, tone_b)]
    products = [tones_at(grid, out, f) for f in (2 * tone_a - tone_b, 2 * tone_b - tone_a)]
    if min(tones) == 0:
        raise ThdError(f"{name}: a tone is missing from the record")
    return {"im3_dbc": 20 * np.log10(max(products) / min(tones))}


def tones_at(time, signal, frequency):
    return tones(time, signal, frequency, 1)[0]


def thd(path, frequency, cycles):
    plot = rawfile.find(rawfile.locate(path), VECTORS)
    if plot.complex:
        raise ThdError(f"{path}: plot {plot.name!r} is complex, a transient was expected")
    return analyse(plot["time"], plot["v(outp)"] - plot["v(outn)"],
                   plot["v(inp)"] - plot["v(inn)"], frequency, cycles, path)


def two_tone(path, tone_a, tone_b, periods):
    plot = rawfile.find(rawfile.locate(path), VECTORS)
    if plot.complex:
        raise ThdError(f"{path}: plot {plot.name!r} is complex, a transient was expected")
    return intermodulation(np.real(plot["time"]), np.real(plot["v(outp)"] - plot["v(outn)"]),
                           tone_a, tone_b, periods, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thd.py")
    parser.add_argument("raw")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--im3", type=float, metavar="HZ",
                        help="second tone: give IM3 over --cycles periods of the tone spacing")
    args = parser.parse_args(argv)
    try:
        if args.im3:
            figures = two_tone(args.raw, args.freq, args.im3, args.cycles)
        else:
            figures = thd(args.raw, args.freq, args.cycles)
    except (rawfile.RawFileError, ThdError) as error:
        print(f"thd.py: error: {error}", file=sys.stderr)
        return 1
    rawfile.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
