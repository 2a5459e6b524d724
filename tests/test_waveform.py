from pathlib import Path

import numpy as np
import pytest

from sizing import waveform as wf

CASES = Path(__file__).parent / "cases"
EXPECTED = 0.35


def settle(name):
    time, vectors = wf.read_wrdata(CASES / name, ["vo2"])
    return wf.settle(time, vectors["vo2"], EXPECTED)


def test_settled_sine():
    result = settle("settled.txt")
    assert result.f0 == pytest.approx(1e6, rel=1e-4)
    assert result.amplitude == pytest.approx(EXPECTED, rel=0.01)
    assert abs(result.drift) < 1e-3


def test_drift_just_inside():
    assert settle("drift_1p9.txt").drift == pytest.approx(0.019, abs=0.001)


@pytest.mark.parametrize("name", ["drift_2p1.txt", "drift_minus_2p1.txt"])
def test_drift_just_outside(name):
    with pytest.raises(wf.NotOscillating, match="drift"):
        settle(name)


def test_amplitude_edges():
    assert settle("amplitude_0p51.txt").amplitude == pytest.approx(0.51 * EXPECTED, rel=0.01)
    with pytest.raises(wf.NotOscillating, match="amplitude"):
        settle("amplitude_0p49.txt")


@pytest.mark.parametrize("name", ["dying.txt", "growing.txt"])
def test_dying_and_growing(name):
    with pytest.raises(wf.NotOscillating):
        settle(name)


def test_clipped():
    with pytest.raises(wf.NotOscillating, match="flat"):
        settle("clipped.txt")


def test_dead_line():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(wf.NotOscillating, match="crossings"):
        wf.settle(time, np.full_like(time, 1.65), EXPECTED)


@pytest.mark.parametrize("name", ["garbled.txt", "three_columns.txt", "missing.txt"])
def test_bad_files(name):
    with pytest.raises(wf.WaveformError):
        wf.read_wrdata(CASES / name, ["vo2"])


def test_cycle_average_of_offset_sine():
    time = np.linspace(0, 3e-6, 3001)
    value = 2.0 + np.sin(2 * np.pi * 1e6 * time)
    assert wf.cycle_average(time, value, 0.0, 3e-6) == pytest.approx(2.0, abs=1e-4)
    with pytest.raises(ValueError):
        wf.cycle_average(time, value, 1e-6, 1e-6)
