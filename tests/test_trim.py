import numpy as np
import pytest

from analysis import trim


def test_counts_give_known_beta():
    beta = 0.0125
    count = np.log(0.75) / np.log(1 - beta)
    assert trim.beta_from_counts(count, count) == pytest.approx(beta, rel=1e-9)
    # Averaging: unequal counts in both orders give the same estimate
    assert trim.beta_from_counts(20, 26) == trim.beta_from_counts(26, 20)
    assert trim.beta_from_counts(10, 10) > 2 * trim.beta_from_counts(20, 20) * 0.95


@pytest.mark.parametrize("counts", [(0, 20), (20, -1), (float("nan"), 20)])
def test_bad_counts_fail(counts):
    with pytest.raises(ValueError):
        trim.beta_from_counts(*counts)


def leaky_record(beta, gain=0.5, offset=1e-3, cycles=64, seed=1):
    rng = np.random.default_rng(seed)
    u = 0.1 * np.sin(2 * np.pi * np.arange(cycles) / 23)
    v1 = np.where(rng.random(cycles) > 0.5, 1.0, -1.0)
    held = np.zeros(cycles)
    for n in range(cycles - 1):
        held[n + 1] = (1 - beta) * held[n] + gain * (u[n] - v1[n] * 0.5) + offset
    return held, u, v1


def test_fit_recovers_beta_gain_and_offset():
    held, u, v1 = leaky_record(0.02)
    beta, gain, offset = trim.fit_beta(held, u, v1, 0.5)
    assert beta == pytest.approx(0.02, rel=1e-6)
    assert gain == pytest.approx(0.5, rel=1e-6)
    assert offset == pytest.approx(1e-3, rel=1e-6)


def test_fit_tells_factor_of_two_and_sign():
    for beta in (0.01, 0.02, -0.01):
        held, u, v1 = leaky_record(beta)
        assert trim.fit_beta(held, u, v1, 0.5)[0] == pytest.approx(beta, rel=1e-6)


def test_fit_refuses_garbled_records():
    held, u, v1 = leaky_record(0.02)
    with pytest.raises(ValueError):
        trim.fit_beta(held[:-1], u, v1, 0.5)
    with pytest.raises(ValueError):
        trim.fit_beta(held, u, v1 * 0.5, 0.5)
    held[3] = np.nan
    with pytest.raises(ValueError):
        trim.fit_beta(held, u, v1, 0.5)


def test_error_pct_both_directions():
    assert trim.error_pct(0.0115, 0.01) == pytest.approx(15)
    assert trim.error_pct(0.0085, 0.01) == pytest.approx(15)
    with pytest.raises(ValueError):
        trim.error_pct(0.01, 0.0)


def test_start_error_in_cycles():
    # 0.5 V decayed for 4.7 cycles at beta = 0.011 gives the level; a factor of 2 in beta
    # halves the cycles
    level = 0.5 * (1 - 0.011) ** 4.7
    assert trim.start_error_cycles(level, 0.5, 0.011) == pytest.approx(4.7, rel=1e-9)
    assert trim.start_error_cycles(level, 0.5, 0.022) == pytest.approx(4.7 / 2, rel=0.02)


@pytest.mark.parametrize("level, beta", [(0.6, 0.011), (-0.47, 0.011), (0.47, -0.01), (float("nan"), 0.011)])
def test_start_error_refuses_bad_input(level, beta):
    with pytest.raises(ValueError):
        trim.start_error_cycles(level, 0.5, beta)
