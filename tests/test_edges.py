import os

import numpy as np
import pytest

import edges
import make_cases
from conftest import case, figures, run

LOW, HIGH = make_cases.LOW_POLE, make_cases.HIGH_POLE


def exact_edges(low, high):
    # |H|^2 = u high^2 / ((low^2 + u)(high^2 + u)), u = f^2, peak at u = low high
    target = high ** 2 / (low + high) ** 2 * 10 ** -0.1
    roots = np.roots([target, target * (low ** 2 + high ** 2) - high ** 2,
                      target * low ** 2 * high ** 2])
    lower, upper = np.sqrt(np.sort(roots.real)) / 1e6
    return lower, upper


def test_two_pole_edges_within_half_percent():
    lower, upper = exact_edges(LOW, HIGH)
    result = run("edges.py", "band", case("two_pole.raw"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["lower_edge_mhz", "upper_edge_mhz", "ripple_db", "peak_gain_db"]
    assert values["lower_edge_mhz"] == pytest.approx(lower, rel=0.005)
    assert values["upper_edge_mhz"] == pytest.approx(upper, rel=0.005)
    assert values["peak_gain_db"] == pytest.approx(20 * np.log10(HIGH / (LOW + HIGH)), abs=0.01)


def test_descending_order_gives_the_same_edges():
    ascending = edges.edges(case("two_pole.raw"))
    descending = edges.edges(case("two_pole_descending.raw"))
    for key in ascending:
        assert descending[key] == pytest.approx(ascending[key], rel=1e-12, abs=1e-12)


def test_ac_plot_found_after_an_operating_point():
    assert edges.edges(case("two_pole_with_op.raw")) == pytest.approx(edges.edges(case("two_pole.raw")))


@pytest.mark.parametrize("name, message", [
    ("notch.raw", "edges swapped"),
    ("low_pass_only.raw", "no lower edge"),
    ("high_pass_only.raw", "no upper edge"),
    ("missing_vector.raw", "no plot holds"),
    ("truncated_ascii.raw", "truncated"),
    ("garbled_ascii.raw", "not a number"),
    ("truncated_binary.raw", "binary data short"),
    ("garbled_binary.raw", "bad header line"),
])
def test_band_fails_loudly(name, message):
    result = run("edges.py", "band", case(name))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_supply_shift_of_the_upper_edge():
    upper_a = exact_edges(LOW, HIGH)[1]
    upper_b = exact_edges(LOW * 0.98, HIGH * 1.05)[1]
    result = run("edges.py", "shift", case("drift_ref.raw"), case("drift_hot.raw"))
    assert result.returncode == 0, result.stderr
    expected = 100 * abs(upper_b - upper_a) / upper_a
    assert figures(result.stdout)["upper_shift_pct"] == pytest.approx(expected, abs=0.05)


def test_drift_is_the_worst_edge_in_either_order():
    ref = exact_edges(LOW, HIGH)
    moves = []
    for low, high in ((1.03, 0.99), (0.98, 1.05)):
        moved = exact_edges(LOW * low, HIGH * high)
        moves += [100 * abs(m - r) / r for m, r in zip(moved, ref)]
    forward = run("edges.py", "drift", "--ref", case("drift_ref.raw"),
                  case("drift_cold.raw"), case("drift_hot.raw"))
    backward = run("edges.py", "drift", "--ref", case("drift_ref.raw"),
                   case("drift_hot.raw"), case("drift_cold.raw"))
    assert forward.returncode == 0 and backward.returncode == 0
    assert forward.stdout == backward.stdout
    assert figures(forward.stdout)["edge_drift_pct"] == pytest.approx(max(moves), abs=0.05)


def test_worst_ignores_order():
    values = [0.5, 4.25, -1.0, 3.0]
    assert edges.worst(values) == edges.worst(values[::-1]) == 4.25


def test_drift_fails_on_a_bad_file():
    result = run("edges.py", "drift", "--ref", case("drift_ref.raw"),
                 case("drift_hot.raw"), case("truncated_binary.raw"))
    assert result.returncode != 0 and "binary data short" in result.stderr


def test_relative_paths_use_signoff_dir(tmp_path, cases_dir):
    env = dict(os.environ, SIGNOFF_DIR=cases_dir)
    result = run("edges.py", "band", "two_pole.raw", cwd=tmp_path, env=env)
    assert result.returncode == 0, result.stderr
    env.pop("SIGNOFF_DIR")
    result = run("edges.py", "band", "two_pole.raw", cwd=cases_dir, env=env)
    assert result.returncode == 0, result.stderr
    result = run("edges.py", "band", "two_pole.raw", cwd=tmp_path, env=env)
    assert result.returncode != 0


def test_rising_edges_are_interpolated():
    time = np.arange(0.0, 10.0)
    wave = np.array([0, 0, 2, 2, 0, 0, 0, 4, 4, 0], dtype=float)
    assert np.allclose(edges.rising(time, wave, 1.0), [1.5, 6.25])
