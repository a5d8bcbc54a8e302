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


# TRIM DECISIONS
# In the resolved trim runs without mismatch, at the four corners and both step limits, the
# comparator tripped between 1.43 mV below and 0.50 mV above the tap on the held INT1 as the
# capture reads them. The capture grid adds under 0.03 mV of that, so the rest is the
# comparator's own. The margin leaves about 0.4 mV either side of that range.
TRIP_OFFSET = -0.0005
NOMINAL_MARGIN = 0.0014
# The trim comparator's StrongARM has the 6/0.6 inputs with which the four-input flash
# comparator read 6.8 mV (1 sigma) at tt. Its front end passes about 0.8 of INT1 to those
# gates, so three sigma on INT1 is about 25 mV.
MISMATCH_MARGIN = 0.025


def trim_decision_errors(held, taps, sign, decision, margin, offset=0.0):
    """Trim compares that disagree with the held INT1 against the taps by more than margin.

    held is INT1's held differential output at each compare, taps the tap difference (T7 - T1),
    sign the SGN level (0 compares against +taps, 1 against -taps) and decision the
    comparator's Q, which reads 1 when INT1 lies beyond the selected tap. The comparator is
    taken to trip where INT1 lies beyond its tap by offset.
    """
    held, taps, sign, decision = _trim_records(held, taps, sign, decision)
    if not margin > 0:
        raise ValueError(f"margin {margin!r} is not positive")
    if not np.isfinite(offset):
        raise ValueError(f"offset {offset!r} is not finite")
    excess = _excess(held, taps, sign) - offset
    expected = excess > 0
    clear = np.abs(excess) > margin
    return int(np.count_nonzero(clear & (expected != (decision == 1))))


def end_steps(held, taps, sign, decision, offset=0.0):
    """INT1's step a cycle where each discharge ends, and the sign of each end.

    A discharge ends between two compares at the same sign where the held INT1 passes from
    beyond the trip to within it, or where the decisions fall from 1 to 0.
    """
    held, taps, sign, decision = _trim_records(held, taps, sign, decision)
    excess = _excess(held, taps, sign) - offset
    crossed = (excess[:-1] > 0) & (excess[1:] <= 0)
    stopped = (decision[:-1] == 1) & (decision[1:] == 0)
    end = (sign[:-1] == sign[1:]) & (crossed | stopped)
    return (excess[:-1] - excess[1:])[end], sign[:-1][end]


def trim_check(compares, seed):
    """Trim compares against the held INT1 at the tolerance of the run.

    compares holds the held INT1, taps, signs and decisions of record.trim_compares, and seed
    is SIGNOFF_SEED, which signoff leaves empty at the corners without mismatch and sets to the
    sample number in a mismatch run. Without mismatch the margin must stay under half of INT1's
    step where a discharge of either sign ends. A count one cycle late then leaves the first
    compare within the tap reading 1, one cycle early leaves the last compare beyond it reading
    0, and at most one of those two compares can fall inside the margin.
    """
    if seed is None:
        raise ValueError("SIGNOFF_SEED is not set, so the run's mismatch is unknown")
    sample = seed.strip()
    if sample and not sample.isdigit():
        raise ValueError(f"SIGNOFF_SEED {seed!r} is not a sample number")
    if sample:
        # A mismatch sample moves the trip by the trim comparator's own offset, so only
        # decisions that miss by more than that are counted there
        return trim_decision_errors(*compares, margin=MISMATCH_MARGIN, offset=TRIP_OFFSET)

    steps, signs = end_steps(*compares, offset=TRIP_OFFSET)
    for level in (0, 1):
        if not np.any(signs == level):
            raise ValueError(f"no discharge ends at SGN {level}")
    if not NOMINAL_MARGIN < 0.5 * steps.min():
        raise ValueError(f"margin {NOMINAL_MARGIN} V is not under half of INT1's step "
                         f"{steps.min():.6f} V where a discharge ends")
    return trim_decision_errors(*compares, margin=NOMINAL_MARGIN, offset=TRIP_OFFSET)


def _trim_records(*records):
    """Held INT1, taps, then signs and decisions, checked to be equal records of numbers."""
    arrays = [np.asarray(values, dtype=float) for values in records]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise ValueError("held samples, taps, signs and decisions must be equal, non-empty records")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("records hold non-finite samples")
    if not all(np.all(np.isin(array, (0, 1))) for array in arrays[2:]):
        raise ValueError("signs and decisions must be 0 or 1")
    return arrays


def _excess(held, taps, sign):
    return np.where(sign == 0, held - taps, -taps - held)


def decisions_agree(first, second, tolerance=1):
    """True when two runs' trim counts agree within the tolerance, count by count."""
    if set(first) != set(second) or not first:
        raise ValueError("the runs do not hold the same counts")
    return all(abs(first[name] - second[name]) <= tolerance for name in first)
