from pathlib import Path

import numpy as np

from analysis import capture, loop

VREF = 0.5
THRESHOLDS = (np.arange(7) - 3) * VREF / 4
COUNT_BITS = 9

# Grid offsets into a cycle of 32 points (6.1 ns each)
HELD_OFFSET = 14          # late in phase 1, after INT1 recovers from Cs2
DECISION_OFFSET = 24      # middle of phase 2, latches settled
STROBED_OFFSET = -1       # end of the previous phase 2, X held for the strobe
TRIM_STROBE_OFFSET = 12   # late in phase 1, where the trim strobe is high at every corner

FLASH_OUTPUTS = ("th0", "th1", "th2", "v1", "th4", "th5", "th6")
LATCHES = "latches.txt"


def latches(folder, until=None):
    """Strobes and latched outputs on the solver's own points, up to a time if given."""
    columns = capture.read(Path(folder) / LATCHES)
    if until is not None:
        keep = columns["time"] <= until
        columns = {name: values[keep] for name, values in columns.items()}
    return columns


def count_value(cycles, prefix, supply, cycle=None):
    """A count read from its bit columns (prefix0 ... prefix8) in a cycle, the last by default."""
    cycle = cycles.count - 1 if cycle is None else cycle
    value = 0
    for bit in range(COUNT_BITS):
        level = cycles.logic(f"{prefix}{bit}", DECISION_OFFSET, start=cycle,
                             cycles=1, supply=supply)[0]
        value |= int(level) << bit
    return value


def trim_failed(cycles, supply):
    """TRIM_FAIL as held in the last cycle."""
    return int(cycles.logic("trim_fail", DECISION_OFFSET, cycles.count - 1, 1, supply)[0])


def normal_start(cycles, supply, settle=16):
    """First cycle of normal operation that a fit or spectrum may use."""
    exit_cycle = cycles.falling_cycle("ten", DECISION_OFFSET, supply)
    # Exit holds both integrators in reset for one cycle
    return exit_cycle + 1 + settle, exit_cycle


def thermometer(cycles, start, length, supply):
    columns = [cycles.logic(f"th{k}" if k != 3 else "v1", DECISION_OFFSET, start,
                            length, supply) for k in range(7)]
    return np.column_stack(columns)


# A -10 dBFS record keeps X inside ±3 Vref/4, so only the inner five comparators
# must be seen on both sides of their thresholds there
EXERCISED = range(1, 6)


def code_errors(bits, held_x, allowance):
    """Cycles whose flash code disagrees with the held X by more than the allowance,
    and the inner comparators whose threshold the record never crossed clearly."""
    expected_high = held_x[:, None] > THRESHOLDS[None, :] + allowance
    expected_low = held_x[:, None] < THRESHOLDS[None, :] - allowance
    wrong = (expected_high & (bits == 0)) | (expected_low & (bits == 1))
    never = [k for k in EXERCISED
             if not (expected_high[:, k].any() and expected_low[:, k].any())]
    return int(np.count_nonzero(wrong.any(axis=1))), never


def corrected_output(bits, decisions, beta_estimate):
    v1 = 2.0 * decisions - 1.0
    v3 = loop.thermometer_to_level(bits)
    return loop.correct(v1, v3, beta_estimate)


def trim_compares(cycles, supply, least=8):
    """Held INT1, taps, SGN and Q of every trim compare, for decisions.trim_check."""
    strobed = cycles.sample("strt", TRIM_STROBE_OFFSET) > 0.5 * supply
    # The plates take the taps in the phase 2 before the compare, so the compare just after an
    # SGN change still holds the other sign's taps. The sequencer never uses it (CLEAR).
    sign = cycles.logic("sgn", HELD_OFFSET, supply=supply)
    settled = np.concatenate([[False], sign[1:] == sign[:-1]])
    index = np.nonzero(strobed & settled)[0]
    if index.size < least:
        raise ValueError(f"only {index.size} trim compares in the capture")

    def at(name, offset, logic=False):
        if logic:
            return np.array([cycles.logic(name, offset, int(n), 1, supply)[0] for n in index])
        return np.array([cycles.sample(name, offset, int(n), 1)[0] for n in index])

    held = at("o1p", HELD_OFFSET) - at("o1n", HELD_OFFSET)
    taps = at("t7", HELD_OFFSET) - at("t1", HELD_OFFSET)
    return held, taps, at("sgn", HELD_OFFSET, True), at("trimcmp", DECISION_OFFSET, True)


# SOLVER COST
def timepoints_per_cycle(times, period, split=None):
    """Accepted timepoints a clock period over the whole run, and before and after a split time.

    times are the solver's own points (the latches file), which start at zero.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)):
        raise ValueError("no solver timepoints")
    if not period > 0:
        raise ValueError(f"period {period!r} is not positive")
    if np.any(np.diff(times) <= 0):
        raise ValueError("solver timepoints do not increase")
    end = times[-1]
    whole = (times.size - 1) * period / end
    if split is None:
        return whole, None, None
    if not times[0] < split < end:
        raise ValueError(f"split {split!r} lies outside the run")
    before = np.count_nonzero(times[1:] <= split) * period / split
    after = np.count_nonzero(times > split) * period / (end - split)
    return whole, before, after
