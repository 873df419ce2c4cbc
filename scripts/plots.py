#!/usr/bin/env python3
import argparse
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402
import rawfile  # noqa: E402
import thd  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import bench as model_bench  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
NOISE_RUNS = (("tt_temp_125", "tt, 125 °C"), ("tt", "tt, 27 °C"))
TONE = 10e6
CYCLES = 4
SPECTRUM_TOP = 100e6
FLOOR_DBC = -160.0
SIZE = (6.4, 4.0)
DPI = 100
TRIM_PERIODS = 16
TRIM_BRIDGE_START = 50e-9
# ngspice's print cuts a column name to this many characters
COLUMN_WIDTH = 15


class PlotError(ValueError):
    pass


def find(runs, bench, corner, name):
    hits = set()
    for run in runs:
        base = glob.escape(run)
        for pattern in (os.path.join(base, "spec", bench, corner, name),
                        os.path.join(base, "*", "spec", bench, corner, name)):
            hits.update(os.path.realpath(path) for path in glob.glob(pattern))
    if not hits:
        raise PlotError(f"no spec/{bench}/{corner}/{name} under {', '.join(runs)} "
                        f"(signoff sim ... {bench} --corner ... --out RUN leaves it)")
    if len(hits) > 1:
        raise PlotError(f"spec/{bench}/{corner}/{name} is in more than one run: "
                        f"{', '.join(sorted(hits))}")
    return hits.pop()


def table(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None

    # a long print repeats its header on every page
    columns = None
    rows = {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "Index":
            if columns is not None and fields[1:] != columns:
                raise PlotError(f"{path}: second table with other columns {' '.join(fields[1:])}")
            columns = fields[1:]
        elif columns is not None and fields[0].isdigit():
            if len(fields) != len(columns) + 1:
                raise PlotError(f"{path}: row {fields[0]} has {len(fields) - 1} values "
                                f"for {len(columns)} columns")
            try:
                rows[int(fields[0])] = [float(field) for field in fields[1:]]
            except ValueError:
                raise PlotError(f"{path}: row {fields[0]} holds a value that is not a number") from None
    if columns is None or not rows:
        raise PlotError(f"{path}: no table of values")
    if sorted(rows) != list(range(len(rows))):
        raise PlotError(f"{path}: row indices are not 0 to {len(rows) - 1}")

    vectors = {}
    for name in names:
        index = [i for i, column in enumerate(columns)
                 if column == name or (len(column) == COLUMN_WIDTH and name.startswith(column))]
        if not index:
            raise PlotError(f"{path}: no column {name} (columns {' '.join(columns)})")
        vectors[name] = np.array([rows[row][index[0]] for row in range(len(rows))])
    return vectors


def real_plot(path, names):
    plot = rawfile.find(path, names)
    if plot.complex:
        raise PlotError(f"{path}: plot {plot.name!r} is complex, real values were expected")
    return {name: np.asarray(plot[name]) for name in names}


def load_ac(runs):
    return {corner: edges.response(find(runs, "ac", corner, "ac.raw")) for corner in CORNERS}


def load_gm(runs):
    return (table(find(runs, "gm", "tt", "gm_unregulated.txt"), ("rail_v", "gm_unregulated_us")),
            table(find(runs, "gm", "tt", "gm_regulated.txt"), ("vdd_v", "gm_regulated_us")))


def load_thd(runs):
    path = find(runs, "thd", "tt", "tran.raw")
    vectors = real_plot(path, thd.VECTORS)
    vout = vectors["v(outp)"] - vectors["v(outn)"]
    vin = vectors["v(inp)"] - vectors["v(inn)"]
    figures = thd.analyse(vectors["time"], vout, vin, TONE, CYCLES, path)

    grid, (out,) = thd.resample(vectors["time"], (vout,), TONE, CYCLES, path)
    harmonics = thd.tones(grid, out, TONE, max(thd.HARMONICS))
    amplitude = 2 * np.abs(np.fft.rfft(out)) / len(out)
    frequency = np.arange(len(amplitude)) * TONE / CYCLES
    keep = (frequency > 0) & (frequency <= SPECTRUM_TOP)
    spectrum = 20 * np.log10(np.maximum(amplitude[keep] / harmonics[0], 1e-30))
    marks = [(k, k * TONE, 20 * np.log10(max(harmonics[k - 1] / harmonics[0], 1e-30)))
             for k in thd.HARMONICS if k * TONE <= SPECTRUM_TOP]
    return frequency[keep], spectrum, marks, figures["thd_dbc"]


def load_startup(runs):
    names = ("time", "v(vdd)", "v(vreg)", "v(vq)")
    return {corner: real_plot(find(runs, "startup", corner, "startup.raw"), names)
            for corner in CORNERS}


def load_noise(runs):
    curves = []
    for run, label in NOISE_RUNS:
        vectors = real_plot(find(runs, "noise", run, "noise.raw"), ("frequency", "inoise_spectrum"))
        curves.append((label, vectors["frequency"], vectors["inoise_spectrum"]))
    return curves


def load_model(runs):
    curves = {}
    for corner in CORNERS:
        frequency, gain_db = edges.response(find(runs, "model", corner, "ac.raw"))
        path = find(runs, "model", corner, "step.txt")
        try:
            step, record = model_bench.read_record(path)
            transfer = model_bench.step_response(step, record, model_bench.STEP_AMPLITUDE, frequency)
        except model_bench.ModelError as error:
            raise PlotError(str(error)) from None
        curves[corner] = (frequency, gain_db, 20 * np.log10(np.abs(transfer)))
    return curves


def load_trim(runs):
    names = ("time", "v(xdut.osc_clk)", "v(xdut.osc_en)", "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)")
    curves = {}
    for corner in CORNERS:
        vectors = real_plot(find(runs, "trim", corner, "search.raw"), names)
        time = vectors["time"]
        level = 0.5 * np.max(vectors["v(xdut.osc_en)"])
        rising = edges.rising(time, vectors["v(xdut.osc_clk)"], level)
        if len(rising) < 2 * TRIM_PERIODS:
            raise PlotError(f"trim at {corner}: {len(rising)} oscillator edges")
        # oscillator frequency over each run of sixteen periods, as trimcal's divider sees it
        middle = rising[TRIM_PERIODS:] - (rising[TRIM_PERIODS:] - rising[:-TRIM_PERIODS]) / 2
        frequency = TRIM_PERIODS / (rising[TRIM_PERIODS:] - rising[:-TRIM_PERIODS])
        code = sum((vectors[f"v(xdut.code{bit})"] > level).astype(int) << bit for bit in (2, 1, 0))
        # the code lines leave 0 V as the logic's bridges start
        settled = time > TRIM_BRIDGE_START
        curves[corner] = (middle, frequency, time[settled], code[settled])
    return curves


def draw_trim(pyplot, data):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, (middle, frequency, time, code) in data.items():
        line, = upper.plot(middle * 1e6, frequency / 1e6, label=corner, linewidth=1)
        lower.step(time * 1e6, code, where="post", color=line.get_color(), label=corner)
    upper.set_ylabel("tosc (MHz)")
    lower.set_ylabel("Trim code")
    lower.set_yticks(range(8))
    lower.set_xlabel("Time (µs)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    lower.set_xlim(left=0)
    upper.legend(loc="upper left", ncol=3, fontsize="small")
    upper.set_ylim(25, 55)
    return figure


def megahertz_axis(axes, low, high, ticks):
    axes.set_xscale("log")
    axes.set_xlim(low / 1e6, high / 1e6)
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("Frequency (MHz)")


def draw_ac(pyplot, data):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, (frequency, gain_db) in data.items():
        axes.plot(frequency / 1e6, gain_db, label=corner)
    megahertz_axis(axes, 100e3, 1e9, [0.1, 1, 10, 100, 1000])
    axes.set_ylim(-40, 3)
    axes.set_ylabel("Differential gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center")
    return figure


def draw_model(pyplot, data):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for number, (corner, (frequency, transistors, model)) in enumerate(data.items()):
        colour = f"C{number}"
        axes.plot(frequency / 1e6, transistors, color=colour, label=f"{corner}, transistors")
        axes.plot(frequency / 1e6, model, color=colour, linestyle="--", label=f"{corner}, model")
    megahertz_axis(axes, 100e3, 1e9, [0.1, 1, 10, 100, 1000])
    axes.set_ylim(-40, 3)
    axes.set_ylabel("Differential gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center", fontsize="small", ncol=2)
    return figure


def draw_gm(pyplot, data):
    unregulated, regulated = data
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE, sharey=True)
    left.plot(unregulated["rail_v"], unregulated["gm_unregulated_us"], marker="o", markersize=3)
    left.set_xlabel("Rail of the unregulated pair (V)")
    left.set_ylabel("Unit pair gm (µS)")
    right.plot(regulated["vdd_v"], regulated["gm_regulated_us"], marker="o", markersize=3)
    right.set_xlabel("Chip supply, regulated pair (V)")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
    left.set_ylim(bottom=0)
    return figure


def draw_thd(pyplot, data):
    frequency, spectrum, marks, thd_dbc = data
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.vlines(frequency / 1e6, FLOOR_DBC, spectrum, linewidth=1.5, label="output, tt")
    for order, tone, level in marks:
        axes.plot(tone / 1e6, level, "o", color="C3", markersize=4)
        axes.annotate(str(order), (tone / 1e6, level), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=8)
    thd_text = f"{thd_dbc:.1f}".replace("-", "\u2212")
    axes.plot([], [], "o", color="C3", markersize=4, label=f"harmonics, THD {thd_text} dBc")
    axes.set_xlim(0, SPECTRUM_TOP / 1e6)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    return figure


def draw_startup(pyplot, data):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner, vectors in data.items():
        time = vectors["time"] * 1e6
        left.plot(time, vectors["v(vreg)"], label=corner)
        right.plot(time, vectors["v(vq)"], label=corner)
    # ramp end, where the supply first reaches its final value
    vdd = data["tt"]["v(vdd)"]
    ramp_end = data["tt"]["time"][np.argmax(vdd >= vdd[-1] * 0.999)] * 1e6
    for axes in (left, right):
        axes.axvline(ramp_end, color="0.5", linestyle=":", linewidth=1)
    left.set_ylabel("vreg (V)")
    right.set_ylabel("vq (V)")
    for axes in (left, right):
        axes.set_xlabel("Time from the start of the ramp (µs)")
        axes.set_xlim(left=0)
        axes.set_ylim(bottom=0)
        axes.grid(True, alpha=0.3)
    left.legend(loc="lower right")
    return figure


def draw_noise(pyplot, data):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for label, frequency, density in data:
        axes.plot(frequency / 1e6, density * 1e9, label=label)
    megahertz_axis(axes, 2e6, 40e6, [2, 5, 10, 20, 40])
    axes.set_ylim(bottom=0)
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    return figure


PLOTS = {
    "ac_response": (load_ac, draw_ac),
    "gm_curves": (load_gm, draw_gm),
    "thd_spectrum": (load_thd, draw_thd),
    "startup": (load_startup, draw_startup),
    "noise_density": (load_noise, draw_noise),
    "model_agreement": (load_model, draw_model),
    "trim_search": (load_trim, draw_trim),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--runs", nargs="+", required=True,
                        help="output folders of signoff sim, or folders holding them")
    parser.add_argument("--out", required=True)
    parser.add_argument("--plot", action="append", choices=list(PLOTS),
                        help="only these plots; every plot without it")
    args = parser.parse_args(argv)
    names = args.plot or list(PLOTS)

    # every input is read before the first picture is written
    for run in args.runs:
        if not os.path.isdir(run):
            print(f"plots.py: error: run folder {run} does not exist", file=sys.stderr)
            return 1
    data = {}
    for name in names:
        try:
            data[name] = PLOTS[name][0](args.runs)
        except (PlotError, rawfile.RawFileError, edges.EdgeError, thd.ThdError, OSError,
                ValueError) as error:
            print(f"plots.py: error: {name}: {error}", file=sys.stderr)
            return 1

    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        print("plots.py: error: matplotlib is not installed (make venv installs it "
              "into build/venv)", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name in names:
        figure = PLOTS[name][1](pyplot, data[name])
        figure.tight_layout()
        path = os.path.join(args.out, f"{name}.png")
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        pyplot.close(figure)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
