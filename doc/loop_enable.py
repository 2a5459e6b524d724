"""Settling of the amplitude loop from enable, for doc/amplitude-loop.md: every node at 0 V (uic, as in the tune
bench), en released at 1 us. f0 is taken over the last cycles of the run, and the supply current, which takes in
the iref and itune sources, over its last 10 us.

    build/venv/bin/python doc/loop_enable.py [CORNER[@TEMP][=ITUNE] ...]

Without a temperature a corner runs at its own, and without an itune at the sizer's itune for 4 MHz
(design/vdta_osc.sizes.toml).
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import bench, operating, predict, size, waveform  # noqa: E402

NETLIST = ROOT / "design" / "vdta_osc_loop.spice"
FOLDER = Path("build/predict/loop_enable")
ENABLE = 1e-6
STOP = 400e-6
BAND = 0.02
FINAL_CYCLES = 20
JOBS = 6

DECK = """* vdta_osc_loop from rest, en released at {enable:g}
{header}.include "{root}/design/operating.sp"

Vdd vdd 0 {{vdd}}
Ven en 0 PULSE(0 {{vdd}} {enable:g} 10n 10n 1 2)
Iref vdd iref {{iref_nom}}
Itune vdd itune {itune:g}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Cl1 vo1 0 50f
Cl2 vo2 0 50f
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
set num_threads=1
tran 2n {stop:g} uic
wrdata enable.txt v(vo2) v(x1.vctl) i(Vdd)
.endc
.end
"""


def cycle_amplitudes(time, value, level):
    """Half peak-to-peak of value in each cycle between rising crossings of level, and each cycle's end."""
    crossings = waveform.rising_crossings(time, value, level)
    if len(crossings) < FINAL_CYCLES + 2:
        raise waveform.NotOscillating(f"{len(crossings)} rising crossings of {level:.4g} V")
    return crossings[1:], waveform.cycle_amplitudes(time, value, crossings)


def settling(time, value, enable=ENABLE, band=BAND):
    """Time from enable until every later cycle's amplitude lies within band of the last cycles' mean.

    Returns the time and that final amplitude. The last FINAL_CYCLES cycles must lie within the band
    themselves, or the wave has not settled by the end of the run.
    """
    late = time >= time[-1] - (time[-1] - enable) / 4
    ends, amplitudes = cycle_amplitudes(time, value, float(np.mean(value[late])))
    final = float(np.mean(amplitudes[-FINAL_CYCLES:]))
    outside = np.abs(amplitudes / final - 1) > band
    if np.any(outside[-FINAL_CYCLES:]):
        raise waveform.NotOscillating(f"the last {FINAL_CYCLES} cycles leave the {100 * band:g} % band")
    last = np.nonzero(outside)[0]
    settled = ends[last[-1]] if len(last) else ends[0]
    return settled - enable, final


def frequency(time, value):
    """Mean frequency of the last FINAL_CYCLES cycles."""
    late = time >= time[-1] - (time[-1] - ENABLE) / 4
    crossings = waveform.rising_crossings(time, value, float(np.mean(value[late])))
    if len(crossings) < FINAL_CYCLES + 1:
        raise waveform.NotOscillating(f"{len(crossings)} rising crossings")
    return FINAL_CYCLES / (crossings[-1] - crossings[-1 - FINAL_CYCLES])


def run(case):
    where, _, given = case.partition("=")
    corner, _, temp = where.partition("@")
    itune = operating.number(given) if given else size.itune_for_4mhz()[corner]
    point = predict.corner(corner, float(temp) if temp else None)
    folder = FOLDER / case.replace("=", "_")
    text = DECK.format(enable=ENABLE, header=predict.header(point, NETLIST), root=ROOT, itune=itune, stop=STOP)
    path = bench.simulate(text, folder, "enable.sp", "enable.txt")
    time, vectors = waveform.read_wrdata(path, ["vo2", "vctl", "idd"])
    try:
        took, amplitude = settling(time, vectors["vo2"])
    except waveform.NotOscillating as reason:
        return f"| {corner} | {point.temp:g} | {1e6 * itune:.3g} | not settled: {reason} | | | | |"
    late = time >= time[-1] - 10e-6
    return (f"| {corner} | {point.temp:g} | {1e6 * itune:.3g} | {1e6 * took:.1f} "
            f"| {frequency(time, vectors['vo2']) / 1e6:.3f} | {amplitude:.3f} "
            f"| {float(np.mean(vectors['vctl'][late])):.3f} | {-1e6 * float(np.mean(vectors['idd'][late])):.0f} |")


def main(corners):
    print("| Corner | Temp (C) | itune (uA) | settled to 2 % after enable (us) | f0 (MHz) | Vo2 (V) | control (V) "
          "| supply (uA) |")
    print("|---|---|---|---|---|---|---|---|")
    with ThreadPoolExecutor(min(len(corners), JOBS)) as pool:
        for line in pool.map(run, corners):
            print(line)


if __name__ == "__main__":
    main(sys.argv[1:] or list(size.CORNERS))
