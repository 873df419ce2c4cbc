#!/usr/bin/env python3
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_report  # noqa: E402


def main():
    # make flow runs the flow only when one of its inputs changed
    try:
        built = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        print(f"flow: cannot run make: {error}", file=sys.stderr)
        return 1
    sys.stderr.write(built.stdout + built.stderr)
    if built.returncode != 0:
        print("flow: make flow failed", file=sys.stderr)
        return 1
    return flow_report.main([os.path.join(ROOT, "build", "flow")])


if __name__ == "__main__":
    sys.exit(main())
