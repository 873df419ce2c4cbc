#!/usr/bin/env python3
import os
import re
import subprocess
import sys

from trim import BenchError, compile_netlist, cosim_cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "trimcal.sv")
TESTBENCH = os.path.join(ROOT, "benches", "logic.sv")
FIGURES = ("logic.failures", "logic.unknown_outputs")
FIGURE_LINE = re.compile(r"^(logic\.\w+) = (-?\d+(?:\.\d+)?)$")
PINS = 0b011
INTERFACE_TIME = "1.5u"

# trimcal in reset through the level shifters: its outputs must sit at a logic level, and the
# trim lines must carry the pins' code, not the reset code 100
INTERFACE_DECK = """trimcal reset through trimsel
.include {header}
.include {netlist}
{cell}
vsup vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
xbias vdd 0 vbn vbp vbr vbpb bias
vrefclk refclk 0 pulse(0 {dvdd} 10n 100p 100p 19.9n 40n)
vosc osc_clk 0 pulse(0 {dvdd} 3n 100p 100p 12.1n 24.4n)
vcal cal 0 0
vprebias prebias 0 0
vtrim2 trim2 0 {trim2}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
xcal dvdd 0 refclk cal osc_clk rail_good 0 osc_en code2 code1 code0 cal_done trimcal
xsel vdd 0 dvdd vbp trim0 trim1 trim2 cal code2 code1 code0 osc_en prebias sel0 sel1 sel2 osc_run rail_good trimsel
.control
set num_threads=1
tran 1n 2u
{measures}
.endc
.end
"""
LOGIC_NETS = {"osc_en": 0, "code2": 1, "code1": 0, "code0": 0, "cal_done": 0, "rail_good": 1}
VDD_NETS = {"sel2": (PINS >> 2) & 1, "sel1": (PINS >> 1) & 1, "sel0": PINS & 1, "osc_run": 0}


def fail(message):
    print(f"logic.py: error: {message}", file=sys.stderr)
    return 1


def compile_rtl(folder):
    binary = os.path.join(folder, "logic_rtl.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_testbench", "-o", binary, RTL, TESTBENCH],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    return binary


def testbench(folder, view, binary):
    simulated = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"logic_{view}.log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed on the {view}:\n{simulated.stdout}{simulated.stderr}")

    counts = {}
    for line in simulated.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            counts[match.group(1)] = int(float(match.group(2)))
        print(f"{view}: {line}", file=sys.stderr)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise RuntimeError(f"the testbench printed no {', '.join(missing)} on the {view}")
    return counts["logic.failures"], counts["logic.unknown_outputs"]


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)

    # the same testbench on the RTL and on the routed netlist
    results = {}
    try:
        results["rtl"] = testbench(folder, "rtl", compile_rtl(folder))
        netlist = compile_netlist(folder, "logic_netlist.vvp", "logic_testbench", [TESTBENCH])
        results["netlist"] = testbench(folder, "netlist", netlist)
        results["interface"] = interface(folder)
    except (RuntimeError, BenchError, OSError) as error:
        return fail(str(error))

    for view, (failures, unknown) in results.items():
        print(f"logic: {view}, {failures} failures, {unknown} unknown outputs", file=sys.stderr)
    print(f"failures = {sum(failures for failures, _ in results.values())}")
    print(f"unknown_outputs = {sum(unknown for _, unknown in results.values())}")
    return 0


def interface(folder):
    settings = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("header", "netlist", "vdd", "dvdd")}
    missing = [name for name, value in settings.items() if value is None]
    if missing:
        raise RuntimeError("no $SIGNOFF_" + ", $SIGNOFF_".join(name.upper() for name in missing) +
                           " for the reset co-simulation through trimsel; run the bench with signoff sim")
    vdd, dvdd = float(settings["vdd"]), float(settings["dvdd"])

    cell = cosim_cell(compile_netlist(folder))

    nets = list(LOGIC_NETS) + list(VDD_NETS)
    measures = "\n".join(f"meas tran {net}_v find v({net}) at={INTERFACE_TIME}" for net in nets)
    deck = INTERFACE_DECK.format(header=settings["header"], netlist=settings["netlist"], cell=cell,
                                 vdd=vdd, dvdd=dvdd, measures=measures,
                                 **{f"trim{bit}": vdd * ((PINS >> bit) & 1) for bit in (2, 1, 0)})
    with open(os.path.join(folder, "interface.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "interface.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "interface.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.search(r"error|mismatched|fatal", line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError("ngspice failed on the reset co-simulation: " + "; ".join(errors[:3]))

    failures = unknown = 0
    for net in nets:
        match = re.search(rf"^{net}_v\s*=\s*(\S+)", log, re.M)
        if not match:
            raise RuntimeError(f"the reset co-simulation measured no {net}")
        volts = float(match[1])
        rail, expected = (dvdd, LOGIC_NETS[net]) if net in LOGIC_NETS else (vdd, VDD_NETS[net])
        level = volts / rail
        if 0.1 < level < 0.9:
            unknown += 1
            print(f"interface: {net} at {volts:.3g} V, no logic level", file=sys.stderr)
        elif round(level) != expected:
            failures += 1
            print(f"interface: {net} at {volts:.3g} V, expected {expected}", file=sys.stderr)
    print(f"interface: reset co-simulation through trimsel, {failures} failures, {unknown} unknown",
          file=sys.stderr)
    return failures, unknown


if __name__ == "__main__":
    sys.exit(main())
