#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
WRITER = "written by tests/cases/make_cases.py"

LOW_POLE = 1e6
HIGH_POLE = 50e6
TONE = 10e6
TONE_PEAK = 0.15
TONE_GAIN = 0.5
HD3 = 0.01


def header(title, plotname, is_complex, names, npoints):
    lines = [f"Title: {title}, {WRITER}",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}",
             f"No. Points: {npoints}",
             "Variables:"]
    kinds = {"frequency": "frequency", "time": "time"}
    lines += [f"\t{i}\t{name}\t{kinds.get(name, 'voltage')}" for i, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def ascii_plot(title, plotname, vectors):
    names = list(vectors)
    data = np.array([vectors[name] for name in names]).T
    is_complex = np.iscomplexobj(data)
    text = header(title, plotname, is_complex, names, len(data)) + "Values:\n"
    for index, row in enumerate(data):
        cells = [f"{v.real:.15e},{v.imag:.15e}" if is_complex else f"{v:.15e}" for v in row]
        text += f" {index}\t" + "\n\t".join(cells) + "\n\n"
    return text.encode("latin-1")


def binary_plot(title, plotname, vectors):
    names = list(vectors)
    data = np.array([vectors[name] for name in names]).T
    is_complex = np.iscomplexobj(data)
    text = header(title, plotname, is_complex, names, len(data)) + "Binary:\n"
    if is_complex:
        flat = np.empty(data.shape + (2,))
        flat[..., 0], flat[..., 1] = data.real, data.imag
    else:
        flat = data
    return text.encode("latin-1") + flat.astype("<f8").tobytes()


# numpy's vector loops for complex division and sin differ in the last bit between processors,
# so every value is computed with python's own float and complex arithmetic
def each(function, values):
    return np.array([function(value) for value in values])


def two_pole(frequency, low=LOW_POLE, high=HIGH_POLE):
    def response(f):
        s = 1j * f
        return (s / low) / (1 + s / low) / (1 + s / high)
    return each(response, frequency)


def notch(frequency, centre=10e6, q=0.7):
    def response(f):
        x = 1j * f / centre
        return (1 + x * x) / (1 + x / q + x * x)
    return each(response, frequency)


def ac_vectors(frequency, gain, drop=()):
    vin = 0.5 + 0.5j
    vectors = {"frequency": each(complex, frequency),
               "v(inp)": each(lambda f: 0.6 + vin / 2, frequency),
               "v(inn)": each(lambda f: 0.6 - vin / 2, frequency),
               "v(outp)": each(lambda g: 0.2 + g * vin / 2, gain),
               "v(outn)": each(lambda g: 0.2 - g * vin / 2, gain)}
    for name in drop:
        del vectors[name]
    return vectors


def tone_vectors(cycles, seed):
    rng = np.random.default_rng(seed)
    period = 1 / TONE
    steps = rng.uniform(0.1, 1.0, int(cycles * period / 0.4e-9) + 100) * 1e-9
    time = [0.0]
    for step in steps:
        time.append(time[-1] + float(step))
    time = np.array([t for t in time if t <= cycles * period])
    phase = each(lambda t: 2 * math.pi * TONE * t, time)
    vin = each(lambda p: TONE_PEAK * math.sin(p + 0.3), phase)
    vout = each(lambda p: TONE_GAIN * TONE_PEAK * (math.sin(p + 0.1) + HD3 * math.sin(3 * p + 1.0)), phase)
    ripple = each(lambda p: 0.002 * math.sin(2 * p) ** 2, phase)
    return {"time": time,
            "v(inp)": each(lambda v: 0.9 + v / 2, vin), "v(inn)": each(lambda v: 0.9 - v / 2, vin),
            "v(outp)": each(lambda pair: 1.7 + pair[0] / 2 + pair[1], zip(vout, ripple)),
            "v(outn)": each(lambda pair: 1.7 - pair[0] / 2 + pair[1], zip(vout, ripple))}


def print_table(columns):
    # ngspice's print: a preamble, a header cut to 15 characters a name, tab-separated rows
    rule = "-" * 80
    names = list(columns)
    lines = [" " * 32 + "Constant values", " " * 32 + WRITER, rule,
             "Index   " + "".join(f"{name[:15]:<16}" for name in names), rule]
    for index, row in enumerate(zip(*columns.values())):
        lines.append(f"{index}\t" + "".join(f"{value:.10e}\t" for value in row))
    return ("\n".join(lines) + "\n").encode("latin-1")


def plot_runs():
    rail = [1.2 + 0.05 * index for index in range(13)]
    vdd = [2.5 + 0.25 * index for index in range(11)]
    unregulated = {"rail_v": rail, "gm_unregulated_us": [830.0 * (v - 0.83) for v in rail]}
    regulated = {"vdd_v": vdd, "gm_regulated_us": [385.0 + 0.09 * (v - 2.5) for v in vdd],
                 "rail_at_vdd": [1.284 + 0.0001 * (v - 2.5) for v in vdd]}
    out = {"plots/spec/gm/tt/gm_unregulated.txt": print_table(unregulated),
           "plots/spec/gm/tt/gm_regulated.txt": print_table(regulated),
           "plots_broken/spec/gm/tt/gm_unregulated.txt": print_table({"rail_v": rail})}
    grid = np.array([10 ** (5 + 4 * index / 40) for index in range(41)])
    for corner, scale in (("tt", 1.0), ("slow_cold", 0.8), ("fast_hot", 1.2)):
        response = two_pole(grid, LOW_POLE * scale, HIGH_POLE * scale)
        out[f"plots/spec/ac/{corner}/ac.raw"] = binary_plot(
            f"two-pole band, poles scaled {scale}", "AC Analysis", ac_vectors(grid, response))
    return out


def cases():
    grid = np.array([10 ** (5 + 4 * index / 200) for index in range(201)])
    band = ac_vectors(grid, two_pole(grid))
    reverse = {name: value[::-1] for name, value in band.items()}
    title = "two-pole band, high-pass 1 MHz and low-pass 50 MHz"
    out = {}
    out["two_pole.raw"] = ascii_plot(title, "AC Analysis", band)
    out["two_pole_descending.raw"] = binary_plot(title + ", descending", "AC Analysis", reverse)
    out["two_pole_with_op.raw"] = (
        ascii_plot("operating point", "Operating Point",
                   {"v(outp)": np.array([1.7]), "v(outn)": np.array([1.7])})
        + binary_plot(title, "AC Analysis", band))
    out["notch.raw"] = ascii_plot("notch at 10 MHz, no passband", "AC Analysis",
                                  ac_vectors(grid, notch(grid)))
    out["low_pass_only.raw"] = ascii_plot("low-pass 50 MHz, no lower edge", "AC Analysis",
                                          ac_vectors(grid, each(lambda f: 1 / (1 + 1j * f / HIGH_POLE), grid)))
    out["high_pass_only.raw"] = ascii_plot("high-pass 1 MHz, no upper edge", "AC Analysis",
                                           ac_vectors(grid, each(lambda f: 1 / (1 + LOW_POLE / (1j * f)), grid)))
    out["missing_vector.raw"] = ascii_plot(title + ", v(inn) left out", "AC Analysis",
                                           ac_vectors(grid, two_pole(grid), drop=("v(inn)",)))
    for name, low, high in (("drift_ref.raw", 1.00, 1.00), ("drift_cold.raw", 1.03, 0.99),
                            ("drift_hot.raw", 0.98, 1.05)):
        response = two_pole(grid, LOW_POLE * low, HIGH_POLE * high)
        out[name] = binary_plot(f"two-pole band, poles scaled {low} and {high}", "AC Analysis",
                                ac_vectors(grid, response))

    ascii_case = out["two_pole.raw"]
    out["truncated_ascii.raw"] = ascii_case[:len(ascii_case) * 2 // 3]
    out["garbled_ascii.raw"] = ascii_case.replace(b"\t1.000000000000000e+05,", b"\t1.0000x0000000000e+05,", 1)
    binary_case = out["two_pole_descending.raw"]
    out["truncated_binary.raw"] = binary_case[:len(binary_case) - 500]
    out["garbled_binary.raw"] = binary_case.replace(b"No. Points: 201", b"No. P\x07ints: 601", 1)
    out["count_mismatch_ascii.raw"] = ascii_case.replace(b"No. Points: 201", b"No. Points: 202", 1)
    out["extra_data_binary.raw"] = binary_case + bytes(16)

    out["tone.raw"] = binary_plot("10 MHz tone, gain 0.5, third harmonic -40 dBc, uneven steps",
                                  "Transient Analysis", tone_vectors(6, 1))
    out["tone_ascii.raw"] = ascii_plot("10 MHz tone, gain 0.5, third harmonic -40 dBc, uneven steps",
                                       "Transient Analysis", tone_vectors(5, 2))
    out["tone_short.raw"] = binary_plot("10 MHz tone, 2.5 cycles only", "Transient Analysis",
                                        tone_vectors(2.5, 3))
    out.update(plot_runs())
    return out


def main(folder=HERE):
    for name, blob in cases().items():
        path = os.path.join(folder, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "wb") as handle:
            handle.write(blob)


if __name__ == "__main__":
    main(*sys.argv[1:])
