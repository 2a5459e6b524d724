"""Steady-state bench: phase steps, THD and Vo1 amplitude at 4 MHz, started from the predicted loop state."""

import fcntl
import hashlib
import json
import math
import os
import sys
import tempfile
from dataclasses import asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import bench, kit, operating, predict, size, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "steady.sp"
SOURCES = (
    ROOT / "sizing" / "predict.py", ROOT / "sizing" / "bench.py", ROOT / "sizing" / "kit.py",
    ROOT / "design" / "operating.sp",
)
CACHE = Path("build/steady")

TARGET = 4e6
TOLERANCE = 0.01
BRACKET = (0.8, 1.25)
HARMONICS = 9

NAMES = [*bench.OUTPUTS, "vctl"]
FIGURES = [
    "phase_error_deg", "thd_pct", "vo1_peak_mv", "f0_mhz", "itune_ua", "drift_pct", "vo2_peak_v",
    "predicted_vo2_peak_v", "step1_deg", "step2_deg", "step3_deg", "step4_deg", "probes",
]


# itune for 4 MHz

def slope(first, second):
    """d log f0 / d log itune between two predicted states."""
    return math.log(second.f0 / first.f0) / math.log(second.itune / first.itune)


def aim(first, second, frequency=TARGET):
    """itune for frequency on the straight line through both states in log f0 against log itune."""
    return first.itune * (frequency / first.f0) ** (1 / slope(first, second))


def rising(low, high):
    if not (low.itune < high.itune and high.f0 > low.f0 > 0):
        raise bench.BenchError(
            f"predicted f0 does not rise with itune ({low.f0 / 1e6:.4g} MHz at {1e6 * low.itune:.3g} uA, "
            f"{high.f0 / 1e6:.4g} MHz at {1e6 * high.itune:.3g} uA)")


def bracket(predictor, guess, limits):
    """Two predicted states whose f0 lie either side of 4 MHz, with one widening step if needed."""
    low, high = predictor([guess * BRACKET[0], guess * BRACKET[1]])
    rising(low, high)
    if low.f0 <= TARGET <= high.f0:
        return low, high

    # the new point lands one bracket step past the log-log estimate, and the nearer old point stays
    below = TARGET < low.f0
    estimate = aim(low, high) * (BRACKET[0] if below else BRACKET[1])
    estimate = min(max(estimate, limits[0]), limits[1])
    (extra,) = predictor([estimate])
    low, high = (extra, low) if below else (high, extra)
    rising(low, high)
    if not low.f0 <= TARGET <= high.f0:
        raise bench.BenchError(
            f"4 MHz lies outside the predicted {low.f0 / 1e6:.4g} to {high.f0 / 1e6:.4g} MHz "
            f"for itune {1e6 * low.itune:.3g} to {1e6 * high.itune:.3g} uA")
    return low, high


def guess(corner):
    """The sizer's itune for 4 MHz at a corner, where the bracket starts."""
    found = size.itune_for_4mhz()
    if corner not in found:
        raise bench.BenchError(f"no starting itune for corner {corner}")
    return found[corner]


def predictor(netlist, point, folder):
    """predict on this netlist, each call in its own folder."""
    calls = []

    def run(itunes):
        calls.append(itunes)
        rows = predict.predict(netlist, point, itunes, Path(folder) / f"predict_{len(calls)}")
        return [bench.state(row) for row in rows]

    return run


# cached prediction

def cache_key(netlist, point):
    digest = hashlib.sha256(repr(point).encode())
    for path in (netlist, *SOURCES):
        digest.update(Path(path).read_bytes())
    return f"{point.name}_{point.temp:g}_{digest.hexdigest()[:16]}"


def load(path, key):
    """The states or the failure cached for key, or None when the file is missing, stale or garbled."""
    try:
        found = json.loads(path.read_text())
        if found["key"] != key:
            return None
        if "error" in found:
            return bench.BenchError(found["error"])
        return tuple(bench.State(**item) for item in found["states"])
    except (OSError, ValueError, KeyError, TypeError):
        return None


def store(path, key, found):
    if isinstance(found, Exception):
        content = {"key": key, "error": str(found)}
    else:
        content = {"key": key, "states": [asdict(item) for item in found]}
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    with os.fdopen(handle, "w") as file:
        json.dump(content, file, indent=1)
    os.replace(temporary, path)


def cached(key, compute, folder=CACHE):
    """compute() once for key, while the other mismatch samples wait on the lock.

    A prediction that finds no itune is cached too, so that thirty samples do not repeat it one after another.
    An ngspice failure is not, because it may not recur.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = load(path, key)
        if found is None:
            try:
                found = tuple(compute())
            except (bench.BenchError, predict.PredictError) as error:
                found = bench.BenchError(str(error))
            store(path, key, found)
    if isinstance(found, Exception):
        raise found
    return found


# figures

def figures(path, start):
    time, vectors = waveform.read_wrdata(path, NAMES)
    oscillation = waveform.settle(time, vectors["vo2"], start.amplitude)
    window = (oscillation.f0, oscillation.start, oscillation.stop)
    steps = waveform.phase_steps(time, vectors, *window)
    vo1 = waveform.harmonics(time, vectors["vo1"], *window, count=HARMONICS)
    return {
        "phase_error_deg": waveform.phase_error_deg(steps),
        "thd_pct": waveform.thd_pct(time, vectors["vo1"], *window, count=HARMONICS),
        "vo1_peak_mv": 1e3 * float(vo1[0]),
        "f0_mhz": oscillation.f0 / 1e6,
        "itune_ua": 1e6 * start.itune,
        "drift_pct": 100 * oscillation.drift,
        "vo2_peak_v": oscillation.amplitude,
        "predicted_vo2_peak_v": start.amplitude,
        **{f"step{index}_deg": step for index, step in enumerate(steps, 1)},
    }


def steady(run, low, high, sample):
    """Figures at the predicted itune, or after one probe when f0 is more than 1 % off 4 MHz.

    run(state, name) simulates from state and returns its waveform. A mismatch sample never probes.
    """
    start = bench.between(low, high, aim(low, high))
    values = figures(run(start, "."), start)
    probes = 0
    error = values["f0_mhz"] * 1e6 / TARGET - 1
    if not sample and abs(error) > TOLERANCE:
        itune = start.itune * (1 + error) ** (-1 / slope(low, high))
        start = bench.between(low, high, itune)
        try:
            values = figures(run(start, "probe"), start)
        except waveform.NotOscillating as reason:
            raise waveform.NotOscillating(f"probe at {1e6 * itune:.4g} uA: {reason}") from None
        probes = 1
    return dict(values, probes=probes)


def report(values):
    for name in FIGURES:
        print(f"{name} = {values.get(name, math.nan):.6g}")


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        sys.exit(f"steady: {name} is not set")
    return value


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    header = Path(setting("SIGNOFF_HEADER"))
    try:
        point = predict.corner(setting("SIGNOFF_CORNER"), float(setting("SIGNOFF_TEMP")))
    except (predict.PredictError, ValueError) as error:
        sys.exit(f"steady: {error}")
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())

    if not predict.has_loop(netlist):
        print("predict: the cell has no amplitude loop, so there is no state to start from")
        report({})
        return 0

    # a mismatch sample reads the typical prediction that the corner run or the first sample left
    try:
        tuning = operating.read()
        limits = (tuning["itune_low"], tuning["itune_high"])
        compute = predictor(netlist, point, folder)
        low, high = cached(cache_key(netlist, point), lambda: bracket(compute, guess(point.name), limits))
    except (bench.BenchError, predict.PredictError, size.SizeError) as error:
        print(f"predict: {error}")
        report({})
        return 0

    template = DECK.read_text()

    def run(start, name):
        return bench.simulate(bench.deck(template, header, netlist, start), folder / name, "steady.sp", "steady.txt")

    try:
        values = steady(run, low, high, sample)
    except waveform.NotOscillating as error:
        print(f"guard: {error}")
        values = {}
    report(values)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.SpiceError, waveform.WaveformError) as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
