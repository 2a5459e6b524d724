import math

import numpy as np
import pytest

from sizing import predict

SWEEP = np.linspace(-1.2, 1.2, 2401)


def limiter(high, low, width=0.002):
    """Current from -low to +high with a steep linear step at zero."""
    return np.clip(SWEEP / width * 0.5 * (high + low), -low, high)


def test_linear_characteristic():
    gain, shift = predict.describing(SWEEP, 7e-6 * SWEEP, 0.3)
    assert gain == pytest.approx(7e-6, rel=1e-3, abs=0)
    assert shift == pytest.approx(0.0, abs=1e-6)


def test_symmetric_hard_limiter():
    gain, _ = predict.describing(SWEEP, limiter(1.5e-6, 1.5e-6), 0.4)
    assert gain == pytest.approx(4 * 1.5e-6 / (math.pi * 0.4), rel=0.01, abs=0)


@pytest.mark.parametrize("high, low", [(1e-6, 2.3e-6), (2.3e-6, 1e-6)])
def test_asymmetric_limiter_shifts_its_level(high, low):
    amplitude = 0.4
    gain, shift = predict.describing(SWEEP, limiter(high, low), amplitude)
    duty = low / (high + low)
    assert gain == pytest.approx(2 * (high + low) * math.sin(math.pi * duty) / (math.pi * amplitude), rel=0.01, abs=0)
    assert (shift > 0) is (low > high)


def test_settled_amplitude_of_hard_limiter():
    target = 4e-6
    amplitude = predict.settled_amplitude(SWEEP, limiter(1.5e-6, 1.5e-6), target)
    assert amplitude == pytest.approx(4 * 1.5e-6 / (math.pi * target), rel=0.01, abs=0)


def test_no_amplitude_above_the_small_signal_gain():
    characteristic = 1.75e-6 * np.tanh(SWEEP / 0.25)
    assert math.isnan(predict.settled_amplitude(SWEEP, characteristic, 7.1e-6))
    assert predict.settled_amplitude(SWEEP, characteristic, 6.9e-6) < 0.1


def test_amplitude_off_the_sweep_fails():
    with pytest.raises(predict.PredictError, match="runs off"):
        predict.describing(SWEEP, limiter(1e-6, 1e-6), 1.3)


def test_rising_crossing_of_a_dead_zone_is_skipped():
    # N(A) is zero inside the dead zone, rises and falls again; only the falling crossing is stable
    dead = np.clip(np.sign(SWEEP) * np.maximum(np.abs(SWEEP) - 0.05, 0.0) * 10e-6, -1e-6, 1e-6)
    target = 3e-6
    amplitude = predict.settled_amplitude(SWEEP, dead, target)
    gain, _ = predict.describing(SWEEP, dead, amplitude)
    assert gain == pytest.approx(target, rel=1e-3, abs=0)
    assert predict.describing(SWEEP, dead, 1.05 * amplitude)[0] < target
    assert predict.describing(SWEEP, dead, 0.95 * amplitude)[0] > target
