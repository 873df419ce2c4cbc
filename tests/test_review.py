import statistics

import pytest

from conftest import run

LIMITS = """
kind = "models"
kit = "sky130"

[[spec]]
name = "lower_edge"
figure = "ac.lower_edge_mhz"
min = 1.5
max = 2.5

[[spec]]
name = "upper_edge"
figure = "ac.upper_edge_mhz"
min = 30.0
max = 50.0
"""

CONFIG = """
include = "limits.toml"

[[spec]]
name = "rail_peak"
figure = "startup.rail_peak_v"
max = 1.95
"""

LOWER = [1.4, 1.9, 2.0, 2.6]
UPPER = [31.0, 29.0, 40.0, 45.0]


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    return tmp_path


def write_samples(root, lower, upper, corner="tt", rail=None):
    for index, (low, high) in enumerate(zip(lower, upper), start=1):
        folder = root / "out" / "spec" / "ac" / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"lower_edge_mhz = {low}\nupper_edge_mhz = {high}\nripple_db = 1\n")
        text = "No. of Data Rows : 401\n"
        if rail is not None and rail[index - 1] is not None:
            text += f"rail_v              =  {rail[index - 1]:e} from=  9.0e-06 to=  1.0e-05\n"
        (folder / "run.log").write_text(text)


def spread(project, samples=4, *extra):
    return run("review.py", "spread", "out", "--bench", "ac", "--corner", "tt", "--samples", str(samples),
               "--config", "config.toml", "--row", "lower_edge", "--row", "upper_edge", *extra,
               cwd=project)


def test_spread_known_answer(project):
    write_samples(project, LOWER, UPPER)
    result = spread(project, 4, "--show", "rail_v")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    sigma = 100 * statistics.stdev(LOWER) / statistics.fmean(LOWER)
    assert lines[0] == "ac tt, 4 samples"
    assert f"sigma {sigma:.2f}% of the mean" in lines[1]
    assert lines[1].endswith("2 of 4 inside 1.5 to 2.5")
    assert lines[2] == "    outside: sample 1 (1.4), 4 (2.6)"
    assert lines[3].endswith("3 of 4 inside 30 to 50")
    assert lines[4] == "    outside: sample 2 (29)"
    assert lines[5] == "  inside every window above: 1 of 4"
    assert lines[6] == "  rail_v: not printed by the ac bench"


def test_spread_lists_every_rail(project):
    write_samples(project, LOWER, UPPER, rail=[1.28, 0.68, 1.3, 1.29])
    result = spread(project, 4, "--show", "rail_v")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "  rail_v by sample: 1: 1.28, 2: 0.68, 3: 1.3, 4: 1.29"


def test_spread_fails_on_a_rail_missing_in_one_sample(project):
    write_samples(project, LOWER, UPPER, rail=[1.28, None, 1.3, 1.29])
    result = spread(project, 4, "--show", "rail_v")
    assert result.returncode != 0
    assert "rail_v missing in sample 2" in result.stderr


def test_spread_fails_on_a_missing_sample(project):
    write_samples(project, LOWER, UPPER)
    result = spread(project, 5)
    assert result.returncode != 0
    assert "tt_sample_5: no such run" in result.stderr


def test_spread_fails_on_a_missing_figure(project):
    write_samples(project, LOWER, UPPER)
    (project / "out" / "spec" / "ac" / "tt_sample_3" / "post.log").write_text("edges.py: error: no upper edge\n")
    result = spread(project)
    assert result.returncode != 0
    assert "lower_edge_mhz missing in sample 3" in result.stderr


@pytest.mark.parametrize("text", ["lower_edge_mhz = \n", "lower_edge_mhz = nan\n",
                                  "lower_edge_mhz = 1.9\nlower_edge_mhz = 2.1\n"])
def test_spread_fails_on_garbled_figures(project, text):
    write_samples(project, LOWER, UPPER)
    (project / "out" / "spec" / "ac" / "tt_sample_2" / "post.log").write_text(text + "upper_edge_mhz = 40\n")
    result = spread(project)
    assert result.returncode != 0
    assert "tt_sample_2" in result.stderr


def test_spread_fails_on_an_unknown_row(project):
    write_samples(project, LOWER, UPPER)
    result = spread(project, 4, "--row", "ripple")
    assert result.returncode != 0
    assert "no row ripple" in result.stderr


def test_rows_come_through_the_include(project):
    folder = project / "out" / "spec" / "startup" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("rail_peak_v = 1.5 at= 2e-06\n")
    result = run("review.py", "spread", "out", "--bench", "startup", "--corner", "tt", "--samples", "1",
                 "--config", "config.toml", "--row", "rail_peak", cwd=project)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].endswith("1 of 1 inside at most 1.95")


def sweep(corner, edges):
    rows = []
    for code, (low, high) in enumerate(edges):
        rows.append(f"lower_edge,{corner} trim_code={code}.0 vdd=5.0,{low},MHz,schematic")
        rows.append(f"upper_edge,{corner} trim_code={code}.0 vdd=5.0,{high},MHz,schematic")
    return rows


def trim(project, rows):
    (project / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return run("review.py", "trim", "values.csv", "--config", "config.toml",
               "--row", "lower_edge", "--row", "upper_edge", cwd=project)


SLOW = [(1.20, 24.4), (1.27, 25.8), (1.35, 27.2), (1.43, 28.6),
        (1.51, 29.5), (1.60, 31.6), (1.70, 33.2), (1.80, 34.9)]


@pytest.mark.parametrize("reverse", [False, True])
def test_trim_known_answer_in_either_order(project, reverse):
    rows = sweep("slow_cold", SLOW)
    result = trim(project, rows[::-1] if reverse else rows)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "slow_cold vdd=5.0"
    assert lines[5] == "  code 100: lower_edge_mhz 1.51, upper_edge_mhz 29.5, outside"
    # least margins: 101 5.3%, 110 10.7%, 111 16.3%, all on the upper edge's floor
    assert lines[-1] == "  misses untrimmed, and code 111 brings it back, least margin 16.3%"


@pytest.mark.parametrize("better", [5, 6])
def test_trim_prefers_the_larger_margin_whichever_code_has_it(project, better):
    edges = [(1.0, 20.0)] * 8
    edges[5] = (2.0, 40.0) if better == 5 else (1.6, 31.0)
    edges[6] = (2.0, 40.0) if better == 6 else (1.6, 31.0)
    result = trim(project, sweep("passive_cold", edges))
    assert result.returncode == 0, result.stderr
    assert f"code {better:03b} brings it back" in result.stdout.splitlines()[-1]


def test_trim_reports_inside_untrimmed(project):
    edges = list(SLOW)
    edges[4] = (1.9, 37.5)
    result = trim(project, sweep("tt", edges))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "  inside untrimmed (code 100)"


def test_trim_reports_no_code(project):
    result = trim(project, sweep("passive_hot", [(1.0, 20.0)] * 8))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "  misses untrimmed, and no code brings it back"


def test_trim_fails_on_a_missing_code(project):
    result = trim(project, sweep("slow_cold", SLOW)[:-2])
    assert result.returncode != 0
    assert "no figures for trim code 7" in result.stderr


@pytest.mark.parametrize("bad", ["lower_edge,slow_cold trim_code=2.0 vdd=5.0,,MHz,schematic",
                                 "lower_edge,slow_cold trim_code=2.5 vdd=5.0,1.3,MHz,schematic",
                                 "lower_edge,slow_cold trim_code vdd=5.0,1.3,MHz,schematic"])
def test_trim_fails_on_garbled_values(project, bad):
    rows = sweep("slow_cold", SLOW)
    rows[4] = bad
    result = trim(project, rows)
    assert result.returncode != 0
    assert "review.py: error" in result.stderr


def test_trim_fails_without_a_sweep(project):
    result = trim(project, ["lower_edge,slow_cold,1.5,MHz,schematic"])
    assert result.returncode != 0
    assert "no trim_code runs" in result.stderr


def test_trim_fails_on_a_missing_file(project):
    result = run("review.py", "trim", "absent.csv", "--config", "config.toml", "--row", "lower_edge", cwd=project)
    assert result.returncode != 0
    assert "absent.csv" in result.stderr
