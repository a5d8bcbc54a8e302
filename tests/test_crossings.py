import json

import pytest

import tools_path  # noqa: F401
import crossings

GAIN = {"name": "ota_dc_gain", "figure": "ota_gain.gain_db", "min": 26, "unit": "dB"}
SETTLING = {"name": "settling_time", "figure": "integrator_step.settle_ns", "max": 80, "unit": "ns"}

# Trimmed from the output of signoff sim
LOG = """row settling_time, met on the schematic: 42.48 ns (at most 80) at slow_cold
row trim_common_mode, missed on the schematic: 2.1821 mV (at most 2) at fast_passives_high
row ota_dc_gain, met on the schematic: 33.65 dB (at least 26) at fast_passives_high
Not a sign-off. Schematic of control_buffer, bias, clockgen
"""


def test_a_known_verdict_is_read_with_its_value_and_limit():
    [line] = crossings.verdicts(LOG, ["settling_time"], "slow_cold")
    assert line == ("settling_time", "42.48 ns", "at most 80", True)


def test_a_missed_row_stays_missed():
    [line] = crossings.verdicts(LOG, ["trim_common_mode"], "fast_passives_high")
    assert line == ("trim_common_mode", "2.1821 mV", "at most 2", False)


def test_rows_keep_their_order_whichever_comes_first():
    names = ["ota_dc_gain", "trim_common_mode"]
    assert [line[0] for line in crossings.verdicts(LOG, names, "fast_passives_high")] == names
    names.reverse()
    assert [line[0] for line in crossings.verdicts(LOG, names, "fast_passives_high")] == names


def test_a_verdict_at_another_corner_counts_as_missed():
    [line] = crossings.verdicts(LOG, ["settling_time"], "fast_passives_high")
    assert line == ("settling_time", "not reported", "", False)


@pytest.mark.parametrize("text", ["", "row settling_time met 42.48 ns at slow_cold\n",
                                  "row settling_time, met on the schematic: 42.48 ns at slow_cold\n"])
def test_a_missing_or_garbled_verdict_counts_as_missed(text):
    [line] = crossings.verdicts(text, ["settling_time"], "slow_cold")
    assert line[1] == "not reported" and not line[3]


def test_runs_that_left_nothing_are_recorded_as_missed(tmp_path):
    rows = [GAIN, SETTLING]
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    (folder / "ota_gain.json").write_text(json.dumps({"exit": 1, "cpu_seconds": 3.0}))
    (folder / "integrator_step.log").write_text(LOG)
    (folder / "integrator_step.json").write_text(json.dumps({"exit": 2, "cpu_seconds": 5.0}))
    benches = crossings.BENCHES
    crossings.BENCHES = ("ota_gain", "integrator_step")
    try:
        lines, total, commits = crossings.results(tmp_path, ["slow_cold", "fast_passives_high"], rows)
    finally:
        crossings.BENCHES = benches
    by_key = {(line[0], line[1], line[2]): line for line in lines}
    assert by_key[("slow_cold", "ota_gain", "ota_dc_gain")][3:6] == ("no log", "", False)
    assert by_key[("slow_cold", "integrator_step", "settling_time")][3:6] == ("42.48 ns", "at most 80", True)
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
