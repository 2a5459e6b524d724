"""Oscillation guard and cycle measurements on ngspice wrdata files.

A bench figure is only taken from a waveform that has settled: Vo2 at least
half its expected amplitude, its envelope drifting by under 2 % over the last
ten cycles, and no flat tops. Everything else raises, so that the bench prints
nan and the row fails.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CYCLES = 10
MAX_DRIFT = 0.02
MIN_AMPLITUDE_FRACTION = 0.5
# rms over half peak-to-peak: 0.707 for a sine, 0.75 for a sine clipped at 92 % of its peak, 1 for a square
MAX_CREST_RATIO = 0.75
SAMPLES_PER_CYCLE = 256
WHOLE_CYCLE_TOLERANCE = 1e-3


class WaveformError(ValueError):
    """The waveform file is missing, garbled or too short."""


class NotOscillating(ValueError):
    """The waveform does not show a settled oscillation."""


@dataclass(frozen=True)
class Oscillation:
    f0: float
    amplitude: float
    drift: float
    start: float
    stop: float


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors into time and a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    if len(rows) < 3:
        raise WaveformError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise WaveformError(f"{path}: the time columns differ")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_crossings(time, value, level):
    """Times at which value rises through level, interpolated."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_amplitudes(time, value, edges):
    """Half peak-to-peak of value in each cycle between successive edges."""
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        if inside.sum() < 8:
            raise NotOscillating("fewer than 8 samples in a cycle")
        amplitudes.append(0.5 * (value[inside].max() - value[inside].min()))
    return np.array(amplitudes)


def settle(time, vo2, expected, cycles=CYCLES):
    """Check the last cycles of Vo2 and measure them."""
    # nan <= 0 is false, so the test is written to refuse nan as well
    if not (math.isfinite(expected) and expected > 0):
        raise ValueError(f"expected amplitude {expected!r} V is not positive")
    half = time >= time[0] + 0.5 * (time[-1] - time[0])
    level = 0.5 * (vo2[half].max() + vo2[half].min())
    edges = rising_crossings(time, vo2, level)
    if len(edges) < cycles + 1:
        raise NotOscillating(f"{len(edges)} rising crossings, {cycles + 1} needed")
    edges = edges[-(cycles + 1):]

    amplitudes = cycle_amplitudes(time, vo2, edges)
    amplitude = float(amplitudes.mean())
    drift = float((amplitudes[-1] - amplitudes[0]) / amplitude)
    if amplitude < MIN_AMPLITUDE_FRACTION * expected:
        raise NotOscillating(f"amplitude {amplitude:.4g} V, below half of {expected:.4g} V")
    if abs(drift) >= MAX_DRIFT:
        raise NotOscillating(f"envelope drift {100 * drift:.2f} % over {cycles} cycles")

    # each cycle on its own, so that a few clipped cycles are not averaged away
    for number, (start, stop, half) in enumerate(zip(edges[:-1], edges[1:], amplitudes), 1):
        samples = np.interp(np.linspace(start, stop, 200, endpoint=False), time, vo2)
        crest = math.sqrt(float(np.mean((samples - samples.mean()) ** 2))) / half
        if crest > MAX_CREST_RATIO:
            raise NotOscillating(f"flat-topped in cycle {number} of {cycles}, rms {crest:.3f} of the half peak-to-peak")

    f0 = cycles / (edges[-1] - edges[0])
    return Oscillation(f0=float(f0), amplitude=amplitude, drift=drift, start=float(edges[0]), stop=float(edges[-1]))


def cycle_average(time, value, start, stop):
    """Mean of value over [start, stop], normally a whole number of periods."""
    if not start < stop:
        raise ValueError("empty window")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def fourier_terms(time, value, f0, start, stop, count=9):
    """Complex peak amplitudes of harmonics 1..count over a whole-cycle window."""
    if not (math.isfinite(f0) and f0 > 0):
        raise WaveformError(f"fundamental frequency {f0!r} is not positive")
    if not 1 <= count < SAMPLES_PER_CYCLE // 2:
        raise ValueError(f"{count} harmonics, 1 to {SAMPLES_PER_CYCLE // 2 - 1} allowed")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:.6g} to {stop:.6g} s is empty or outside {time[0]:.6g} to {time[-1]:.6g} s")
    cycles = (stop - start) * f0
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_CYCLE_TOLERANCE:
        raise WaveformError(f"window of {cycles:.4f} periods is not a whole number of cycles")

    points = SAMPLES_PER_CYCLE * whole
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)

    # angle from the grid index, to keep the harmonics orthogonal in a window a little off whole cycles
    angle = 2 * np.pi * whole * np.arange(points) / points
    terms = np.array([2 * np.mean(samples * np.exp(-1j * harmonic * angle)) for harmonic in range(1, count + 1)])
    if not abs(terms[0]) > 1e-9 * max(float(np.max(np.abs(samples))), 1e-300):
        raise WaveformError("the fundamental is zero")
    return terms


def harmonics(time, value, f0, start, stop, count=9):
    """Peak amplitudes of harmonics 1..count of value over [start, stop]."""
    return np.abs(fourier_terms(time, value, f0, start, stop, count))


def thd_pct(time, value, f0, start, stop, count=9):
    """Total harmonic distortion in percent of the fundamental."""
    amplitudes = harmonics(time, value, f0, start, stop, count)
    return float(100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0])


def phase_steps(time, vectors, f0, start, stop, order=("vo1", "vo2", "vo3", "vo4")):
    """Adjacent lags in degrees, order[1] behind order[0] first and order[0] behind the last output at the end."""
    phases = []
    for name in order:
        if name not in vectors:
            raise WaveformError(f"no vector {name}")
        phases.append(math.degrees(np.angle(fourier_terms(time, vectors[name], f0, start, stop, count=1)[0])))

    steps = []
    for index, phase in enumerate(phases):
        step = (phase - phases[(index + 1) % len(phases)]) % 360.0
        # a lag a rounding error below zero wraps to exactly 360.0
        steps.append(0.0 if step == 360.0 else step)
    return steps


def phase_error_deg(steps):
    """Largest departure of a phase step from 90 degrees."""
    steps = [float(step) for step in steps]
    if not steps:
        raise ValueError("no phase steps")
    if not all(math.isfinite(step) for step in steps):
        raise ValueError(f"phase steps {steps} are not all finite")
    return max(abs(step - 90.0) for step in steps)
