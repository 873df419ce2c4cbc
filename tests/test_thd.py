import numpy as np
import pytest

import make_cases
import thd
from conftest import case, figures, run

EXPECTED_THD = 20 * np.log10(make_cases.HD3)
EXPECTED_GAIN = 20 * np.log10(make_cases.TONE_GAIN)


@pytest.mark.parametrize("name", ["tone.raw", "tone_ascii.raw"])
def test_known_tone_on_uneven_steps(name):
    result = run("thd.py", case(name), "--freq", "10e6", "--cycles", "4")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["thd_dbc", "gain_db"]
    assert values["thd_dbc"] == pytest.approx(EXPECTED_THD, abs=0.2)
    assert values["gain_db"] == pytest.approx(EXPECTED_GAIN, abs=0.2)


def test_pure_tone_on_a_uniform_grid():
    time = np.linspace(0, 1e-6, 4001)
    vin = 0.3 * np.sin(2 * np.pi * 10e6 * time)
    result = thd.analyse(time, 0.8 * vin, vin, 10e6, 4)
    assert result["thd_dbc"] < -100
    assert result["gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-6)


@pytest.mark.parametrize("args, message", [
    ((case("tone_short.raw"), "--freq", "10e6", "--cycles", "4"), "shorter than 4 cycles"),
    ((case("tone.raw"), "--freq", "10e6", "--cycles", "100"), "shorter than 100 cycles"),
    ((case("two_pole.raw"), "--freq", "10e6"), "no plot holds"),
    ((case("garbled_binary.raw"), "--freq", "10e6"), "bad header line"),
    ((case("truncated_ascii.raw"), "--freq", "10e6"), "truncated"),
])
def test_thd_fails_loudly(args, message):
    result = run("thd.py", *args)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def two_tones(lower_product, upper_product, span=5e-6):
    time = np.linspace(0, span, 20001)
    signal = sum(amplitude * np.sin(2 * np.pi * frequency * time)
                 for frequency, amplitude in ((10e6, 0.1), (10.2e6, 0.1),
                                              (9.8e6, lower_product), (10.4e6, upper_product)))
    return time, signal


@pytest.mark.parametrize("lower, upper", [(1e-4, 1e-5), (1e-5, 1e-4)])
def test_intermodulation_takes_the_larger_product(lower, upper):
    time, signal = two_tones(lower, upper)
    assert thd.intermodulation(time, signal, 10e6, 10.2e6)["im3_dbc"] == pytest.approx(-60, abs=0.01)
    assert thd.intermodulation(time, signal, 10.2e6, 10e6)["im3_dbc"] == pytest.approx(-60, abs=0.01)


@pytest.mark.parametrize("span, tone_b, message", [
    (4e-6, 10.2e6, "shorter than 1 periods"),
    (5e-6, 10e6, "distinct"),
])
def test_intermodulation_fails_loudly(span, tone_b, message):
    time, signal = two_tones(1e-4, 1e-4, span)
    with pytest.raises(thd.ThdError, match=message):
        thd.intermodulation(time, signal, 10e6, tone_b)
