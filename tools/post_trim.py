#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from analysis import capture, decisions, record, trim  # noqa: E402

# A 32-cycle fit reads beta 0.7 % above a 64-cycle fit of the same run at tt and at ff_hot
FIT_CYCLES = 32
TRIM_LIMIT_PCT = 15
GAIN_FLOOR_DB = 26
CM_LIMIT = 0.05
VCM = 0.9


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = capture.read(Path(folder) / "capture.txt")
    cycles = capture.Cycles(columns)

    # UNFINISHED TRIM
    # A trim still running when the capture ends has given no counts, and the corrector holds
    # its estimate at zero until the trim ends, so the estimate is 100 % off any pole error.
    # Nothing of normal operation is left to judge.
    ten = cycles.logic("ten", record.DECISION_OFFSET, supply=supply)
    if ten.any() and ten[-1]:
        strobe_low = decisions.comparator_changes(record.latches(folder), ["v1"], supply)
        print(f"strobe_low_changes = {strobe_low}")
        print("beta_error_pct = 100.000")
        print("trim_ok = 0")
        print(f"the trim was still running when the capture ended after {cycles.count} cycles",
              file=sys.stderr)
        return

    start, exit_cycle = record.normal_start(cycles, supply)
    if start + FIT_CYCLES > cycles.count:
        raise SystemExit(f"capture holds {cycles.count} cycles, the fit needs {start + FIT_CYCLES}")
    count_plus = record.count_value(cycles, "np", supply)
    count_minus = record.count_value(cycles, "nm", supply)
    failed = record.trim_failed(cycles, supply)

    held = cycles.difference("o1p", "o1n", record.HELD_OFFSET, start, FIT_CYCLES)

    # Open-loop gain of INT1's OTA from its held output against its summing nodes
    summing = cycles.difference("s1p", "s1n", record.HELD_OFFSET, start, FIT_CYCLES)
    slope = np.polyfit(summing, held, 1)[0]
    gain_db = 20 * np.log10(abs(slope))
    common_modes = [0.5 * (cycles.sample(p, record.HELD_OFFSET, start, FIT_CYCLES)
                           + cycles.sample(n, record.HELD_OFFSET, start, FIT_CYCLES))
                    for p, n in (("o1p", "o1n"), ("xp", "xn"))]
    cm_error = max(np.abs(cm - VCM).max() for cm in common_modes)

    # Gain and common mode do not depend on the fit, so they are printed before it can stop
    print(f"held_gain_db = {gain_db:.2f}")
    print(f"cm_error_mv = {1e3 * cm_error:.2f}")
    print(f"gain_cm_ok = {int(gain_db >= GAIN_FLOOR_DB and cm_error <= CM_LIMIT)}", flush=True)

    inputs = cycles.difference("inp", "inn", record.HELD_OFFSET, start, FIT_CYCLES)
    msb = cycles.logic("v1", record.DECISION_OFFSET, start, FIT_CYCLES, supply)
    beta_fit, coefficient, offset = trim.fit_beta(held, inputs, 2.0 * msb - 1.0, record.VREF)
    beta_estimate = trim.beta_from_counts(count_plus, count_minus)
    error = trim.error_pct(beta_estimate, beta_fit)

    # Precharge: the first held sample of each discharge is the extreme of INT1 in trim, and
    # its shortfall from Vref in cycles of the fitted decay is the start error that the
    # presets stand for
    ten = cycles.logic("ten", record.DECISION_OFFSET, 0, exit_cycle, supply)
    trim_start = int(np.argmax(ten))
    trim_held = cycles.difference("o1p", "o1n", record.HELD_OFFSET, trim_start, exit_cycle - trim_start)
    precharge = {"plus": trim_held.max(), "minus": -trim_held.min()}
    start_error = {sign: trim.start_error_cycles(level, record.VREF, beta_fit)
                   for sign, level in precharge.items()}

    first = cycles.difference("o1p", "o1n", record.HELD_OFFSET, exit_cycle + 1, 16)
    second = cycles.difference("xp", "xn", record.HELD_OFFSET, exit_cycle + 1, 16)

    # Every comparator decision resolved: no V1 or trim latch change while its strobe is low, and
    # every trim compare, so every count, agrees with the held INT1 against its tap
    strobe_low = decisions.comparator_changes(record.latches(folder), ["v1"], supply)
    print(f"strobe_low_changes = {strobe_low}", flush=True)
    trim_errors = decisions.trim_check(record.trim_compares(cycles, supply),
                                       os.environ.get("SIGNOFF_SEED"))
    print(f"trim_decision_errors = {trim_errors}", flush=True)
    print(f"n_plus = {count_plus}")
    print(f"n_minus = {count_minus}")
    print(f"n_difference = {count_plus - count_minus}")
    print(f"trim_fail = {failed}")
    print(f"beta_fit = {beta_fit:.6f}")
    print(f"beta_estimate = {beta_estimate:.6f}")
    print(f"precharge_plus_v = {precharge['plus']:.4f}")
    print(f"precharge_minus_v = {precharge['minus']:.4f}")
    print(f"start_error_plus_cycles = {start_error['plus']:.2f}")
    print(f"start_error_minus_cycles = {start_error['minus']:.2f}")
    print(f"fit_coefficient = {coefficient:.5f}")
    print(f"fit_offset_mv = {1e3 * offset:.3f}")
    print(f"peak_int1_after_exit_v = {np.abs(first).max():.4f}")
    print(f"peak_int2_after_exit_v = {np.abs(second).max():.4f}")
    print(f"beta_error_pct = {error:.3f}")
    print(f"trim_ok = {int(error <= TRIM_LIMIT_PCT and not failed)}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
