import numpy as np
import pytest

from analysis import spectrum
from model import integrator, modulator, noise, trim

CYCLES = 2 ** 16
TONE_BIN = 83
OSR = 64
FULL_SCALE_POWER = 0.5


def inband_noise_dbfs(output):
    return -10 - spectrum.sndr_db(output, TONE_BIN, OSR, window="blackmanharris")


def ideal(beta=0.0):
    stage = integrator.Integrator(beta0=beta, gain=0.5)
    inputs = modulator.tone(CYCLES, TONE_BIN, -10)
    return modulator.run(inputs, stage, stage)


# LOOP
def test_flash_error_follows_the_second_order_closed_form():
    v1, v3, _ = ideal()
    # Uniform error of the 3-bit flash, one V3 step wide, shaped by (1 - z^-1)^2
    closed = 10 * np.log10(np.pi ** 4 / (5 * OSR ** 5) / 12 / FULL_SCALE_POWER)
    assert inband_noise_dbfs(modulator.corrected(v1, v3, 0.0)) == pytest.approx(closed, abs=1.5)


@pytest.mark.parametrize("beta", [0.005, 0.02])
def test_leakage_follows_the_first_order_expression(beta):
    v1, _, held_x = ideal(beta)
    error = v1 - 4 * held_x
    # H - NTF = 2 beta z^-1 (1 - z^-1) to first order, a first-order shaped error
    closed = 10 * np.log10((2 * beta) ** 2 * np.var(error) * np.pi ** 2 / (3 * OSR ** 3)
                           / FULL_SCALE_POWER)
    assert inband_noise_dbfs(modulator.leakage_output(v1, held_x, 0.0)) == pytest.approx(closed, abs=1.5)


def test_exact_estimate_removes_the_leakage():
    v1, _, held_x = ideal(0.012)
    untrimmed = inband_noise_dbfs(modulator.leakage_output(v1, held_x, 0.0))
    trimmed = inband_noise_dbfs(modulator.leakage_output(v1, held_x, 0.012))
    assert untrimmed - trimmed > 20


def test_loop_refuses_falling_thresholds():
    stage = integrator.Integrator(beta0=0.0, gain=0.5)
    with pytest.raises(ValueError):
        modulator.run(np.zeros(64), stage, stage, thresholds=modulator.THRESHOLDS[::-1])


# FITS
def synthetic(beta, gain, offset, curvature=0.0, cycles=64, seed=3):
    drive = np.random.default_rng(seed).uniform(-0.6, 0.6, cycles)
    stage = integrator.Integrator(beta, gain, offset, curvature)
    held = np.zeros(cycles)
    for n in range(cycles - 1):
        held[n + 1] = stage.step(held[n], drive[n])
    return held, drive


@pytest.mark.parametrize("beta", [0.011, -0.011])
def test_fit_pole_recovers_the_pole_and_its_sign(beta):
    held, drive = synthetic(beta, 0.49, 2e-4, curvature=0.3)
    fitted = integrator.fit_pole(held, drive, curvature=0.3)
    assert fitted.beta0 == pytest.approx(beta, rel=1e-6)
    assert fitted.gain == pytest.approx(0.49, rel=1e-6)
    assert fitted.offset == pytest.approx(2e-4, rel=1e-4)


def test_fit_decay_recovers_the_curvature():
    stage = integrator.Integrator(0.012, 0.0, -1e-4, 0.8)
    held = [0.49]
    for _ in range(39):
        held.append(stage.step(held[-1], 0.0))
    fitted = integrator.fit_decay(held)
    assert fitted.beta0 == pytest.approx(0.012, rel=1e-6)
    assert fitted.curvature == pytest.approx(0.8, rel=1e-4)
    assert fitted.offset == pytest.approx(-1e-4, rel=1e-4)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_fits_refuse_non_finite_samples(bad):
    held, drive = synthetic(0.01, 0.5, 0.0)
    held[5] = bad
    with pytest.raises(ValueError):
        integrator.fit_pole(held, drive)
    with pytest.raises(ValueError):
        integrator.fit_decay(held)


def test_fit_pole_refuses_unequal_records():
    held, drive = synthetic(0.01, 0.5, 0.0)
    with pytest.raises(ValueError):
        integrator.fit_pole(held, drive[:-1])


def test_growing_discharge_is_refused():
    held = 0.3 * 1.01 ** np.arange(20)
    with pytest.raises(ValueError):
        integrator.fit_decay(held)


# TRIM
def test_count_is_preset_plus_samples_beyond_the_threshold():
    stage = integrator.Integrator(0.01, 0.0)
    # 0.5 (0.99)^k > 0.375 for k = 0 ... 28
    assert trim.discharge_count(0.5, stage, 0.375, 4) == 33
    assert trim.discharge_count(-0.5, stage, -0.375, 4) == 33


def test_count_stops_at_the_ceiling():
    stage = integrator.Integrator(0.0, 0.0)
    assert trim.discharge_count(0.5, stage, 0.375, 4) == trim.COUNT_MAX


@pytest.mark.parametrize("precharge, threshold", [(0.5, -0.375), (-0.5, 0.375), (0.5, 0.0),
                                                  (np.nan, 0.375)])
def test_count_refuses_mismatched_or_missing_levels(precharge, threshold):
    with pytest.raises(ValueError):
        trim.discharge_count(precharge, integrator.Integrator(0.01, 0.0), threshold, 4)


# NOISE
def test_ktc_of_one_picofarad_at_27_c():
    assert noise.ktc_variance(1e-12, 27) == pytest.approx(1.6575e-8, rel=1e-3)
    assert noise.ktc_variance(1e-12, 85) > noise.ktc_variance(1e-12, -40)


def test_spectrum_fit_recovers_white_and_flicker():
    frequency = np.logspace(1, 8, 141)
    density = np.sqrt(1e-16 + 3e-12 / frequency)
    white, flicker, exponent = noise.fit_spectrum(frequency, density)
    assert white == pytest.approx(1e-16 + 3e-12 / 1e6, rel=1e-6)
    assert flicker == pytest.approx(3e-12, rel=0.1)
    assert exponent == pytest.approx(1.0, abs=0.05)


def test_band_power_of_flicker_alone():
    assert noise.band_power(0.0, 2e-12, 1.0, 20.0, 40e3) == pytest.approx(2e-12 * np.log(2000))
    assert noise.band_power(1e-16, 0.0, 1.0, 0.0, 40e3) == pytest.approx(4e-12)


def test_flicker_sequence_carries_its_band_power():
    rate = 5.12e6
    samples = noise.flicker_sequence(2 ** 17, rate, 1e-12, 1.0, seed=7)
    spectrum_power = np.abs(np.fft.rfft(samples)) ** 2 * 2 / (rate * samples.size)
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    band = (frequency >= 1e3) & (frequency <= 40e3)
    measured = spectrum_power[band].sum() * (frequency[1] - frequency[0])
    assert measured == pytest.approx(1e-12 * np.log(40), rel=0.2)


@pytest.mark.parametrize("density", [np.full(20, -1e-8), np.full(20, np.nan)])
def test_spectrum_fit_refuses_garbled_densities(density):
    with pytest.raises(ValueError):
        noise.fit_spectrum(np.logspace(1, 7, 20), density)


@pytest.mark.parametrize("tau", [2e-9, 8e-9])
def test_settling_tau_of_an_exponential(tau):
    time = np.linspace(0, 12 * tau, 400)
    value = 0.25 * (1 - np.exp(-time / tau)) + 0.25 * np.exp(-12.0)
    assert noise.settling_tau(time, value) == pytest.approx(tau, rel=0.02)


@pytest.mark.parametrize("value", [np.full(100, 0.25), np.r_[np.full(99, 0.25), np.nan]])
def test_settling_tau_refuses_a_flat_or_garbled_record(value):
    with pytest.raises(ValueError):
        noise.settling_tau(np.linspace(0, 1e-7, 100), value)
