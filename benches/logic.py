#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "trimcal.sv"), os.path.join(ROOT, "benches", "logic.sv")]
FIGURES = ("logic.failures", "logic.unknown_outputs")
FIGURE_LINE = re.compile(r"^(logic\.\w+) = (-?\d+(?:\.\d+)?)$")


def fail(message):
    print(f"logic.py: error: {message}", file=sys.stderr)
    return 1


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "logic.vvp")

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_testbench", "-o", binary] + SOURCES,
                                  capture_output=True, text=True)
    except OSError as error:
        return fail(f"cannot run iverilog: {error}")
    if compiled.returncode != 0:
        return fail(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "logic.log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        return fail(f"vvp failed:\n{simulated.stdout}{simulated.stderr}")

    found = set()
    for line in simulated.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found.add(match.group(1))
            print(line.strip())
        else:
            print(line, file=sys.stderr)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        return fail(f"the testbench printed no {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
