"""Checks that a whole-circuit record resolved every comparator decision.

A latched comparator output may change only while its strobe is high. A change on a grid
interval whose both ends have the strobe low means the simulator stepped over a decision
or landed the output latch in its other state.
"""
import numpy as np


def strobe_low_changes(columns, strobe, outputs, supply):
    """Number of grid intervals in which an output changes while the strobe stays low.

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
    quiet = low[1:] & low[:-1]
    changes = 0
    for name in outputs:
        high = columns[name] > half
        changed = high[1:] != high[:-1]
        changes += int(np.count_nonzero(changed & quiet))
    return changes


def decisions_agree(first, second, tolerance=1):
    """True when two runs' trim counts agree within the tolerance, count by count."""
    if set(first) != set(second) or not first:
        raise ValueError("the runs do not hold the same counts")
    return all(abs(first[name] - second[name]) <= tolerance for name in first)
