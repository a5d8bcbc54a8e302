import numpy as np

BOLTZMANN = 1.380649e-23


def ktc_variance(capacitance, temperature_c):
    """Differential sampled noise of a fully differential capacitor pair over both phases, 4kT/C."""
    if not capacitance > 0:
        raise ValueError("capacitance must be positive")
    return 4 * BOLTZMANN * (temperature_c + 273.15) / capacitance


def fit_spectrum(frequency, density, low=100.0, high=1e6):
    """White level, flicker coefficient and exponent of an input-referred noise density.

    S(f) = white + flicker / f^exponent, fitted in V^2/Hz between low and high. The white level
    is the lowest density up to high, where flicker has faded and the gain has not yet fallen.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 8 or not np.all(np.isfinite(density)):
        raise ValueError("noise spectrum must be finite with eight points or more")
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise spectrum must be positive on rising frequencies")
    psd = np.square(density)
    span = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(span) < 6:
        raise ValueError("too few noise points between the fit limits")
    white = psd[span].min()
    excess = psd[span] - white
    keep = excess > 0.05 * white
    if np.count_nonzero(keep) < 3:
        return white, 0.0, 1.0
    slope, intercept = np.polyfit(np.log(frequency[span][keep]), np.log(excess[keep]), 1)
    return white, float(np.exp(intercept)), float(-slope)


def band_power(white, flicker, exponent, low, high):
    """Integral of white + flicker / f^exponent from low to high, in V^2."""
    if flicker == 0:
        excess = 0.0
    elif np.isclose(exponent, 1.0):
        excess = flicker * np.log(high / low)
    else:
        excess = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return white * (high - low) + excess


def flicker_sequence(cycles, rate, flicker, exponent, seed):
    """Seeded samples, one a cycle, whose one-sided density is flicker / f^exponent."""
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(cycles))
    frequency = np.fft.rfftfreq(cycles, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(flicker / frequency[1:] ** exponent * rate / 2)
    return np.fft.irfft(spectrum * shape, cycles)


def white_sequence(cycles, variance, seed):
    return np.sqrt(variance) * np.random.default_rng(seed).standard_normal(cycles)


def settling_tau(time, value, high=1e-2, low=1e-3):
    """Time constant of an exponential settling tail, from where the error lies between high and
    low of the final value. The last sample is taken as final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 16 or not np.all(np.isfinite(value)):
        raise ValueError("a settling record needs sixteen or more finite samples")
    final = value[-1]
    if final == 0:
        raise ValueError("the record settles to zero")
    error = np.abs(value - final) / abs(final)
    tail = (error < high) & (error > low)
    if np.count_nonzero(tail) < 4:
        raise ValueError("too few samples in the settling tail")
    slope = np.polyfit(time[tail], np.log(error[tail]), 1)[0]
    if slope >= 0:
        raise ValueError("the error does not fall in the settling tail")
    return -1 / slope
