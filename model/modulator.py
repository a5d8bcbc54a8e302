import numpy as np

from analysis import loop

VREF = 0.5
THRESHOLDS = (np.arange(7) - 3) * VREF / 4


def run(inputs, first, second, thresholds=THRESHOLDS, noise_first=None, noise_second=None):
    """Boser-Wooley loop of two leaky integrators, in volts.

    inputs is the differential input sampled each cycle, and noise_first and noise_second the
    input-referred noise of each integrator in the same cycles. The flash compares the held X
    with its seven thresholds, and its middle comparator gives V1, which drives both DACs.
    Returns V1 (+1/-1), V3 (flash levels) and the held X in units of Vref.
    """
    inputs = np.asarray(inputs, dtype=float)
    cycles = inputs.size
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (7,) or np.any(np.diff(thresholds) <= 0):
        raise ValueError("the flash needs seven rising thresholds")
    noise_first = np.zeros(cycles) if noise_first is None else np.asarray(noise_first, dtype=float)
    noise_second = (np.zeros(cycles) if noise_second is None
                    else np.asarray(noise_second, dtype=float))
    if noise_first.shape != inputs.shape or noise_second.shape != inputs.shape:
        raise ValueError("noise records must match the input")

    v1 = np.empty(cycles)
    v3 = np.empty(cycles)
    held_x = np.empty(cycles)
    level1 = 0.0
    level2 = 0.0
    middle = thresholds[3]
    for n in range(cycles):
        held_x[n] = level2
        v3[n] = np.count_nonzero(level2 > thresholds) - 3.5
        dac = VREF if level2 > middle else -VREF
        v1[n] = dac / VREF
        next1 = first.step(level1, inputs[n] + noise_first[n] - dac)
        level2 = second.step(level2, level1 + noise_second[n] - dac)
        level1 = next1
    return v1, v3, held_x / VREF


def corrected(v1, v3, beta_estimate):
    """Y = V1 - H(V1 - V3), H = (1 - (1 - beta)z^-1)^2."""
    return loop.correct(v1, v3, beta_estimate)


def leakage_output(v1, held_x, beta_estimate):
    """V1 - H(V1 - 4X), the output with an exact second quantizer."""
    return loop.correct(v1, 4 * np.asarray(held_x), beta_estimate)


def tone(cycles, tone_bin, level_dbfs):
    """Coherent sine at the input, in volts differential, full scale being Vref."""
    amplitude = VREF * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / cycles)
