from pathlib import Path

import numpy as np
import pytest

from analysis import decisions

SUPPLY = 1.8


def clocked(changes_while_low):
    """A strobe high on points 8 to 23 of each 32, and an output that toggles 2 points after
    each strobe edge, plus one toggle inside the low part for each listed cycle."""
    points = 32 * 10
    index = np.arange(points)
    strobe = np.where((index % 32 >= 8) & (index % 32 < 24), SUPPLY, 0.0)
    level = (index // 32) % 2
    shifted = np.where(index % 32 >= 10, level, (index // 32 - 1) % 2)
    out = SUPPLY * shifted.astype(float)
    for cycle in changes_while_low:
        start = 32 * cycle + 26
        out[start:32 * cycle + 32] = SUPPLY - out[start:32 * cycle + 32]
    return {"strb": strobe, "q": out}


def test_no_change_while_strobe_low():
    assert decisions.strobe_low_changes(clocked([]), "strb", ["q"], SUPPLY) == 0


def test_each_change_while_low_is_counted():
    # Each inserted toggle flips the output at point 26 and back at point 32 (the next
    # cycle's start), both inside the low part: two changes per cycle
    columns = clocked([2, 5])
    assert decisions.strobe_low_changes(columns, "strb", ["q"], SUPPLY) == 4


def test_outputs_add_up():
    columns = clocked([3])
    columns["q2"] = clocked([4, 6])["q"]
    assert decisions.strobe_low_changes(columns, "strb", ["q", "q2"], SUPPLY) == 2 + 4


def test_missing_or_garbled_input_fails():
    columns = clocked([])
    with pytest.raises(ValueError):
        decisions.strobe_low_changes(columns, "strb", ["missing"], SUPPLY)
    columns["q"][5] = np.nan
    with pytest.raises(ValueError):
        decisions.strobe_low_changes(columns, "strb", ["q"], SUPPLY)
    with pytest.raises(ValueError):
        decisions.strobe_low_changes(clocked([]), "strb", [], SUPPLY)
    with pytest.raises(ValueError):
        decisions.strobe_low_changes(clocked([]), "strb", ["q"], 0.0)


def test_counts_agree_within_one_in_both_orders():
    assert decisions.decisions_agree({"n_plus": 24, "n_minus": 25}, {"n_plus": 25, "n_minus": 25})
    assert decisions.decisions_agree({"n_plus": 25, "n_minus": 25}, {"n_plus": 24, "n_minus": 25})
    assert not decisions.decisions_agree({"n_plus": 24, "n_minus": 25}, {"n_plus": 26, "n_minus": 25})
    assert not decisions.decisions_agree({"n_plus": 26, "n_minus": 25}, {"n_plus": 24, "n_minus": 25})
    with pytest.raises(ValueError):
        decisions.decisions_agree({"n_plus": 24}, {"n_minus": 24})


def test_trim_decisions_against_the_taps():
    taps = np.full(6, 0.375)
    held = np.array([0.40, 0.35, 0.38, -0.40, -0.35, -0.377])
    sign = np.array([0, 0, 0, 1, 1, 1])
    right = np.array([1, 0, 1, 1, 0, 1])
    assert decisions.trim_decision_errors(held, taps, sign, right, margin=0.005) == 0
    # Each wrong answer beyond the margin counts once; a swapped sign flips every one of them
    wrong = right.copy()
    wrong[[0, 4]] = 1 - wrong[[0, 4]]
    assert decisions.trim_decision_errors(held, taps, sign, wrong, margin=0.005) == 2
    assert decisions.trim_decision_errors(held, taps, 1 - sign, right, margin=0.005) == 4


def test_trim_decisions_inside_the_margin_are_not_counted():
    held = np.array([0.378, 0.372])
    taps = np.full(2, 0.375)
    assert decisions.trim_decision_errors(held, taps, np.zeros(2), np.array([0, 1]),
                                          margin=0.005) == 0
    # With a margin below 3 mV both become errors, so a factor of 2 in the margin shows
    assert decisions.trim_decision_errors(held, taps, np.zeros(2), np.array([0, 1]), margin=0.0025) == 2


def test_trim_decisions_refuse_garbled_records():
    good = [np.array([0.4]), np.array([0.375]), np.array([0]), np.array([1])]
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(good[0], good[1], good[2], np.array([0.5]),
                                       margin=0.005)
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(np.array([np.nan]), *good[1:], margin=0.005)
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(np.array([]), np.array([]), np.array([]), np.array([]),
                                       margin=0.005)
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(good[0], np.array([0.375, 0.375]), good[2], good[3],
                                       margin=0.005)


def test_comparator_changes_add_flash_and_trim_latches():
    columns = clocked([])
    columns["strt"] = columns["strb"].copy()
    columns["trimq"] = np.zeros_like(columns["strb"])
    low = np.nonzero(columns["strt"] < 0.5 * SUPPLY)[0]
    columns["trimq"][low[low > 32][3]:] = SUPPLY
    assert decisions.comparator_changes(columns, ["q"], SUPPLY) == 1
    with pytest.raises(ValueError):
        decisions.comparator_changes({key: value for key, value in columns.items() if key != "trimq"},
                                     ["q"], SUPPLY)


def test_changes_before_the_first_strobe_are_not_judged():
    columns = clocked([])
    columns["strb"][:64] = 0.0
    columns["q"][:40] = SUPPLY * (np.arange(40) % 2)
    assert decisions.strobe_low_changes(columns, "strb", ["q"], SUPPLY) == 0
    columns["q"][100] = SUPPLY - columns["q"][100]
    assert decisions.strobe_low_changes(columns, "strb", ["q"], SUPPLY) == 2


# TRIM COUNTS AGAINST THE HELD INT1
TAPS = 0.373
BETA = 0.011
COUNT = 22
DATA = Path(__file__).parent / "cases"


def trim(betas=(BETA, BETA), late=(0, 0), early=(0, 0)):
    """Compares of a trim at both signs, whose held INT1 meets the trip half way between compares
    COUNT - 1 and COUNT of each discharge. Each sign holds a hold, a clear and the first forced
    transfer, then its discharge up to the compare that stops it, moved by whole cycles."""
    trip = TAPS + decisions.TRIP_OFFSET
    held, sign, decision = [], [], []
    for level, polarity in ((0, 1.0), (1, -1.0)):
        stop = COUNT + late[level] - early[level]
        discharge = trip * (1 - betas[level]) ** (np.arange(stop + 1) - (COUNT - 0.5))
        levels = np.concatenate([[0.25, 0.0, 0.5 * trip], discharge])
        held.extend(polarity * levels)
        sign.extend([level] * levels.size)
        decision.extend([0, 0, 0] + [1] * stop + [0])
    held = np.array(held)
    return held, np.full(held.size, TAPS), np.array(sign), np.array(decision)


def test_trim_known_answer():
    compares = trim()
    held, taps, sign, decision = compares
    assert decisions.trim_check(compares, "") == 0
    # Each discharge counts COUNT compares before its stop, and INT1 moves trip * beta a cycle there
    for level in (0, 1):
        assert np.count_nonzero(decision[sign == level]) == COUNT
    steps, signs = decisions.end_steps(*compares, offset=decisions.TRIP_OFFSET)
    assert sorted(signs) == [0, 1]
    assert steps == pytest.approx(np.full(2, TAPS * BETA), rel=0.01)


@pytest.mark.parametrize("late, early, errors", [
    ((1, 0), (0, 0), 1), ((0, 1), (0, 0), 1), ((1, 1), (0, 0), 2),
    ((0, 0), (1, 0), 1), ((0, 0), (0, 1), 1), ((1, 0), (0, 1), 2), ((3, 0), (0, 0), 3)])
def test_trim_count_one_cycle_off_is_counted(late, early, errors):
    assert decisions.trim_check(trim(late=late, early=early), "") == errors


def test_old_margin_missed_a_count_one_cycle_late():
    late = trim(late=(1, 1))
    assert decisions.trim_decision_errors(*late, margin=0.005) == 0
    assert decisions.trim_check(late, "") == 2


def test_mismatch_run_counts_only_beyond_the_comparator_offset():
    assert decisions.trim_check(trim(late=(1, 1)), "7") == 0
    # Stopped 40 mV early: the compare that reads 0 lies far beyond the taps
    assert decisions.trim_check(trim(early=(10, 0)), "7") == 1
    assert decisions.trim_check(trim(early=(10, 0)), "") == 1


def test_margin_must_stay_under_half_a_step_at_either_sign():
    # At beta = 0.004 INT1 moves 1.5 mV a cycle near the taps, so one cycle could hide in the margin
    slow = 0.004
    assert 2 * decisions.NOMINAL_MARGIN > TAPS * slow
    for betas in ((slow, BETA), (BETA, slow)):
        steps, _ = decisions.end_steps(*trim(betas=betas), offset=decisions.TRIP_OFFSET)
        assert steps.min() == pytest.approx(TAPS * slow, rel=0.01)
        assert steps.max() == pytest.approx(TAPS * BETA, rel=0.01)
        with pytest.raises(ValueError):
            decisions.trim_check(trim(betas=betas), "")
        assert decisions.trim_check(trim(betas=betas), "3") == 0


def test_trim_check_refuses_missing_or_garbled_input():
    compares = trim()
    with pytest.raises(ValueError):
        decisions.trim_check(compares, None)
    with pytest.raises(ValueError):
        decisions.trim_check(compares, "seven")
    held, taps, sign, decision = compares
    plus = sign == 0
    with pytest.raises(ValueError):
        decisions.trim_check((held[plus], taps[plus], sign[plus], decision[plus]), "")
    garbled = held.copy()
    garbled[30] = np.nan
    with pytest.raises(ValueError):
        decisions.trim_check((garbled, taps, sign, decision), "")
    with pytest.raises(ValueError):
        decisions.trim_check((held, taps[:-1], sign, decision), "")


def load(name):
    held, taps, sign, decision = np.loadtxt(DATA / name, skiprows=1, unpack=True)
    return held, taps, sign.astype(int), decision.astype(int)


@pytest.mark.parametrize("name, errors", [
    ("trim_compares_tt.txt", 0), ("trim_compares_ff_hot_0p5ns.txt", 0),
    ("modulator_compares_tt.txt", 0), ("trim_compares_ff_hot_2ns.txt", 2),
    ("modulator_compares_ff_hot_2ns.txt", 2)])
def test_whole_circuit_runs(name, errors):
    # tt at the 2 ns limit and ff_hot at 0.5 ns resolve every decision. At ff_hot and 2 ns the
    # decisions stop one compare late at both signs, in the trim bench (N+ 27, N- 28 against 26
    # and 26 at 0.5 ns) and in the modulator deck (N+ 26, N- 29), and the 5 mV margin saw none.
    compares = load(name)
    assert decisions.trim_check(compares, "") == errors
    assert decisions.trim_decision_errors(*compares, margin=0.005) == 0
