import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, CASES)


def case(name):
    return os.path.join(CASES, name)


def run(script, *args, cwd=None, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), *args],
                          capture_output=True, text=True, cwd=cwd, env=env)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"line {line!r} is not 'name = number'"
        values[name] = float(number)
    return values


@pytest.fixture
def cases_dir():
    return CASES
