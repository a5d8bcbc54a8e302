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
    assert decisions.trim_decision_errors(held, taps, sign, right) == 0
    # Each wrong answer beyond the margin counts once; a swapped sign flips every one of them
    wrong = right.copy()
    wrong[[0, 4]] = 1 - wrong[[0, 4]]
    assert decisions.trim_decision_errors(held, taps, sign, wrong) == 2
    assert decisions.trim_decision_errors(held, taps, 1 - sign, right) == 4


def test_trim_decisions_inside_the_margin_are_not_counted():
    held = np.array([0.378, 0.372])
    taps = np.full(2, 0.375)
    assert decisions.trim_decision_errors(held, taps, np.zeros(2), np.array([0, 1])) == 0
    # With a margin below 3 mV both become errors, so a factor of 2 in the margin shows
    assert decisions.trim_decision_errors(held, taps, np.zeros(2), np.array([0, 1]), margin=0.0025) == 2


def test_trim_decisions_refuse_garbled_records():
    good = [np.array([0.4]), np.array([0.375]), np.array([0]), np.array([1])]
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(good[0], good[1], good[2], np.array([0.5]))
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(np.array([np.nan]), *good[1:])
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(np.array([]), np.array([]), np.array([]), np.array([]))
    with pytest.raises(ValueError):
        decisions.trim_decision_errors(good[0], np.array([0.375, 0.375]), good[2], good[3])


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
