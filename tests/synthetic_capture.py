"""Captures of the ideal loop in the layout that the whole-circuit benches write."""
from pathlib import Path

import numpy as np

from analysis import capture, loop

PERIOD = 195.3125e-9
SUPPLY = 1.8


def write(path, beta=0.0125, count_plus=24, count_minus=23, trim_cycles=40, cycles=1120,
          tone_bin=3, record=1024, power_mw=0.5, flash_offset=None, input_gain=1.0):
    points = capture.POINTS_PER_CYCLE
    lead = 5
    total = (cycles + 1) * points
    grid = np.arange(total)
    time = grid * PERIOD / points
    phase = (grid - lead) % points
    p1 = np.where((grid >= lead) & (phase < points // 2 - 1), SUPPLY, 0.0)

    n = np.arange(cycles)
    u = 0.5 * 10 ** (-10 / 20) * np.sin(2 * np.pi * tone_bin * n / record) * input_gain
    v1, v3, first, second = loop.simulate(u / 0.5, leak=beta)
    thresholds = None
    if flash_offset is not None:
        thresholds = (np.arange(7) - 3) / 4.0 + np.asarray(flash_offset) / 0.5
        v1, v3, first, second = loop.simulate(u / 0.5, leak=beta, thresholds=thresholds)
    levels = (np.arange(7) - 3) / 4.0 if thresholds is None else thresholds
    bits = (second[:, None] > levels[None, :]).astype(int)
    ten = (n < trim_cycles).astype(float)

    def per_cycle(values):
        out = np.zeros(total)
        index = lead + n * points
        for offset in range(points):
            out[np.clip(index + offset, 0, total - 1)] = values
        return out

    # Second integrator output changes at the end of phase 2, i.e. before the next cycle starts
    x_cycle = np.zeros(total)
    for k in range(cycles):
        x_cycle[lead + k * points - 1:lead + (k + 1) * points - 1] = second[k]
    x_cycle[lead + cycles * points - 1:] = second[-1]

    # Trim: INT1 precharged to +0.9 Vref, then -0.9 Vref, decaying at beta with the compare
    # against ±0.75 Vref strobed late in phase 1, so that both discharges cross their taps
    half = trim_cycles // 2
    sign = (n >= half) & (n < trim_cycles)
    age = np.where(sign, n - half, n)
    decay = np.where(sign, -0.9, 0.9) * (1 - beta) ** age
    first = np.where(n < trim_cycles, decay, first)
    compare = (np.abs(decay) > 0.75) & (n < trim_cycles)
    strt = np.zeros(total)
    for k in np.nonzero(n < trim_cycles)[0]:
        strt[lead + k * points + 8:lead + k * points + 15] = SUPPLY

    # The raw latch turns over only while STRT is high, and SGN inverts it into the compare
    trimq = np.zeros(total)
    for k in np.nonzero(n < trim_cycles)[0]:
        trimq[lead + k * points + 8:] = SUPPLY * float(compare[k] ^ sign[k])

    columns = {"time": time, "p1": p1, "ten": SUPPLY * per_cycle(ten), "strb": p1.copy(),
               "strt": strt, "trimq": trimq, "sgn": SUPPLY * per_cycle(sign.astype(float)),
               "trimcmp": SUPPLY * per_cycle(compare.astype(float)),
               "t7": np.full(total, 0.9 + 0.1875), "t1": np.full(total, 0.9 - 0.1875)}
    for k in range(7):
        name = "v1" if k == 3 else f"th{k}"
        columns[name] = SUPPLY * per_cycle(bits[:, k])
    columns["xp"] = 0.9 + 0.5 * 0.5 * x_cycle
    columns["xn"] = 0.9 - 0.5 * 0.5 * x_cycle
    columns["o1p"] = 0.9 + 0.25 * per_cycle(first)
    columns["o1n"] = 0.9 - 0.25 * per_cycle(first)
    columns["inp"] = 0.9 + 0.5 * per_cycle(u)
    columns["inn"] = 0.9 - 0.5 * per_cycle(u)
    columns["s1p"] = 0.9 - (columns["o1p"] - 0.9) / 40.0
    columns["s1n"] = 0.9 - (columns["o1n"] - 0.9) / 40.0
    columns["charge"] = time * power_mw * 1e-3 / SUPPLY
    columns["trim_fail"] = np.zeros(total)
    for prefix, value in (("np", count_plus), ("nm", count_minus)):
        for bit in range(9):
            columns[f"{prefix}{bit}"] = np.full(total, SUPPLY * ((value >> bit) & 1))

    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    write_latches(path, columns)
    return columns


def write_latches(path, columns):
    """The latches file beside a capture, on the capture's own points."""
    names = ["time", "strb", "strt", "trimq", "th0", "th1", "th2", "v1", "th4", "th5", "th6"]
    with open(Path(path).parent / "latches.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
