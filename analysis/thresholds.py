"""Comparator trip points from slow ramps read at the strobes."""
import numpy as np


def trip_point(inputs, decisions, max_step):
    """Input level at which a comparator's decisions change along a ramp.

    inputs holds the input at each strobe in ramp order, rising or falling, and decisions the
    latched output of each strobe, 1 where the input lies above the trip point. The trip point
    is the midpoint of the two inputs on either side of the only change. max_step is the
    coarsest input step that the ramp may take there.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise ValueError("inputs and decisions must be equal records of two strobes or more")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("inputs hold non-finite samples")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    if not max_step > 0:
        raise ValueError(f"max_step {max_step!r} is not positive")

    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("inputs do not ramp one way")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size == 0:
        raise ValueError("decisions never change, so the trip point lies outside the ramp")
    if changes.size > 1:
        raise ValueError(f"decisions change {changes.size} times along one ramp")

    # The upper end of the ramp must read 1, or the comparator has its sign swapped
    upper = decisions[-1] if steps[0] > 0 else decisions[0]
    if upper != 1:
        raise ValueError("decisions read 0 above the trip point")

    before, after = inputs[changes[0]], inputs[changes[0] + 1]
    if abs(after - before) > max_step:
        raise ValueError(f"ramp step {abs(after - before):.3g} at the trip point exceeds {max_step:.3g}")
    return 0.5 * (before + after)


def worst(errors):
    """Largest error magnitude of a non-empty set."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a non-empty, finite set")
    return float(errors.max())
