#!/usr/bin/env python3
"""Trim search of the whole filter, with trimcal's routed netlist co-simulated in Icarus.

The search runs in a transient with cal rising after the operating point. Its found code then
drives the trim pins of a second deck, with cal low, and the ac analysis runs at that code and
at its two neighbours. A third deck holds the oscillator alone, disabled, at the rails of the
second, for its idle current.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import edges  # noqa: E402
import rawfile  # noqa: E402
import verilog_ports  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "trimcal.sv")
NETLIST = os.path.join(ROOT, "build", "flow", "trimcal.v")
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
# functional cell models at 1 ns a cell, because zero-delay clock buffers let flops race their data
MODEL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")

REFCLK_PERIOD = 40e-9
CAL_RISE = 1e-6
SEARCH_LIMIT = 40e-6
TAIL = 1e-6
# at tt and code 100 the oscillator reads 38.71, 38.54 and 38.34 MHz in this deck at 1, 1.5 and
# 2 ns steps (2.5 to 6 us, against 38.87 MHz in the tosc bench); the ratio's tt value below comes
# from this bench at the same step, so the step's error cancels in the ratio row
MAX_STEP = "1.5n"
# ngspice can reject a step after Icarus has run the netlist's unit-delay cells past it, and the
# shim then reports a time reversal. The logic saw its inputs that much late, which is harmless
# while it stays under the transient's own step.
REVERSAL = re.compile(r"time reversal \((\S+)->(\S+)\) in Icarus Shim VPI")
REVERSAL_LIMIT = 1.5e-9

# ac bench at tt, code 100: signoff sim signoff/subgem.toml ac --corner tt --samples 0
TT_UPPER_MHZ = 38.533
# oscillator over upper edge at the third trial, tt: 40.509 MHz at code 101 against 40.58 MHz in
# the trim bench of the sign-off run
TT_RATIO = 0.99832

# cal toggle record: cal rises after the filter has settled on the tone, falls once the first
# search has had its time, and rises again
TOGGLE_CAL_RISE = 3e-6
TOGGLE_LOW_SPAN = 2e-6
TONE_FREQUENCY = 10e6
TONE_AMPLITUDE = 0.02

# the oscillator's integrator nodes
OSC_NODES = ("xdut.xosc.n1p", "xdut.xosc.n1n")


class BenchError(Exception):
    pass


def ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck.replace(".sp", ".log")), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|mismatched|fatal|singular|timestep too small", line, re.I)
              and not REVERSAL.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {deck} failed: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))

    reversals = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(log)]
    if reversals:
        print(f"trim: {deck}: {len(reversals)} steps rejected behind the co-simulated logic, "
              f"by {max(reversals) * 1e12:.0f} ps at most")
        if max(reversals) > REVERSAL_LIMIT:
            raise BenchError(f"ngspice {deck}: a step rejected {max(reversals) * 1e9:.2f} ns behind the logic")
    return log


def run_deck(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return ngspice(folder, name)


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise BenchError(f"no {name} in the ngspice log")
    return float(match[1])


def port_list(ports):
    return ", ".join(f"{direction} {name}[{size}]" for name, direction, size in ports)


def compile_netlist(folder, name="trimcal.vvp", top="trimcal", sources=()):
    """Compiles the routed netlist of trimcal with the kit's cell models, and any further sources."""
    if not os.path.isfile(NETLIST):
        raise BenchError(f"no routed netlist {NETLIST}; make flow builds it")
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    libraries = [os.path.join(models, model) for model in CELL_MODELS]
    missing = [path for path in libraries if not os.path.isfile(path)]
    if missing:
        raise BenchError("no cell models " + ", ".join(missing) + " (is PDK_ROOT set?)")

    # d_cosim maps its ports by order
    try:
        with open(RTL) as handle:
            expected = verilog_ports.rtl_ports(handle.read(), "trimcal")
        with open(NETLIST) as handle:
            found = verilog_ports.netlist_ports(handle.read(), "trimcal")
    except verilog_ports.PortError as error:
        raise BenchError(f"ports of trimcal: {error}") from error
    if found != expected:
        raise BenchError(f"the netlist's ports ({port_list(found)}) differ from the RTL's "
                         f"({port_list(expected)}); make flow builds the netlist again")

    binary = os.path.join(folder, name)
    result = subprocess.run(["iverilog", "-g2012", *MODEL_DEFINES, "-s", top, "-o", binary,
                             *libraries, NETLIST, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: " + (result.stdout + result.stderr).strip())
    return binary


def cosim_cell(binary):
    with open(os.path.join(ROOT, "cells", "trimcal.spice")) as handle:
        text = handle.read()
    if "$ROOT/build/rtl/trimcal.vvp" not in text:
        raise BenchError("cells/trimcal.spice names no $ROOT/build/rtl/trimcal.vvp to replace")
    return text.replace("$ROOT/build/rtl/trimcal.vvp", binary)


def reference(dvdd):
    return (f"* a sine reference, as a clipped-sine crystal oscillator gives, sets no breakpoints, where a\n"
            f"* pulse's four corners a period nearly doubled the time points of the transient\n"
            f"vrefclk refclk 0 sin({dvdd / 2} {dvdd / 2} {1 / REFCLK_PERIOD:g} 0 0 0)")


def pins(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in (2, 1, 0))


def common(header, netlist, vdd, dvdd, drive=None):
    if drive is None:
        source = "* input shorted through the 50 ohm source, next stage on the outputs\nrsp inp 0 25\nrsn inn 0 25"
    else:
        source = f"* input through the 50 ohm source, next stage on the outputs\n{drive}\nrsp inp_drive inp 25\nrsn inn_drive inn 25"
    return f""".include {header}
.include {netlist}
.include {os.path.join(ROOT, 'cells', 'subgem.spice')}

vsup vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

{source}
xdut vdd 0 inp inn outp outn trim0 trim1 trim2 vreg vq dvdd refclk cal cal_done subgem
clp outp 0 2p
rlp outp 0 10k
cln outn 0 2p
rln outn 0 10k
"""


def search_deck(header, netlist, vdd, dvdd, binary):
    stop = CAL_RISE + SEARCH_LIMIT + TAIL
    saved = " ".join(f"v({node})" for node in
                     ("cal_done", "xdut.osc_clk", "xdut.osc_en", "xdut.code2", "xdut.code1", "xdut.code0",
                      "vreg", "vq") + OSC_NODES)
    return f"""subgem trim search
{common(header, netlist, vdd, dvdd)}
{cosim_cell(binary)}
{pins(4, vdd)}
{reference(dvdd)}
vcal cal 0 pwl(0 0 {CAL_RISE} 0 {CAL_RISE + 1e-9} {dvdd})

* spice's own truncation tolerance, which xspice devices would cut to 1 at twice the run time
.option xtrtol=7

.save {saved}
.control
set num_threads=1
* the run ends {TAIL * 1e6:g} us after cal_done
stop when v(cal_done) > {dvdd / 2}
tran {MAX_STEP} {stop} 0 {MAX_STEP}
let done_at = time[length(time) - 1]
if done_at < {stop - 1e-9}
  delete all
  let end_at = done_at + {TAIL}
  stop when time > $&end_at
  resume
end
write search.raw {saved}
.endc
.end
"""


def toggle_deck(header, netlist, vdd, dvdd, binary):
    low = TOGGLE_CAL_RISE + SEARCH_LIMIT + TAIL
    high = low + TOGGLE_LOW_SPAN
    stop = high + SEARCH_LIMIT + TAIL
    drive = (f"vsigp inp_drive 0 dc 0 sin(0 {TONE_AMPLITUDE} {TONE_FREQUENCY})\n"
             f"vsign inn_drive 0 dc 0 sin(0 {-TONE_AMPLITUDE} {TONE_FREQUENCY})")
    saved = " ".join(f"v({node})" for node in
                     ("cal_done", "xdut.osc_en", "xdut.code2", "xdut.code1", "xdut.code0", "outp", "outn", "vreg"))
    return f"""subgem trim search, cal taken low and high again with a tone in the passband
{common(header, netlist, vdd, dvdd, drive)}
{cosim_cell(binary)}
{pins(4, vdd)}
{reference(dvdd)}
vcal cal 0 pwl(0 0 {TOGGLE_CAL_RISE} 0 {TOGGLE_CAL_RISE + 1e-9} {dvdd} {low} {dvdd} {low + 1e-9} 0 {high} 0 {high + 1e-9} {dvdd})

.option xtrtol=7

.save {saved}
.control
set num_threads=1
tran {MAX_STEP} {stop} 0 {MAX_STEP}
write toggle.raw {saved}
.endc
.end
"""


def ac_deck(header, netlist, vdd, dvdd, codes):
    lines = [f"subgem ac at the found code and its neighbours",
             common(header, netlist, vdd, dvdd, "vsigp inp_drive 0 dc 0 ac 0.5\nvsign inn_drive 0 dc 0 ac -0.5"),
             f".include {os.path.join(ROOT, 'build', 'rtl', 'trimcal.spice')}",
             pins(4, vdd),
             "vrefclk refclk 0 0",
             "vcal cal 0 0",
             ".save v(inp) v(inn) v(outp) v(outn) v(vreg) v(vq) v(xdut.osc_hi) v(xdut.osc_lo)",
             ".control", "set num_threads=1"]
    for code in codes:
        for bit in (2, 1, 0):
            lines.append(f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1)}")
        lines += ["op",
                  f"let rail = v(vreg)", f"echo \"rail_{code} = $&rail\"",
                  f"let qrail = v(vq)", f"echo \"vq_{code} = $&qrail\"",
                  f"let high = v(xdut.osc_hi)", f"echo \"osc_hi_{code} = $&high\"",
                  f"let low = v(xdut.osc_lo)", f"echo \"osc_lo_{code} = $&low\"",
                  "ac dec 100 100k 1g",
                  f"write ac_{code}.raw v(inp) v(inn) v(outp) v(outn)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def idle_deck(header, netlist, vdd, dvdd, rails):
    return f"""subgem oscillator idle current
.include {header}
.include {netlist}

vsup vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vreg vreg 0 {rails['rail']}
vq vq 0 {rails['vq']}
vhigh osc_hi 0 {rails['osc_hi']}
vlow osc_lo 0 {rails['osc_lo']}
ven en 0 0
xosc vdd 0 vreg vq dvdd en osc_hi osc_lo osc_clk tosc
cclk osc_clk 0 10f

.control
set num_threads=1
* idle current from a transient, because a failed operating point would pass for one
tran 1n 400n
meas tran idle_vdd avg i(vsup) from=200n to=400n
meas tran idle_dvdd avg i(vdvdd) from=200n to=400n
meas tran idle_vreg avg i(vreg) from=200n to=400n
meas tran idle_vq avg i(vq) from=200n to=400n
let total = 1e6*(abs(idle_vdd) + abs(idle_dvdd) + abs(idle_vreg) + abs(idle_vq))
echo "idle_ua = $&total"
.endc
.end
"""


def logic_at(time, wave, level, when):
    return int(np.interp(when, time, wave) > level)


def search_figures(path, dvdd):
    names = ["time", "v(cal_done)", "v(xdut.osc_clk)", "v(xdut.osc_en)",
             "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)"] + [f"v({node})" for node in OSC_NODES]
    plot = rawfile.find(path, names)
    time = np.real(plot["time"])
    level = dvdd / 2
    done = edges.rising(time, np.real(plot["v(cal_done)"]), level)
    done = done[done > CAL_RISE]
    finished = len(done) > 0
    t_done = done[0] if finished else time[-1]

    # trial codes, in the order that the search applied them while the oscillator ran
    bits = np.stack([np.real(plot[f"v(xdut.code{bit})"]) > level for bit in (2, 1, 0)])
    code = bits[0] * 4 + bits[1] * 2 + bits[2]
    running = (np.real(plot["v(xdut.osc_en)"]) > level) & (time > CAL_RISE) & (time < t_done)
    changes = np.nonzero(np.diff(code) != 0)[0] + 1
    starts = [CAL_RISE] + [time[i] for i in changes if CAL_RISE < time[i] < t_done]
    ends = starts[1:] + [t_done]
    trials = []
    for start, end in zip(starts, ends):
        inside = running & (time >= start) & (time < end)
        if np.any(inside):
            trials.append((start, end, int(code[np.nonzero(inside)[0][0]])))

    final = sum(logic_at(time, np.real(plot[f"v(xdut.code{bit})"]), level, t_done + 20e-9) << bit
                for bit in (2, 1, 0))

    # oscillator frequency over the last 60% of the third trial, its count window
    frequency = None
    if len(trials) >= 3:
        start, end, third = trials[2]
        edges_in = edges.rising(time, np.real(plot["v(xdut.osc_clk)"]), level)
        window = edges_in[(edges_in > end - 0.6 * (end - start)) & (edges_in < end)]
        if len(window) > 10:
            frequency = (len(window) - 1) / (window[-1] - window[0])
    else:
        third = None

    # node swing after the search, oscillator off
    late = time > t_done + 0.5e-6
    if finished and np.any(late):
        differential = np.real(plot[f"v({OSC_NODES[0]})"] - plot[f"v({OSC_NODES[1]})"])[late]
        swing = (np.max(differential) - np.min(differential)) / 4
    else:
        swing = None
    return {"finished": finished, "search_us": (t_done - CAL_RISE) * 1e6, "code": final,
            "trials": trials, "third": third, "frequency": frequency, "swing": swing}


def toggle_figures(path, dvdd):
    names = ["time", "v(cal_done)", "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)", "v(outp)", "v(outn)"]
    plot = rawfile.find(path, names)
    time = np.real(plot["time"])
    level = dvdd / 2
    low = TOGGLE_CAL_RISE + SEARCH_LIMIT + TAIL
    high = low + TOGGLE_LOW_SPAN
    done = edges.rising(time, np.real(plot["v(cal_done)"]), level)
    figures = {}
    for name, start, end in (("first", TOGGLE_CAL_RISE, low), ("second", high, time[-1])):
        inside = done[(done > start) & (done < end)]
        if len(inside) == 0:
            raise BenchError(f"no cal_done in the {name} search")
        figures[f"code_{name}"] = sum(
            logic_at(time, np.real(plot[f"v(xdut.code{bit})"]), level, inside[0] + 20e-9) << bit for bit in (2, 1, 0))
        figures[f"search_us_{name}"] = (inside[0] - start) * 1e6

    figures["code_change_steps"] = abs(figures["code_second"] - figures["code_first"])

    # tone amplitude in windows of ten periods, from one window before cal rises
    output = np.real(plot["v(outp)"] - plot["v(outn)"])
    span = 10 / TONE_FREQUENCY
    starts = np.arange(TOGGLE_CAL_RISE - span, time[-1] - span, span)
    amplitude = []
    for start in starts:
        inside = (time >= start) & (time < start + span)
        amplitude.append((np.max(output[inside]) - np.min(output[inside])) / 2)
    amplitude = np.array(amplitude) * 1e3
    print("trim: output amplitude in mV from " + f"{starts[0] * 1e6:g} us, every {span * 1e6:g} us: "
          + " ".join(f"{value:.1f}" for value in amplitude))
    figures["out_before_mv"] = amplitude[0]
    figures["out_spread_db"] = 20 * np.log10(np.max(amplitude) / np.min(amplitude))
    return figures


def calibrated(folder, header, netlist, vdd, dvdd, binary):
    run_deck(folder, "search.sp", search_deck(header, netlist, vdd, dvdd, binary))
    search = search_figures(os.path.join(folder, "search.raw"), dvdd)
    found = search["code"]
    trials = ", ".join(f"{code:03b} from {start * 1e6:.2f} us" for start, _, code in search["trials"])
    print(f"trim: trial codes {trials}; found {found:03b}"
          f"{'' if search['finished'] else ', search not finished'}")

    codes = [code for code in (found - 1, found, found + 1) if 0 <= code <= 7]
    if search["third"] is not None and search["third"] not in codes:
        codes.append(search["third"])
    log = run_deck(folder, "ac.sp", ac_deck(header, netlist, vdd, dvdd, codes))
    bands = {code: edges.edges(os.path.join(folder, f"ac_{code}.raw")) for code in codes}
    rails = {name: echoed(log, f"{name}_{found}") for name in ("rail", "vq", "osc_hi", "osc_lo")}
    idle = echoed(run_deck(folder, "idle.sp", idle_deck(header, netlist, vdd, dvdd, rails)), "idle_ua")

    nearest = min(codes, key=lambda code: abs(bands[code]["upper_edge_mhz"] - TT_UPPER_MHZ))
    for code in codes:
        print(f"trim: code {code:03b} edges {bands[code]['lower_edge_mhz']:.4g} and "
              f"{bands[code]['upper_edge_mhz']:.4g} MHz")
    figures = {
        "code": found,
        "lower_edge_mhz": bands[found]["lower_edge_mhz"],
        "upper_edge_mhz": bands[found]["upper_edge_mhz"],
        "code_error_steps": abs(found - nearest),
        "search_us": search["search_us"],
        "rail_v": rails["rail"],
        "osc_idle_ua": idle,
    }
    if search["frequency"] is not None:
        ratio = search["frequency"] / 1e6 / bands[search["third"]]["upper_edge_mhz"]
        print(f"trim: oscillator {search['frequency'] / 1e6:.5g} MHz at code {search['third']:03b}, "
              f"ratio to the upper edge {ratio:.5f}")
        figures["osc_ratio_error_pct"] = 100 * (ratio / TT_RATIO - 1)
    if search["swing"] is not None:
        figures["osc_idle_swing_mv"] = 1e3 * search["swing"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "trim")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--dvdd", type=float, default=os.environ.get("SIGNOFF_DVDD"))
    parser.add_argument("--toggle", action="store_true",
                        help="one run with cal taken low and high again and a tone in the passband")
    args = parser.parse_args(argv)
    missing = [name for name in ("header", "netlist", "vdd", "dvdd") if getattr(args, name) is None]
    if missing:
        print("trim: no " + ", ".join(missing) + " (set by signoff, or give them)", file=sys.stderr)
        return 2
    folder = os.path.abspath(args.folder)
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(args.header), os.path.abspath(args.netlist)
    try:
        binary = compile_netlist(folder)
        if args.toggle:
            run_deck(folder, "toggle.sp", toggle_deck(header, netlist, args.vdd, args.dvdd, binary))
            figures = toggle_figures(os.path.join(folder, "toggle.raw"), args.dvdd)
        else:
            figures = calibrated(folder, header, netlist, args.vdd, args.dvdd, binary)
    except (BenchError, edges.EdgeError, rawfile.RawFileError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
