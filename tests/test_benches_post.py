import numpy as np
import pytest

import synthetic_capture
from analysis import capture, trim
from post_script import run_post


def beta_for(count_plus, count_minus):
    return trim.beta_from_counts(count_plus, count_minus)


def test_modulator_post_reads_ideal_loop(tmp_path):
    beta = beta_for(24, 23)
    synthetic_capture.write(tmp_path / "capture.txt", beta=beta, count_plus=24, count_minus=23)
    code, figures, error = run_post("post_modulator.py", tmp_path)
    assert code == 0, error
    assert figures["n_plus"] == 24 and figures["n_minus"] == 23
    assert figures["flash_code_errors"] == 0
    assert figures["sndr_db"] > 63
    assert figures["sndr_db"] > figures["sndr_untrimmed_db"]
    assert figures["vdda_power_mw"] == pytest.approx(0.5, rel=1e-3)
    assert figures["trim_exit_cycle"] == 40
    # The synthetic latches sit on the capture's grid of 32 points a cycle
    for name in ("timepoints_per_cycle", "timepoints_per_cycle_trim", "timepoints_per_cycle_normal"):
        assert figures[name] == pytest.approx(32, abs=0.5)


def test_failed_trim_leaves_output_uncorrected(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt", beta=0.02, count_plus=2, count_minus=2)
    names = list(columns)
    data = np.loadtxt(tmp_path / "capture.txt", skiprows=1)
    data[:, names.index("trim_fail")] = synthetic_capture.SUPPLY
    with open(tmp_path / "capture.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    code, figures, error = run_post("post_modulator.py", tmp_path)
    assert code == 0, error
    assert figures["trim_fail"] == 1 and figures["beta_estimate"] == 0
    assert figures["sndr_db"] == pytest.approx(figures["sndr_untrimmed_db"])


def test_modulator_post_power_scales(tmp_path):
    synthetic_capture.write(tmp_path / "capture.txt", power_mw=1.0)
    code, figures, _ = run_post("post_modulator.py", tmp_path)
    assert code == 0 and figures["vdda_power_mw"] == pytest.approx(1.0, rel=1e-3)


def test_dead_outer_comparators_void_sndr(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt")
    names = list(columns)
    data = np.loadtxt(tmp_path / "capture.txt", skiprows=1)
    for k in (0, 1, 2):
        data[:, names.index(f"th{k}")] = data[:, names.index("v1")]
    for k in (4, 5, 6):
        data[:, names.index(f"th{k}")] = data[:, names.index("v1")]
    with open(tmp_path / "capture.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    code, figures, _ = run_post("post_modulator.py", tmp_path)
    assert code != 0
    assert "sndr_db" not in figures
    assert figures["flash_code_errors"] > 0


def test_missing_capture_fails(tmp_path):
    code, figures, _ = run_post("post_modulator.py", tmp_path)
    assert code != 0 and "sndr_db" not in figures
    code, figures, _ = run_post("post_trim.py", tmp_path)
    assert code != 0 and "beta_error_pct" not in figures


def test_missing_latches_fail(tmp_path):
    synthetic_capture.write(tmp_path / "capture.txt")
    (tmp_path / "latches.txt").unlink()
    for script in ("post_modulator.py", "post_trim.py"):
        code, figures, _ = run_post(script, tmp_path)
        assert code != 0 and "strobe_low_changes" not in figures


def test_garbled_capture_fails(tmp_path):
    synthetic_capture.write(tmp_path / "capture.txt")
    text = (tmp_path / "capture.txt").read_text().splitlines()
    text[500] = text[500].split()[0] + " nonsense"
    (tmp_path / "capture.txt").write_text("\n".join(text) + "\n")
    code, figures, _ = run_post("post_modulator.py", tmp_path)
    assert code != 0 and "sndr_db" not in figures


def test_trim_post_fits_beta(tmp_path):
    beta = beta_for(24, 23)
    synthetic_capture.write(tmp_path / "capture.txt", beta=beta, count_plus=24, count_minus=23)
    code, figures, error = run_post("post_trim.py", tmp_path)
    assert code == 0, error
    assert figures["beta_fit"] == pytest.approx(beta, rel=1e-3)
    assert figures["beta_error_pct"] < 0.5
    assert figures["trim_ok"] == 1
    assert figures["held_gain_db"] == pytest.approx(20 * np.log10(40), abs=0.1)
    assert figures["n_difference"] == 1


@pytest.mark.parametrize("counts", [(12, 11), (48, 47)])
def test_trim_post_flags_wrong_counts(tmp_path, counts):
    beta = beta_for(24, 23)
    synthetic_capture.write(tmp_path / "capture.txt", beta=beta, count_plus=counts[0],
                            count_minus=counts[1])
    code, figures, _ = run_post("post_trim.py", tmp_path)
    assert code == 0
    assert figures["beta_error_pct"] > 40
    assert figures["trim_ok"] == 0


def test_trim_still_running_at_the_end_reads_a_full_error(tmp_path):
    synthetic_capture.write(tmp_path / "capture.txt", count_plus=60, count_minus=60,
                            trim_cycles=260, cycles=200)
    code, figures, error = run_post("post_trim.py", tmp_path)
    assert code == 0, error
    assert figures["beta_error_pct"] == 100 and figures["trim_ok"] == 0
    assert "still running" in error
    assert "gain_cm_ok" not in figures and "n_minus" not in figures


def test_capture_grid_is_checked(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt")
    columns["p1"][200:240] = 0.0
    with pytest.raises(ValueError):
        capture.Cycles(columns)


def rewrite(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    synthetic_capture.write_latches(path, columns)


def test_resolved_decisions_read_zero(tmp_path):
    synthetic_capture.write(tmp_path / "capture.txt")
    for script in ("post_modulator.py", "post_trim.py"):
        code, figures, error = run_post(script, tmp_path)
        assert code == 0, error
        assert figures["strobe_low_changes"] == 0
        assert figures["trim_decision_errors"] == 0


def test_unresolved_decisions_are_counted(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt")
    points = capture.POINTS_PER_CYCLE
    cycles = capture.Cycles(columns)
    # V1 toggles inside the strobe's low half of cycle 60 and back in cycle 61
    start = cycles.first + 60 * points + 20
    columns["v1"][start:cycles.first + 61 * points + 20] = (
        synthetic_capture.SUPPLY - columns["v1"][start:cycles.first + 61 * points + 20])
    # The third trim compare reads the wrong way
    third = cycles.first + 2 * points
    columns["trimcmp"][third:third + points] = synthetic_capture.SUPPLY - columns["trimcmp"][third:third + points]
    rewrite(tmp_path / "capture.txt", columns)
    code, figures, error = run_post("post_trim.py", tmp_path)
    assert figures["strobe_low_changes"] == 2
    assert figures["trim_decision_errors"] == 1


def test_trim_latch_turning_over_with_its_strobe_low_is_counted(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt")
    points = capture.POINTS_PER_CYCLE
    cycles = capture.Cycles(columns)
    # The raw trim latch flips just before phase 1 of cycle 7 and stays flipped
    flip = cycles.first + 7 * points - 2
    columns["trimq"][flip:] = synthetic_capture.SUPPLY - columns["trimq"][flip:]
    rewrite(tmp_path / "capture.txt", columns)
    for script in ("post_modulator.py", "post_trim.py"):
        code, figures, error = run_post(script, tmp_path)
        assert figures["strobe_low_changes"] == 1, (script, error)


def test_capture_without_trim_compares_fails(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt")
    columns["strt"][:] = 0.0
    rewrite(tmp_path / "capture.txt", columns)
    for script in ("post_modulator.py", "post_trim.py"):
        code, figures, _ = run_post(script, tmp_path)
        assert code != 0 and "trim_decision_errors" not in figures


def test_trim_count_one_cycle_late_is_counted(tmp_path):
    columns = synthetic_capture.write(tmp_path / "capture.txt")
    points = capture.POINTS_PER_CYCLE
    cycles = capture.Cycles(columns)
    # The plus discharge crosses its tap at cycle 15, where its compare now still reads 1
    late = cycles.first + 15 * points
    assert columns["trimcmp"][late + points // 2] == 0
    columns["trimcmp"][late:late + points] = synthetic_capture.SUPPLY
    rewrite(tmp_path / "capture.txt", columns)
    for script in ("post_modulator.py", "post_trim.py"):
        code, figures, error = run_post(script, tmp_path)
        assert figures["trim_decision_errors"] == 1, (script, error)
        # A mismatch sample allows the comparator's offset
        code, figures, error = run_post(script, tmp_path, seed="3")
        assert figures["trim_decision_errors"] == 0, (script, error)


def test_trim_check_needs_a_readable_seed(tmp_path):
    synthetic_capture.write(tmp_path / "capture.txt")
    for script in ("post_modulator.py", "post_trim.py"):
        for seed in (None, "three"):
            code, figures, _ = run_post(script, tmp_path, seed=seed)
            assert code != 0 and "trim_decision_errors" not in figures
