import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sizing import waveform as wf

CASES = Path(__file__).parent / "cases"
EXPECTED = 0.35
F0 = 1e6
OUTPUTS = ["vo1", "vo2", "vo3", "vo4"]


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


def test_clipped_in_the_middle():
    with pytest.raises(wf.NotOscillating, match="flat-topped in cycle 5 of 10"):
        settle("clipped_middle.txt")


def test_one_clipped_cycle_either_side_of_the_crest_limit():
    assert settle("crest_0p749.txt").amplitude == pytest.approx(EXPECTED, rel=0.01)
    with pytest.raises(wf.NotOscillating, match="cycle 5 of 10, rms 0.753"):
        settle("crest_0p753.txt")


@pytest.mark.parametrize("expected", [0.0, -0.35, float("nan"), float("inf")])
def test_expected_amplitude_must_be_positive(expected):
    time, vectors = wf.read_wrdata(CASES / "settled.txt", ["vo2"])
    with pytest.raises(ValueError, match="not positive"):
        wf.settle(time, vectors["vo2"], expected)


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


def distorted(thd, cycles=10, points=2000):
    """A 1 MHz sine on 1.65 V with second and third harmonics that give thd percent."""
    time = np.linspace(0, cycles / F0, cycles * points + 1)
    angle = 2 * np.pi * F0 * time
    distortion = thd / 100 * EXPECTED
    harmonics = 0.6 * distortion * np.sin(2 * angle + 0.5) + 0.8 * distortion * np.cos(3 * angle)
    value = 1.65 + EXPECTED * np.sin(angle) + harmonics
    return time, value


@pytest.mark.parametrize("thd", [2.9, 3.1])
def test_thd_either_side_of_3_pct(thd):
    time, value = distorted(thd)
    amplitudes = wf.harmonics(time, value, F0, 2e-6, 10e-6)
    assert len(amplitudes) == 9
    assert amplitudes[:3] == pytest.approx([EXPECTED, 0.006 * thd * EXPECTED, 0.008 * thd * EXPECTED], rel=1e-3, abs=0)
    assert wf.thd_pct(time, value, F0, 2e-6, 10e-6) == pytest.approx(thd, rel=0, abs=0.01)


@pytest.mark.parametrize(
    "start, stop, f0, message",
    [
        (0.0, 2.5e-6, F0, "whole number of cycles"),
        (0.0, 0.5e-6, F0, "whole number of cycles"),
        (5e-6, 11e-6, F0, "outside"),
        (0.0, 2e-6, 0.0, "not positive"),
    ],
)
def test_bad_windows(start, stop, f0, message):
    time, value = distorted(2.9)
    with pytest.raises(wf.WaveformError, match=message):
        wf.harmonics(time, value, f0, start, stop)


def test_one_cycle_window():
    time, value = distorted(2.9)
    amplitudes = wf.harmonics(time, value, F0, 3e-6, 4e-6)
    assert amplitudes[:3] == pytest.approx([EXPECTED, 0.006 * 2.9 * EXPECTED, 0.008 * 2.9 * EXPECTED], rel=1e-3, abs=0)


def test_window_far_under_one_cycle():
    # 0.0005 periods lies within the whole-cycle tolerance of zero cycles
    time, value = distorted(2.9)
    with pytest.raises(wf.WaveformError, match="whole number of cycles"):
        wf.harmonics(time, value, F0, 3e-6, 3e-6 + 0.5e-9)


def test_flat_line_has_no_fundamental():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(wf.WaveformError, match="fundamental"):
        wf.thd_pct(time, np.full_like(time, 1.65), F0, 0.0, 4e-6)


def four_phase(steps, cycles=10, points=2000):
    time = np.linspace(0, cycles / F0, cycles * points + 1)
    lags = np.radians(np.concatenate([[0.0], np.cumsum(steps[:3])]))
    vectors = {name: 1.65 + EXPECTED * np.sin(2 * np.pi * F0 * time - lag) for name, lag in zip(OUTPUTS, lags)}
    return time, vectors


@pytest.mark.parametrize(
    "steps, error",
    [
        ([86.9, 91.1, 91.0, 91.0], 3.1),
        ([91.0, 91.0, 91.1, 86.9], 3.1),
        ([87.1, 90.9, 91.0, 91.0], 2.9),
        ([91.0, 91.0, 90.9, 87.1], 2.9),
        ([93.1, 89.0, 89.0, 88.9], 3.1),
        ([89.0, 89.0, 88.9, 93.1], 3.1),
    ],
)
def test_phase_steps(steps, error):
    time, vectors = four_phase(steps)
    measured = wf.phase_steps(time, vectors, F0, 1e-6, 9e-6)
    assert measured == pytest.approx(steps, rel=0, abs=1e-3)
    assert sum(measured) == pytest.approx(360.0, rel=0, abs=1e-9)
    assert wf.phase_error_deg(measured) == pytest.approx(error, rel=0, abs=1e-3)


def test_ideal_four_phase():
    time, vectors = four_phase([90.0, 90.0, 90.0, 90.0])
    assert wf.phase_steps(time, vectors, F0, 0.0, 10e-6) == pytest.approx([90.0] * 4, rel=0, abs=1e-6)


@pytest.mark.parametrize("steps", [[], [90.0, float("nan"), 90.0, 90.0], [float("nan"), 93.0]])
def test_phase_error_of_bad_steps(steps):
    with pytest.raises(ValueError):
        wf.phase_error_deg(steps)


@pytest.mark.parametrize("name, message", [("garbled_four.txt", "volts"), ("missing.txt", "no such waveform")])
def test_bad_four_phase_files(name, message):
    with pytest.raises(wf.WaveformError, match=message):
        wf.read_wrdata(CASES / name, OUTPUTS)


DISTORTED_DECK = """\
sine on 1.65 V with second and third harmonics
V1 a 0 SIN(1.65 0.35 1MEG)
V2 b a SIN(0 6.09m 2MEG 0 0 30)
V3 out b SIN(0 8.12m 3MEG 0 0 -45)
R1 out 0 1k
.tran 1n 10u 0 1n
.control
set num_threads=1
run
fourier 1MEG v(out)
wrdata out.txt v(out)
.endc
.end
"""


def test_thd_against_ngspice_fourier(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "distorted.sp").write_text(DISTORTED_DECK)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(
        ["ngspice", "-b", "distorted.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120
    )
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"THD:\s*([-+\d.eE]+)\s*%", done.stdout)
    assert found, done.stdout

    # ngspice takes only the last period, and we take all ten because the waveform repeats exactly
    time, vectors = wf.read_wrdata(tmp_path / "out.txt", ["out"])
    assert wf.thd_pct(time, vectors["out"], F0, 0.0, 10e-6) == pytest.approx(float(found.group(1)), rel=0.02, abs=0)
