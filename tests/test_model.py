import math
import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import characterise  # noqa: E402

STEP_AMPLITUDE = 1e-3
TONE_AMPLITUDE = 0.3
TONE_SETTLE = 50e-9


# a quiet filter: every cell off, the capacitors and buffer near the real ones
QUIET = {name: 0.0 for name in characterise.NAMES}
QUIET.update(STEP=1e-10, LF_C1=65e-12, LF_NODE2_C=64e-12, LF_NODE2_CM=80e-15,
             HF_NODE1_C=3e-12, HF_NODE1_CM=160e-15, HF_NODE2_C=3e-12, HF_NODE2_CM=190e-15,
             BUFFER_GAIN=0.97, BUFFER_R=228.0, LOAD_R=10e3, LOAD_C=2e-12)

CASES = {
    "integrator": dict(LF_GM1_GM=770e-6),
    "lossy_integrator": dict(LF_GM1_GM=770e-6, LF_SELF2_GOUT=320e-6),
    "low_pass": dict(HF_NODE1_C=2.5e-12, HF_NODE2_C=3.5e-12, HF_GMIN_GM=770e-6,
                     HF_GMIN_GOUT=20e-6, HF_GM1_GM=800e-6, HF_GM2_GM=700e-6,
                     HF_GM2_GOUT=20e-6, HF_SELF1_GM=360e-6),
    "cubic_cell": dict(HF_NODE1_C=1e-12, HF_NODE1_CM=1e-12, HF_GMIN_GM=770e-6,
                       HF_GMIN_G3=1.18e-3, HF_GMIN_GOUT=50e-6, HF_SELF1_GM=900e-6,
                       HF_SELF1_GOUT=50e-6),
}


def parameters(name):
    return {**QUIET, **CASES[name]}


def write_package(folder, name):
    path = folder / f"{name}.sv"
    path.write_text(characterise.package(parameters(name), "tests/test_model.py"))
    return str(path)


def record(folder, package, node, *arguments):
    binary = bench.compile_model(str(folder), write_package(folder, package))
    step, data = bench.run_model(binary, str(folder / "record.txt"), f"+node={node}", *arguments)
    assert step == parameters(package)["STEP"]
    return step, data


def settling_transfer(step, data, amplitude):
    # step_response needs a record that dies away, so the settled value is taken off the
    # record and added back as a step of its own
    settled = data[-1, 2]
    residue = data.copy()
    residue[:, 2] -= settled

    def transfer(frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        return bench.step_response(step, residue, amplitude, frequency) + settled / amplitude

    return transfer


@pytest.mark.parametrize("package", ["integrator", "lossy_integrator"])
def test_integrator_follows_its_closed_form(tmp_path, package):
    values = parameters(package)
    step, data = record(tmp_path, package, "lf2_d", "+step",
                        f"+amplitude={STEP_AMPLITUDE}", "+span=400e-9")

    # the model takes the input at both ends of a step, so the input step reaches it
    # as a ramp over the first step, which acts as a step half a step late
    time = data[:, 0] - step / 2
    rate = -values["LF_GM1_GM"] * (STEP_AMPLITUDE / 2) / values["LF_NODE2_C"]
    loss = values["LF_SELF2_GOUT"] / values["LF_NODE2_C"]
    if loss == 0:
        expected = rate * time
    else:
        expected = rate * (1 - np.exp(-loss * time)) / loss
    np.testing.assert_allclose(data[:, 2], expected, rtol=1e-3)


def test_low_pass_section_has_its_f0_and_q(tmp_path):
    values = parameters("low_pass")
    gm1, gm2 = values["HF_GM1_GM"], values["HF_GM2_GM"]
    c1, c2 = values["HF_NODE1_C"], values["HF_NODE2_C"]
    node1_conductance = (values["HF_SELF1_GM"] + values["HF_SELF1_GOUT"]
                         + values["HF_GMIN_GOUT"] + values["HF_GM2_GOUT"])
    f0 = math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)
    q = math.sqrt(gm1 * gm2 * c1 / c2) / node1_conductance
    assert values["HF_GM1_GOUT"] == 0, "the formulas hold for a lossless node 2"

    step, data = record(tmp_path, "low_pass", "hf2_d", "+step",
                        f"+amplitude={STEP_AMPLITUDE}", "+span=1e-6")
    transfer = settling_transfer(step, data, STEP_AMPLITUDE)
    dc = transfer(0.0)[0]
    assert dc.real == pytest.approx(values["HF_GMIN_GM"] / (2 * gm2), rel=1e-3)

    # phase of -90 degrees, where the real part changes sign
    low, high = f0 / 2, 2 * f0
    assert transfer(low)[0].real > 0 > transfer(high)[0].real
    for _ in range(50):
        middle = (low + high) / 2
        if transfer(middle)[0].real > 0:
            low = middle
        else:
            high = middle
    found = (low + high) / 2
    assert transfer(found)[0].imag < 0
    assert found == pytest.approx(f0, rel=0.005)
    assert abs(transfer(found)[0]) / abs(dc) == pytest.approx(q, rel=0.005)


def test_cubic_term_gives_its_intercept(tmp_path):
    values = parameters("cubic_cell")
    gm, g3 = values["HF_GMIN_GM"], values["HF_GMIN_G3"]
    capacitance = values["HF_NODE1_C"]
    conductance = values["HF_SELF1_GM"] + values["HF_SELF1_GOUT"] + values["HF_GMIN_GOUT"]
    assert conductance / (2 * math.pi * capacitance) > 10 * bench.TONE_B
    assert capacitance / conductance > 5 * values["STEP"]

    _, data = record(tmp_path, "cubic_cell", "hf1_d", "+tones",
                     f"+amplitude={TONE_AMPLITUDE}", f"+fa={bench.TONE_A}",
                     f"+fb={bench.TONE_B}", f"+settle={TONE_SETTLE}",
                     f"+span={bench.TONE_SPAN}")
    im3 = bench.thd.intermodulation(data[:, 0], data[:, 2], bench.TONE_A, bench.TONE_B)["im3_dbc"]

    # each tone loses three times the product's relative level to compression. At this
    # amplitude that is 0.7 dB, enough to show a wrong sign of g3.
    intercept = math.sqrt(4 * gm / (3 * g3))
    level = (TONE_AMPLITUDE / 2 / intercept) ** 2
    expected = 20 * math.log10(level / (1 - 3 * level))
    assert im3 == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("damage", ["missing", "incomplete", "truncated"])
def test_bad_package_stops_the_compile(tmp_path, damage):
    path = write_package(tmp_path, "integrator")
    text = open(path).read()
    if damage == "missing":
        os.remove(path)
    elif damage == "incomplete":
        open(path, "w").write(text.replace("  localparam real HF_GM1_G3", "  // HF_GM1_G3"))
    else:
        open(path, "w").write(text[:len(text) // 2])
    with pytest.raises(bench.ModelError, match="iverilog failed"):
        bench.compile_model(str(tmp_path), path)


def test_package_needs_every_parameter():
    values = parameters("integrator")
    del values["HF_GM1_G3"]
    with pytest.raises(characterise.ModelError, match="HF_GM1_G3"):
        characterise.package(values, "test")
