"""Supply settling estimate tests."""

import math

import numpy as np
import pytest

from sonde.settle import movement_over_last_time_constant


@pytest.mark.parametrize("tau", [50e-6, 200e-6])
def test_exponential(tau):
    print(f"exponential with tau {tau * 1e6:g} us and 40 mV to go, judged over two to four time constants")
    time = np.linspace(0, 5 * tau, 20001)
    wave = 0.62 + 0.04 * np.exp(-time / tau)
    movement, estimate = movement_over_last_time_constant(time, wave, 2 * tau, 4 * tau)
    left = 0.04 * math.exp(-4)
    assert estimate == pytest.approx(tau, rel=1e-3)
    assert movement == pytest.approx(left * (math.e - 1), rel=1e-3)


def test_slow_decay_is_not_settled():
    print("a decay much slower than the window moves far over its time constant")
    time = np.linspace(0, 1e-3, 1001)
    wave = 0.6 + 0.1 * np.exp(-time / 5e-3)
    movement, _ = movement_over_last_time_constant(time, wave, 0.5e-3, 1e-3)
    assert movement > 2e-3


def test_ramp_is_not_settled():
    print("a ramp never settles")
    time = np.linspace(0, 1e-3, 101)
    movement, tau = movement_over_last_time_constant(time, 0.6 + 10 * time, 0, 1e-3)
    assert movement == math.inf and tau is None


def test_flat_is_settled():
    print("a flat supply moves by nothing")
    time = np.linspace(0, 1e-3, 101)
    movement, tau = movement_over_last_time_constant(time, np.full_like(time, 0.63), 0, 1e-3)
    assert movement == 0 and tau is None


def test_bad_input_raises():
    print("short, non-finite and out-of-window inputs raise")
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError):
        movement_over_last_time_constant(time[:2], time[:2], 0, 1e-4)
    wave = np.full_like(time, 0.6)
    wave[50] = np.nan
    with pytest.raises(ValueError):
        movement_over_last_time_constant(time, wave, 0, 1e-3)
    with pytest.raises(ValueError):
        movement_over_last_time_constant(time, np.full_like(time, 0.6), 0, 2e-3)
