import numpy as np
import pytest

from post_script import run_post

SUPPLY = 1.8
POINTS = 32
CYCLES = 96
PERIOD = 195.3125e-9
LADDER = 0.4975
TAPS = 0.75 * LADDER
SETS = {"m": "mid", "h": "high", "l": "low"}


def record(path, flash_offsets=None, trim_offsets=None):
    """A record of the comparators bench with known trip points.

    flash_offsets maps (set, comparator) to a trip point error in volts, on top of 0.2 mV for
    every comparator. trim_offsets maps (copy, SGN) to the trip point's magnitude against the
    taps, on top of 0.1 mV for SGN 0 and -0.2 mV for SGN 1.
    """
    flash_offsets = flash_offsets or {}
    trim_offsets = trim_offsets or {}
    total = POINTS * CYCLES
    index = np.arange(total)
    columns = {"time": index * PERIOD / POINTS}
    columns["p1"] = np.where((index % POINTS >= 1) & (index % POINTS < 16), SUPPLY, 0.0)
    cycle = np.clip((index - 1) // POINTS, 0, None)

    # Flash ramps: 13 strobes 1 mV apart around each threshold from cycle 3
    segment = np.clip((cycle - 3) // 13, 0, 6)
    strobe = np.clip(cycle - 3 - 13 * segment, 0, 12)
    strobe[cycle < 3] = 0
    x = (segment - 3) * LADDER / 4 + (strobe - 6) * 1e-3
    for label, name in SETS.items():
        columns[f"x_{name}"] = x
        for k in range(7):
            trip = (k - 3) * LADDER / 4 + 0.2e-3 + flash_offsets.get((label, k), 0.0)
            columns[f"th{label}{k}"] = np.where(x > trip, SUPPLY, 0.0)

    # Trim ramps: 41 strobes 0.3 mV apart falling through the taps, SGN 0 from cycle 3 and
    # SGN 1 from cycle 44
    sgn = (cycle >= 44).astype(int)
    strobe = np.clip(cycle - 3 - 41 * sgn, 0, 40)
    magnitude = TAPS + (20 - strobe) * 0.3e-3
    for copy in ("mid", "high", "low"):
        columns[f"trim_{copy}"] = np.where(sgn == 0, magnitude, -magnitude)
        trip = np.where(sgn == 0, TAPS + 0.1e-3 + trim_offsets.get((copy, 0), 0.0),
                        TAPS - 0.2e-3 + trim_offsets.get((copy, 1), 0.0))
        columns[f"q_{copy}"] = np.where(magnitude > trip, SUPPLY, 0.0)
    columns["ladder"] = np.full(total, LADDER)
    columns["taps"] = np.full(total, TAPS)

    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return columns


def run(folder):
    return run_post("post_comparators.py", folder, seed=None, supply=SUPPLY)


def test_known_trip_points(tmp_path):
    record(tmp_path / "thresholds.txt", {("h", 4): 2.3e-3, ("l", 1): -3.4e-3},
           {("high", 0): 1.2e-3, ("low", 1): -0.6e-3})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["flash_threshold_mv_m0"] == pytest.approx(-3 * LADDER / 4 * 1e3 + 0.5, abs=1e-3)
    assert figures["flash_threshold_error_cm_mid_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["flash_threshold_error_cm_high_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["flash_threshold_error_cm_low_mv"] == pytest.approx(3.5, abs=1e-3)
    assert figures["flash_threshold_error_mv"] == pytest.approx(3.5, abs=1e-3)

    tap_mv = TAPS * 1e3
    assert figures["trim_tap_difference_mv"] == pytest.approx(tap_mv, abs=1e-3)
    assert figures["trim_threshold_plus_mv"] == pytest.approx(tap_mv + 0.15, abs=1e-3)
    assert figures["trim_threshold_minus_mv"] == pytest.approx(-(tap_mv - 0.15), abs=1e-3)
    assert figures["trim_threshold_plus_error_mv"] == pytest.approx(0.15, abs=1e-3)
    assert figures["trim_threshold_minus_error_mv"] == pytest.approx(0.15, abs=1e-3)
    assert figures["trim_offset_mv"] == pytest.approx(0.15, abs=1e-3)
    assert figures["trim_magnitude_error_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["trim_cm_shift_mv"] == pytest.approx(1.2, abs=1e-3)


def test_worst_in_either_order(tmp_path):
    record(tmp_path / "thresholds.txt", {("h", 4): -3.4e-3, ("l", 1): 2.3e-3},
           {("high", 0): -0.6e-3, ("low", 1): 1.2e-3})
    code, figures, error = run(tmp_path)
    assert code == 0, error
    assert figures["flash_threshold_error_cm_high_mv"] == pytest.approx(3.5, abs=1e-3)
    assert figures["flash_threshold_error_cm_low_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["flash_threshold_error_mv"] == pytest.approx(3.5, abs=1e-3)
    assert figures["trim_cm_shift_mv"] == pytest.approx(1.2, abs=1e-3)


def rewrite(path, change):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    columns = {name: data[:, column] for column, name in enumerate(names)}
    change(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


@pytest.mark.parametrize("change", [
    lambda columns: columns.pop("q_high"),
    lambda columns: columns["x_low"].__setitem__(300, np.nan),
    lambda columns: columns.__setitem__("thm2", SUPPLY - columns["thm2"]),
    lambda columns: columns["q_mid"].__setitem__(slice(POINTS * 20, POINTS * 21), 0.5 * SUPPLY),
])
def test_missing_garbled_or_unresolved_fails(tmp_path, change):
    path = tmp_path / "thresholds.txt"
    record(path)
    rewrite(path, change)
    code, figures, _ = run(tmp_path)
    assert code != 0
    assert "trim_cm_shift_mv" not in figures


def test_trip_outside_the_ramp_fails(tmp_path):
    record(tmp_path / "thresholds.txt", {("m", 6): 8e-3})
    code, figures, error = run(tmp_path)
    assert code != 0 and "flash_threshold_error_mv" not in figures
    assert "comparator 6 of flash m" in error


def test_missing_record_fails(tmp_path):
    code, figures, _ = run(tmp_path)
    assert code != 0 and not figures
