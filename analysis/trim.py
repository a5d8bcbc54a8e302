import numpy as np


def beta_from_counts(count_plus, count_minus, ratio=0.75):
    """Pole error estimate from the two discharge counts."""
    for count in (count_plus, count_minus):
        if not np.isfinite(count) or count <= 0:
            raise ValueError(f"count {count!r} is not a positive number")
    average = 0.5 * (count_plus + count_minus)
    return 1 - ratio ** (1 / average)


def fit_beta(held, inputs, v1, vref):
    """Least-squares fit of v[n+1] = (1 - beta) v[n] + g (u[n] - V1[n] Vref) + c.

    held are INT1's held samples, inputs the differential input sampled in the
    same cycles, v1 the feedback decisions as +1/-1. Returns (beta, g, c).
    """
    held = np.asarray(held, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    v1 = np.asarray(v1, dtype=float)
    if not (held.shape == inputs.shape == v1.shape) or held.ndim != 1:
        raise ValueError("held samples, inputs and decisions must be equal records")
    if held.size < 8:
        raise ValueError("at least eight cycles are needed for the fit")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(inputs))):
        raise ValueError("records hold non-finite samples")
    if not np.all(np.abs(v1) == 1):
        raise ValueError("decisions must be +1 or -1")

    drive = inputs[:-1] - v1[:-1] * vref
    design = np.column_stack([held[:-1], drive, np.ones(held.size - 1)])
    solution, _, rank, _ = np.linalg.lstsq(design, held[1:], rcond=None)
    if rank < 3:
        raise ValueError("the record does not excite the fit")
    pole, gain, offset = solution
    return 1 - pole, gain, offset


def error_pct(estimate, actual):
    if actual <= 0:
        raise ValueError("the fitted pole error must be positive")
    return 100 * abs(estimate - actual) / actual


def start_error_cycles(level, vref, beta):
    """Cycles of decay at pole error beta that take vref down to the precharged level."""
    if not (np.isfinite(level) and 0 < level <= vref):
        raise ValueError(f"precharge level {level!r} is not between 0 and Vref")
    if not (np.isfinite(beta) and 0 < beta < 1):
        raise ValueError(f"pole error {beta!r} is not between 0 and 1")
    return np.log(vref / level) / -np.log(1 - beta)
