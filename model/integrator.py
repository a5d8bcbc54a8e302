from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Integrator:
    """Leaky switched-capacitor integrator, held output in volts.

    v[n+1] = (1 - beta(v[n])) v[n] + gain d[n] + offset, beta(v) = beta0 (1 + curvature v^2)

    The pole error grows with swing because the OTA gain falls there. gain is the transfer
    coefficient Cs/Cf with its gain and settling errors, d the sampled input less the DAC level.
    """
    beta0: float
    gain: float
    offset: float = 0.0
    curvature: float = 0.0

    def beta(self, level):
        return self.beta0 * (1 + self.curvature * np.square(level))

    def step(self, level, drive):
        return level - self.beta(level) * level + self.gain * drive + self.offset


def fit_pole(held, drive, curvature=0.0):
    """Least-squares beta0, gain and offset from held samples and the drive of each cycle.

    The curvature of beta against swing is taken as given, from the discharge runs.
    """
    held = np.asarray(held, dtype=float)
    drive = np.asarray(drive, dtype=float)
    if held.shape != drive.shape or held.ndim != 1:
        raise ValueError("held samples and drive must be equal one-dimensional records")
    if held.size < 8:
        raise ValueError("at least eight cycles are needed for the fit")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(drive))):
        raise ValueError("records hold non-finite samples")
    level = held[:-1]
    design = np.column_stack([-level * (1 + curvature * level ** 2), drive[:-1],
                              np.ones(level.size)])
    solution, _, rank, _ = np.linalg.lstsq(design, held[1:] - level, rcond=None)
    if rank < 3:
        raise ValueError("the record does not excite the fit")
    beta0, gain, offset = solution
    return Integrator(beta0=float(beta0), gain=float(gain), offset=float(offset),
                      curvature=float(curvature))


def fit_decay(held):
    """beta0, curvature and offset of a free discharge, v[n+1] - v[n] = -beta(v) v + c."""
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 8 or not np.all(np.isfinite(held)):
        raise ValueError("a discharge needs eight or more finite held samples")
    level = held[:-1]
    design = np.column_stack([-level, -level ** 3, np.ones(level.size)])
    solution, _, rank, _ = np.linalg.lstsq(design, held[1:] - level, rcond=None)
    if rank < 3:
        raise ValueError("the discharge does not excite the fit")
    beta0, cubic, offset = solution
    if beta0 <= 0:
        raise ValueError(f"discharge gives a pole error of {beta0:.3g}, not positive")
    return Integrator(beta0=float(beta0), gain=0.0, offset=float(offset),
                      curvature=float(cubic / beta0))
