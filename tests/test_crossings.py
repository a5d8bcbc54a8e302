import json

import pytest

import tools_path  # noqa: F401
import crossings

GAIN = {"name": "ota_dc_gain", "figure": "ota_gain.gain_db", "min": 26, "unit": "dB"}
SETTLING = {"name": "settling_time", "figure": "integrator_step.settle_ns", "max": 80, "unit": "ns"}
WINDOW = {"name": "window", "figure": "bench.level", "min": 1.0, "max": 2.0}

# Trimmed from a run log of ngspice, with a meas line
LOG = """Circuit: integrator step
overlap_12_normal   =  2.325597e-09 targ=  5.026560e-07 trig=  5.003304e-07
settle_ns = 42.51
phi1_recovery_ns = 61.3
step_v = 0.2497
Note: Simulation executed from .control section
"""
POST = "settle_ns = 45.07\nphi1_recovery_ns = 60.90\n"


def test_a_known_log_reads_each_value_under_its_name():
    found = crossings.printed(LOG + POST)
    assert found["settle_ns"] == ["42.51", "45.07"]
    assert found["step_v"] == ["0.2497"]
    assert found["overlap_12_normal"] == ["2.325597e-09"]


def test_the_latest_settling_of_deck_and_post_is_judged():
    [(name, value, limit, met)] = crossings.judge([SETTLING], LOG + POST)
    assert (name, value, limit, met) == ("settling_time", "45.07", "≤ 80 ns", True)


def test_a_figure_past_its_limit_misses():
    [(_, value, _, met)] = crossings.judge([SETTLING], "settle_ns = 160.2\n")
    assert value == "160.2" and not met
    [(_, value, _, met)] = crossings.judge([GAIN], "gain_db = 13.0\n")
    assert value == "13" and not met
    assert crossings.judge([GAIN], "gain_db = 26\n")[0][3]
    assert not crossings.judge([GAIN], "gain_db = -33.1\n")[0][3]


@pytest.mark.parametrize("values", [[33.1, 27.4], [27.4, 33.1]])
def test_worst_of_a_lower_limit_is_the_least(values):
    assert crossings.worst(values, GAIN) == 27.4


@pytest.mark.parametrize("values", [[42.5, 85.0], [85.0, 42.5]])
def test_worst_of_an_upper_limit_is_the_greatest(values):
    assert crossings.worst(values, SETTLING) == 85.0


@pytest.mark.parametrize("values", [[1.1, 1.7], [1.7, 1.1]])
def test_worst_of_a_window_is_nearest_its_edge(values):
    assert crossings.worst(values, WINDOW) == 1.1


def test_a_missing_figure_misses():
    [(_, value, _, met)] = crossings.judge([GAIN], LOG)
    assert value == "not printed" and not met


@pytest.mark.parametrize("text", ["gain_db = $&gain_db\n", "gain_db = nan\n", "gain_db =\n",
                                  "gain_db = 33.1\ngain_db = 3.3.1\n"])
def test_a_garbled_figure_misses(text):
    [(_, value, _, met)] = crossings.judge([GAIN], text)
    assert value.startswith("garbled") and not met


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        crossings.worst([], GAIN)


def test_runs_that_left_nothing_are_recorded_as_missed(tmp_path):
    rows = [GAIN, SETTLING]
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    (folder / "ota_gain.json").write_text(json.dumps({"exit": 1, "cpu_seconds": 3.0}))
    log = tmp_path / "slow_cold" / "integrator_step" / "spec" / "integrator_step" / "slow_cold"
    log.mkdir(parents=True)
    (log / "run.log").write_text(LOG)
    (folder / "integrator_step.json").write_text(json.dumps({"exit": 2, "cpu_seconds": 5.0}))
    benches = crossings.BENCHES
    crossings.BENCHES = ("ota_gain", "integrator_step")
    try:
        lines, total, commits = crossings.results(tmp_path, ["slow_cold", "fast_passives_high"], rows)
    finally:
        crossings.BENCHES = benches
    by_key = {(line[0], line[1], line[2]): line for line in lines}
    assert by_key[("slow_cold", "ota_gain", "ota_dc_gain")][3:6] == ("no log", "≥ 26 dB", False)
    assert by_key[("slow_cold", "integrator_step", "settling_time")][3:6] == ("42.51", "≤ 80 ns", True)
    assert by_key[("slow_cold", "integrator_step", "run")][3:6] == ("exit 2", "exit 0", False)
    assert by_key[("fast_passives_high", "ota_gain", "ota_dc_gain")][3] == "not run"
    assert total == 8.0
    assert commits == ["unknown"]


def test_crossings_have_vddd_on_vdd_and_three_lie_off_the_corners_of_ci():
    crossing_corners, rows = crossings.crossings_and_rows()
    ci_corners, _ = crossings.load(crossings.CI_CONFIG)
    assert [corner["name"] for corner in crossing_corners] == [
        "slow_cold", "fast_hot_low_supply", "fast_passives_high", "slow_passives_low"]
    for corner in crossing_corners:
        assert corner["params"]["vddd"] == corner["vdd"]
        assert corner["res"] == corner["cap"]
    assert crossings.repeats(crossing_corners, ci_corners) == {"slow_cold": "ss_cold"}
    for bench in crossings.BENCHES:
        assert crossings.bench_rows(rows, bench)


def test_a_crossing_differing_in_one_setting_is_no_repeat():
    corner = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high",
              "params": {"vddd": 1.62}}
    for key, other in (("vdd", 1.98), ("temp", 85), ("res", "low"), ("params", {"vddd": 1.98})):
        assert crossings.repeats([dict(corner, name="crossing", **{key: other})], [corner]) == {}
    assert crossings.repeats([dict(corner, name="crossing")], [corner]) == {"crossing": "ss_cold"}


def test_a_configuration_that_includes_itself_fails(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(ValueError):
        crossings.load(path)
