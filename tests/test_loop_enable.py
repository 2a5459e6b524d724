"""Settling time of doc/loop_enable.py on waves of known envelope."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sizing import waveform

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_enable", ROOT / "doc" / "loop_enable.py")
loop_enable = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_enable)

F0 = 4e6
ENABLE = 1e-6
STEP = 2.5e-9


def wave(envelope, stop=60e-6):
    time = np.arange(0.0, stop, STEP)
    after = np.clip(time - ENABLE, 0.0, None)
    return time, 1.65 + envelope(after) * np.sin(2 * math.pi * F0 * after)


def test_exponential_envelope():
    # 2 % of the final amplitude is reached tau ln 50 after enable
    tau = 5e-6
    time, value = wave(lambda t: 0.35 * (1 - np.exp(-t / tau)))
    took, amplitude = loop_enable.settling(time, value, ENABLE)
    assert took == pytest.approx(tau * math.log(50), abs=1 / F0)
    assert amplitude == pytest.approx(0.35, rel=1e-3)


def bump(height, at=30e-6):
    """Amplitude 0.35 V with one cycle at height times that, starting at at after enable."""
    return lambda t: 0.35 * np.where((t >= at) & (t < at + 1 / F0), height, 1.0)


@pytest.mark.parametrize("height", [1.021, 0.979])
def test_one_cycle_just_outside_the_band(height):
    time, value = wave(bump(height))
    took, _ = loop_enable.settling(time, value, ENABLE)
    assert took == pytest.approx(30e-6 + 1 / F0, abs=0.1 / F0)


@pytest.mark.parametrize("height", [1.019, 0.981])
def test_one_cycle_just_inside_the_band(height):
    time, value = wave(bump(height))
    took, _ = loop_enable.settling(time, value, ENABLE)
    assert took < 1e-6


def test_growing_to_the_end_fails():
    time, value = wave(lambda t: 0.35 * (1 + 0.05 * t / 1e-6))
    with pytest.raises(waveform.NotOscillating, match="leave the 2 % band"):
        loop_enable.settling(time, value, ENABLE)


def test_dead_line_fails():
    time = np.arange(0.0, 60e-6, STEP)
    with pytest.raises(waveform.NotOscillating, match="rising crossings"):
        loop_enable.settling(time, np.full_like(time, 1.65), ENABLE)


def test_frequency_of_the_last_cycles():
    time, value = wave(lambda t: 0.35 + 0 * t)
    assert loop_enable.frequency(time, value) == pytest.approx(F0, rel=1e-4)


def test_frequency_needs_the_cycles():
    time, value = wave(lambda t: 0.35 * (t < 2e-6))
    with pytest.raises(waveform.NotOscillating, match="rising crossings"):
        loop_enable.frequency(time, value)
