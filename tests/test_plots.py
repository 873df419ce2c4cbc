import struct

import pytest

from conftest import case, run

PLOTTED = ("ac_response", "gm_curves")


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_tiny_runs_are_plotted(tmp_path):
    selection = [argument for name in PLOTTED for argument in ("--plot", name)]
    result = run("plots.py", "--runs", case("plots"), "--out", str(tmp_path), *selection)
    assert result.returncode == 0, result.stderr
    for name in PLOTTED:
        path = tmp_path / f"{name}.png"
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 100_000


@pytest.mark.parametrize("runs, selection, message", [
    ("plots", ("--plot", "startup"), "startup: no spec/startup/tt/startup.raw"),
    ("plots", (), "thd_spectrum: no spec/thd/tt/tran.raw"),
    ("plots", ("--plot", "trim_search"), "trim_search: no spec/trim/tt/search.raw"),
    ("plots_broken", ("--plot", "gm_curves"), "no column gm_unregulated_us"),
    ("nowhere", ("--plot", "gm_curves"), "does not exist"),
])
def test_missing_input_fails(tmp_path, runs, selection, message):
    result = run("plots.py", "--runs", case(runs), "--out", str(tmp_path), *selection)
    assert result.returncode != 0
    assert message in result.stderr
    assert list(tmp_path.iterdir()) == []
