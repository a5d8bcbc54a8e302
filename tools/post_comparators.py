#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from analysis import capture, thresholds  # noqa: E402

# RAMP LAYOUT
# Both ramps start at cycle 3. Each flash threshold takes 13 strobes, each SGN of the trim
# comparators 41 strobes.
FIRST_CYCLE = 3
FLASH_STROBES = 13
TRIM_STROBES = 41
FLASH_SETS = {"m": "mid", "h": "high", "l": "low"}
TRIM_COPIES = ("mid", "high", "low")

# Grid offsets into a cycle of 32 points (6.1 ns each)
FLASH_INPUT_OFFSET = 4    # 30.5 ns, just before the flash strobe at 32 ns
TRIM_INPUT_OFFSET = 7     # 48.8 ns, before the trim strobe at 55 ns
DECISION_OFFSET = 18      # 116 ns, latches settled and SGN not yet stepped

FLASH_MAX_STEP = 1.05e-3
TRIM_MAX_STEP = 0.4e-3
AVERAGE_FROM = 1e-6


def average(columns, name):
    keep = columns["time"] >= AVERAGE_FROM
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{name}: record ends before {AVERAGE_FROM} s")
    return float(np.mean(columns[name][keep]))


def flash_thresholds(cycles, label, supply):
    """Trip points of comparators 0 to 6 of one flash, in volts of X."""
    points = []
    for k in range(7):
        start = FIRST_CYCLE + k * FLASH_STROBES
        inputs = cycles.sample(f"x_{FLASH_SETS[label]}", FLASH_INPUT_OFFSET, start, FLASH_STROBES)
        decisions = cycles.logic(f"th{label}{k}", DECISION_OFFSET, start, FLASH_STROBES, supply)
        try:
            points.append(thresholds.trip_point(inputs, decisions, FLASH_MAX_STEP))
        except ValueError as error:
            raise SystemExit(f"comparator {k} of flash {label}: {error}")
    return np.array(points)


def trim_thresholds(cycles, copy, supply):
    """Trip points of one trim comparator with SGN at 0 and at 1, in volts of INP - INN.

    Q reads 1 while |INP - INN| lies beyond the selected tap, so the ramp is judged on the
    magnitude and the SGN 1 trip point is returned negative.
    """
    points = []
    for index, sign in enumerate((1, -1)):
        start = FIRST_CYCLE + index * TRIM_STROBES
        inputs = cycles.sample(f"trim_{copy}", TRIM_INPUT_OFFSET, start, TRIM_STROBES)
        decisions = cycles.logic(f"q_{copy}", DECISION_OFFSET, start, TRIM_STROBES, supply)
        try:
            points.append(sign * thresholds.trip_point(sign * inputs, decisions, TRIM_MAX_STEP))
        except ValueError as error:
            raise SystemExit(f"trim comparator {copy} with SGN {index}: {error}")
    return points


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    logic_supply = float(os.environ.get("SIGNOFF_VDDD", supply))
    columns = capture.read(Path(folder) / "thresholds.txt")
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise SystemExit(f"thresholds.txt: {name} holds non-finite samples")
    cycles = capture.Cycles(columns)
    needed = FIRST_CYCLE + max(7 * FLASH_STROBES, 2 * TRIM_STROBES)
    if cycles.count < needed:
        raise SystemExit(f"record holds {cycles.count} cycles, the ramps need {needed}")
    ladder = average(columns, "ladder")
    taps = average(columns, "taps")

    # FLASH
    worst = {}
    for label, name in FLASH_SETS.items():
        points = flash_thresholds(cycles, label, supply)
        ideal = (np.arange(7) - 3) * ladder / 4
        for k, point in enumerate(points):
            print(f"flash_threshold_mv_{label}{k} = {1e3 * point:.4f}")
        worst[name] = thresholds.worst(points - ideal)
    for name in FLASH_SETS.values():
        print(f"flash_threshold_error_cm_{name}_mv = {1e3 * worst[name]:.4f}")
    print(f"flash_threshold_error_mv = {1e3 * thresholds.worst(list(worst.values())):.4f}")

    # TRIM COMPARATOR
    trips = {copy: trim_thresholds(cycles, copy, logic_supply) for copy in TRIM_COPIES}
    plus, minus = trips["mid"]
    shifts = [trips[copy][index] - trips["mid"][index] for copy in ("high", "low") for index in (0, 1)]
    print(f"trim_tap_difference_mv = {1e3 * taps:.4f}")
    print(f"trim_threshold_plus_mv = {1e3 * plus:.4f}")
    print(f"trim_threshold_minus_mv = {1e3 * minus:.4f}")
    print(f"trim_threshold_plus_error_mv = {1e3 * (plus - taps):.4f}")
    print(f"trim_threshold_minus_error_mv = {1e3 * (minus + taps):.4f}")
    print(f"trim_offset_mv = {1e3 * (plus + minus) / 2:.4f}")
    print(f"trim_magnitude_error_mv = {1e3 * ((plus - minus) / 2 - taps):.4f}")
    print(f"trim_cm_shift_mv = {1e3 * thresholds.worst(shifts):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
