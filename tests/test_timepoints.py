import numpy as np
import pytest

from analysis import record

PERIOD = 195.3125e-9


def test_uniform_steps_count_their_density():
    # 0.5 ns for 10 periods, then 1 ns for 30
    fine = np.arange(0, 10 * PERIOD, 0.5e-9)
    coarse = np.arange(fine[-1] + 1e-9, 40 * PERIOD, 1e-9)
    times = np.concatenate([fine, coarse])
    whole, before, after = record.timepoints_per_cycle(times, PERIOD, split=10 * PERIOD)
    assert before == pytest.approx(PERIOD / 0.5e-9, rel=0.01)
    assert after == pytest.approx(PERIOD / 1e-9, rel=0.01)
    assert whole == pytest.approx((10 * 390.6 + 30 * 195.3) / 40, rel=0.01)


def test_the_split_is_optional_and_its_order_matters():
    times = np.concatenate([np.arange(0, 4 * PERIOD, 1e-9), np.arange(4 * PERIOD, 8 * PERIOD, 0.25e-9)])
    whole, before, after = record.timepoints_per_cycle(times, PERIOD)
    assert before is None and after is None
    _, before, after = record.timepoints_per_cycle(times, PERIOD, split=4 * PERIOD)
    assert after == pytest.approx(4 * before, rel=0.02)


@pytest.mark.parametrize("times", [[], [0.0], [0.0, 1e-9, 1e-9], [0.0, np.nan, 2e-9], [[0.0, 1e-9]]])
def test_missing_or_garbled_points_fail(times):
    with pytest.raises(ValueError):
        record.timepoints_per_cycle(times, PERIOD)


def test_a_split_outside_the_run_fails():
    with pytest.raises(ValueError):
        record.timepoints_per_cycle(np.arange(0, 2 * PERIOD, 1e-9), PERIOD, split=3 * PERIOD)
    with pytest.raises(ValueError):
        record.timepoints_per_cycle(np.arange(0, 2 * PERIOD, 1e-9), 0.0)
