import numpy as np

COUNT_MAX = 511


def discharge_count(precharge, integrator, threshold, preset, limit=COUNT_MAX):
    """Count of the trim: preset plus the held samples beyond the threshold, the first being the
    precharged level itself, stopped by the first sample inside it or at the ceiling.

    precharge and threshold carry the sign of the discharge, so the minus run gives negative
    values of both.
    """
    if not np.isfinite(precharge) or not np.isfinite(threshold) or threshold == 0:
        raise ValueError("precharge and threshold must be finite and the threshold non-zero")
    if np.sign(precharge) != np.sign(threshold):
        raise ValueError("precharge and threshold must have the same sign")
    sign = np.sign(threshold)
    count = preset
    level = precharge
    while sign * level > sign * threshold and count < limit:
        count += 1
        level = integrator.step(level, 0.0)
    return count

