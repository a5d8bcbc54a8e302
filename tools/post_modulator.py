#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from analysis import capture, decisions, record, spectrum, trim  # noqa: E402

RECORD = 1024
TONE_BIN = 3
OSR = 64
# Comparator offset (3 sigma) plus kickback, in volts on X
CODE_ALLOWANCE = 0.015


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    columns = capture.read(Path(folder) / "capture.txt")
    cycles = capture.Cycles(columns)

    start, exit_cycle = record.normal_start(cycles, supply)
    if start + RECORD > cycles.count:
        raise SystemExit(f"capture holds {cycles.count} cycles, the record needs {start + RECORD}")
    count_plus = record.count_value(cycles, "np", supply)
    count_minus = record.count_value(cycles, "nm", supply)

    bits = record.thermometer(cycles, start, RECORD, supply)
    msb = bits[:, 3]
    held_x = cycles.difference("xp", "xn", record.STROBED_OFFSET, start, RECORD)
    errors, never = record.code_errors(bits, held_x, CODE_ALLOWANCE)

    failed = record.trim_failed(cycles, supply)
    # The corrector holds no valid trim after TRIM_FAIL and uses no pole estimate
    beta_estimate = 0.0 if failed else trim.beta_from_counts(count_plus, count_minus)
    output = record.corrected_output(bits, msb, beta_estimate)
    one_bit = spectrum.sndr_db(2.0 * msb - 1.0, TONE_BIN, OSR)
    untrimmed = spectrum.sndr_db(record.corrected_output(bits, msb, 0.0), TONE_BIN, OSR)
    sndr = spectrum.sndr_db(output, TONE_BIN, OSR)

    charge = columns["charge"]
    window = slice(cycles.first + capture.POINTS_PER_CYCLE * start,
                   cycles.first + capture.POINTS_PER_CYCLE * (start + RECORD))
    time = columns["time"][window]
    power_mw = 1e3 * supply * (charge[window][-1] - charge[window][0]) / (time[-1] - time[0])

    first = cycles.difference("o1p", "o1n", record.HELD_OFFSET, exit_cycle + 1, 16)
    second = cycles.difference("xp", "xn", record.HELD_OFFSET, exit_cycle + 1, 16)

    # Every comparator decision resolved: no flash or trim latch moves while its strobe is low, and
    # every trim compare, so every count, agrees with the held INT1 against its tap
    latches = record.latches(folder)
    strobe_low = decisions.comparator_changes(latches, record.FLASH_OUTPUTS, supply)
    print(f"strobe_low_changes = {strobe_low}", flush=True)
    trim_errors = decisions.trim_check(record.trim_compares(cycles, supply),
                                       os.environ.get("SIGNOFF_SEED"))
    print(f"trim_decision_errors = {trim_errors}", flush=True)
    print(f"n_plus = {count_plus}")
    print(f"n_minus = {count_minus}")
    print(f"trim_fail = {failed}")
    print(f"beta_estimate = {beta_estimate:.6f}")
    print(f"trim_exit_cycle = {exit_cycle}")
    print(f"peak_int1_after_exit_v = {np.abs(first).max():.4f}")
    print(f"peak_int2_after_exit_v = {np.abs(second).max():.4f}")
    print(f"flash_code_errors = {errors}")
    print(f"flash_thresholds_not_crossed = {len(never)}")
    print(f"sndr_one_bit_db = {one_bit:.2f}")
    print(f"sndr_untrimmed_db = {untrimmed:.2f}")
    print(f"vdda_power_mw = {power_mw:.4f}")

    # Solver cost, split where the trim hands over to normal operation
    exit_time = columns["time"][cycles.first + capture.POINTS_PER_CYCLE * exit_cycle]
    whole, in_trim, after_trim = record.timepoints_per_cycle(latches["time"], capture.PERIOD, exit_time)
    print(f"timepoints_per_cycle = {whole:.1f}")
    print(f"timepoints_per_cycle_trim = {in_trim:.1f}")
    print(f"timepoints_per_cycle_normal = {after_trim:.1f}")
    np.savetxt(Path(folder) / "output.txt", np.column_stack([output, msb, held_x]),
               header="y v1 x_held")
    if errors or never:
        # A wrong code or an untested comparator voids the SNDR figure
        raise SystemExit(f"flash check failed: {errors} wrong codes, never crossed: {never}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
