"""Checks that a whole-circuit record resolved every comparator decision.

A latched comparator output may change only while its strobe is high. A change on a grid
interval whose both ends have the strobe low means the simulator stepped over a decision
or landed the output latch in its other state.
"""
import numpy as np


def strobe_low_changes(columns, strobe, outputs, supply):
    """Number of grid intervals after the first strobe in which an output changes while the
    strobe stays low.

    columns holds the capture's columns by name, strobe names the strobe column, outputs
    the latched outputs that it clocks, supply the logic high level.
    """
    if not supply > 0:
        raise ValueError(f"supply {supply!r} is not a positive level")
    names = [strobe, *outputs]
    for name in names:
        if name not in columns:
            raise ValueError(f"capture has no {name}")
        if not np.all(np.isfinite(columns[name])):
            raise ValueError(f"{name} holds non-finite samples")
    if not outputs:
        raise ValueError("no outputs named")
    half = 0.5 * supply
    low = columns[strobe] < half
    # A latch holds its power-up state until its first strobe, so judge it from there on
    strobed = np.maximum.accumulate(~low)
    quiet = low[1:] & low[:-1] & strobed[:-1]
    changes = 0
    for name in outputs:
        high = columns[name] > half
        changed = high[1:] != high[:-1]
        changes += int(np.count_nonzero(changed & quiet))
    return changes


def comparator_changes(columns, flash_outputs, supply):
    """Flash outputs that change while STRB is low plus trim latch changes while STRT is low."""
    return (strobe_low_changes(columns, "strb", list(flash_outputs), supply)
            + strobe_low_changes(columns, "strt", ["trimq"], supply))


def trim_decision_errors(held, taps, sign, decision, margin=0.005):
    """Trim compares that disagree with the held INT1 against the taps by more than margin.

    held is INT1's held differential output at each compare, taps the tap difference (T7 - T1),
    sign the SGN level (0 compares against +taps, 1 against -taps) and decision the
    comparator's Q, which reads 1 when INT1 lies beyond the selected tap.
    """
    arrays = [np.asarray(values, dtype=float) for values in (held, taps, sign, decision)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise ValueError("held samples, taps, signs and decisions must be equal, non-empty records")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("records hold non-finite samples")
    held, taps, sign, decision = arrays
    if not (np.all(np.isin(sign, (0, 1))) and np.all(np.isin(decision, (0, 1)))):
        raise ValueError("signs and decisions must be 0 or 1")
    if not margin > 0:
        raise ValueError(f"margin {margin!r} is not positive")
    excess = np.where(sign == 0, held - taps, -taps - held)
    expected = excess > 0
    clear = np.abs(excess) > margin
    return int(np.count_nonzero(clear & (expected != (decision == 1))))


def decisions_agree(first, second, tolerance=1):
    """True when two runs' trim counts agree within the tolerance, count by count."""
    if set(first) != set(second) or not first:
        raise ValueError("the runs do not hold the same counts")
    return all(abs(first[name] - second[name]) <= tolerance for name in first)
