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


def settle(time, vo2, expected, cycles=CYCLES):
    """Check the last cycles of Vo2 and measure them."""
    if expected <= 0:
        raise ValueError("expected amplitude must be positive")
    half = time >= time[0] + 0.5 * (time[-1] - time[0])
    level = 0.5 * (vo2[half].max() + vo2[half].min())
    edges = rising_crossings(time, vo2, level)
    if len(edges) < cycles + 1:
        raise NotOscillating(f"{len(edges)} rising crossings, {cycles + 1} needed")
    edges = edges[-(cycles + 1):]

    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        if inside.sum() < 8:
            raise NotOscillating("fewer than 8 samples in a cycle")
        amplitudes.append(0.5 * (vo2[inside].max() - vo2[inside].min()))
    amplitudes = np.array(amplitudes)
    amplitude = float(amplitudes.mean())
    drift = float((amplitudes[-1] - amplitudes[0]) / amplitude)
    if amplitude < MIN_AMPLITUDE_FRACTION * expected:
        raise NotOscillating(f"amplitude {amplitude:.4g} V, below half of {expected:.4g} V")
    if abs(drift) >= MAX_DRIFT:
        raise NotOscillating(f"envelope drift {100 * drift:.2f} % over {cycles} cycles")

    grid = np.linspace(edges[0], edges[-1], 200 * cycles, endpoint=False)
    samples = np.interp(grid, time, vo2)
    centre = samples - samples.mean()
    crest = math.sqrt(float(np.mean(centre ** 2))) / amplitude
    if crest > MAX_CREST_RATIO:
        raise NotOscillating(f"flat-topped, rms {crest:.3f} of the half peak-to-peak")

    f0 = cycles / (edges[-1] - edges[0])
    return Oscillation(f0=float(f0), amplitude=amplitude, drift=drift, start=float(edges[0]), stop=float(edges[-1]))


def cycle_average(time, value, start, stop):
    """Mean of value over [start, stop], normally a whole number of periods."""
    if not start < stop:
        raise ValueError("empty window")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))
