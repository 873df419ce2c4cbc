import filecmp
import os

import numpy as np
import pytest

import make_cases
import rawfile
from conftest import CASES, case


def test_ascii_complex_by_name_any_case():
    plot = rawfile.read(case("two_pole.raw"))[0]
    assert plot.complex and plot.name == "AC Analysis"
    assert len(plot["frequency"]) == 201
    assert np.array_equal(plot["V(OUTP)"], plot["v(outp)"])
    assert "Frequency" in plot


def test_binary_matches_ascii():
    ascii_plot = rawfile.read(case("two_pole.raw"))[0]
    binary_plot = rawfile.read(case("two_pole_descending.raw"))[0]
    for name in ("frequency", "v(inp)", "v(inn)", "v(outp)", "v(outn)"):
        assert np.allclose(binary_plot[name][::-1], ascii_plot[name], rtol=1e-14, atol=0)


def test_several_plots_real_and_complex():
    plots = rawfile.read(case("two_pole_with_op.raw"))
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis"]
    assert not plots[0].complex and plots[0]["v(outp)"][0] == 1.7
    assert plots[1].complex
    assert rawfile.find(case("two_pole_with_op.raw"), ["frequency"]).name == "AC Analysis"


def test_real_ascii_and_binary_transients():
    for name in ("tone.raw", "tone_ascii.raw"):
        plot = rawfile.read(case(name))[0]
        assert not plot.complex
        assert np.all(np.diff(plot["time"]) > 0)


def test_unknown_vector_names_the_plot():
    plot = rawfile.read(case("two_pole.raw"))[0]
    with pytest.raises(KeyError, match="v\\(out\\)"):
        plot["v(out)"]


@pytest.mark.parametrize("name, message", [
    ("truncated_ascii.raw", "truncated"),
    ("garbled_ascii.raw", "not a number"),
    ("count_mismatch_ascii.raw", "202 points announced"),
    ("truncated_binary.raw", "binary data short"),
    ("garbled_binary.raw", "bad header line"),
    ("extra_data_binary.raw", "unexpected data after plot 1"),
    ("no_such_file.raw", "No such file"),
])
def test_bad_files_raise_clear_errors(name, message):
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(case(name))


def test_missing_vectors():
    with pytest.raises(rawfile.RawFileError, match="no plot holds"):
        rawfile.find(case("missing_vector.raw"), ["frequency", "v(inn)"])


def tree(folder):
    return sorted(os.path.relpath(os.path.join(base, name), folder)
                  for base, _, names in os.walk(folder) for name in names)


def generated(folder):
    return [name for name in tree(folder) if name.endswith((".raw", ".txt"))]


def test_cases_match_their_generator(tmp_path):
    make_cases.main(str(tmp_path))
    written = tree(tmp_path)
    assert written == generated(CASES)
    match, mismatch, errors = filecmp.cmpfiles(tmp_path, CASES, written, shallow=False)
    assert not mismatch and not errors


def test_every_case_names_its_generator():
    for name in generated(CASES):
        with open(case(name), "rb") as handle:
            # ngspice's print puts its own line first
            head = handle.readline() if name.endswith(".raw") else handle.read(200)
        assert b"written by tests/cases/make_cases.py" in head
