import numpy as np
import pytest

from analysis import thresholds

STEP = 1e-3


def ramp(trip, low=-6e-3, strobes=13, step=STEP):
    inputs = low + step * np.arange(strobes)
    return inputs, (inputs > trip).astype(int)


def test_trip_point_is_midpoint_of_the_change():
    inputs, decisions = ramp(2.3e-3)
    assert thresholds.trip_point(inputs, decisions, STEP * 1.05) == pytest.approx(2.5e-3)


def test_trip_point_scales_and_keeps_its_sign():
    # Twice the offset lands two steps further, and a negative trip point stays negative
    inputs, decisions = ramp(4.6e-3)
    assert thresholds.trip_point(inputs, decisions, STEP * 1.05) == pytest.approx(4.5e-3)
    inputs, decisions = ramp(-2.3e-3)
    assert thresholds.trip_point(inputs, decisions, STEP * 1.05) == pytest.approx(-2.5e-3)


def test_falling_ramp_gives_the_same_trip_point():
    inputs, decisions = ramp(2.3e-3)
    assert thresholds.trip_point(inputs[::-1], decisions[::-1], STEP * 1.05) == pytest.approx(2.5e-3)


def test_swapped_sign_fails():
    inputs, decisions = ramp(2.3e-3)
    with pytest.raises(ValueError, match="read 0 above"):
        thresholds.trip_point(inputs, 1 - decisions, STEP * 1.05)


def test_unresolved_or_outside_ramp_fails():
    inputs, decisions = ramp(2.3e-3)
    chattering = decisions.copy()
    chattering[10] = 0
    with pytest.raises(ValueError, match="change 3 times"):
        thresholds.trip_point(inputs, chattering, STEP * 1.05)
    with pytest.raises(ValueError, match="never change"):
        thresholds.trip_point(*ramp(9e-3), STEP * 1.05)
    with pytest.raises(ValueError, match="never change"):
        thresholds.trip_point(*ramp(-9e-3), STEP * 1.05)


def test_coarse_ramp_fails():
    inputs, decisions = ramp(2.3e-3, step=2 * STEP, strobes=7)
    with pytest.raises(ValueError, match="exceeds"):
        thresholds.trip_point(inputs, decisions, STEP * 1.05)


def test_missing_or_garbled_input_fails():
    inputs, decisions = ramp(2.3e-3)
    with pytest.raises(ValueError):
        thresholds.trip_point(inputs[:-1], decisions, STEP)
    with pytest.raises(ValueError):
        thresholds.trip_point([], [], STEP)
    garbled = inputs.copy()
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        thresholds.trip_point(garbled, decisions, STEP)
    with pytest.raises(ValueError):
        thresholds.trip_point(inputs, 1.8 * decisions, STEP)
    shuffled = inputs.copy()
    shuffled[[3, 4]] = shuffled[[4, 3]]
    with pytest.raises(ValueError, match="one way"):
        thresholds.trip_point(shuffled, decisions, STEP)
    with pytest.raises(ValueError):
        thresholds.trip_point(inputs, decisions, 0)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert thresholds.worst([1e-3, -3e-3, 2e-3]) == pytest.approx(3e-3)
    assert thresholds.worst([2e-3, -3e-3, 1e-3][::-1]) == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        thresholds.worst([])
    with pytest.raises(ValueError):
        thresholds.worst([1e-3, np.nan])
