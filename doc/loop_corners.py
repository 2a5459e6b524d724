"""The loop's settled state at 4 MHz at each corner, a transient from it, and the range of gm1 R1 that the loop
can set.

A second transient runs at itune corrected by the first run's f0 on the predicted slope, as the steady bench's
probe does; THD and the phase steps are those of the second run. The corners run at the same time, one thread each.

    build/venv/bin/python doc/loop_corners.py [NETLIST, design/vdta_osc_loop.spice by default]
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import bench, operating, predict, size, waveform  # noqa: E402

FOLDER = Path("build/predict/loop")
# predict's two itune values, either side of the sizer's itune for 4 MHz
BRACKET = (0.85, 1.15)
TARGET = 4e6
NAMES = ["vo1", "vo2", "vo3", "vo4", "vctl"]


def header(point, folder):
    path = folder / "header.sp"
    path.write_text(predict.kit.header(point.process, point.temp, point.res, point.cap) + f".param vdd={point.vdd:g}\n")
    return path.resolve()


def predicted_steps(rows, itune):
    """Adjacent steps of predict's output phases, interpolated in log itune."""
    weight = math.log(itune / rows[0].itune) / math.log(rows[1].itune / rows[0].itune)
    phases = [low + weight * (high - low) for low, high in zip(rows[0].phases, rows[1].phases)]
    order = phases + phases[:1]
    return [(order[index] - order[index + 1]) % 360 for index in range(4)]


def transient(template, point, folder, netlist, start):
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.deck(template, header(point, folder), netlist.resolve(), start)
    path = bench.simulate(text, folder, "steady.sp", "steady.txt")
    time, vectors = waveform.read_wrdata(path, NAMES)
    return time, vectors, waveform.settle(time, vectors["vo2"], start.amplitude)


def corner_row(netlist, name):
    itunes = tuple(size.itune_for_4mhz()[name] * factor for factor in BRACKET)
    iref = operating.read()["iref_nom"]
    template = (Path(__file__).resolve().parents[1] / "benches" / "steady.sp").read_text()
    point = predict.corner(name)
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    rows = predict.predict(netlist, point, list(itunes), folder / "predict")
    low, high = (bench.state(row) for row in rows)
    slope = math.log(high.f0 / low.f0) / math.log(high.itune / low.itune)
    itune = low.itune * (TARGET / low.f0) ** (1 / slope)
    start = bench.between(low, high, itune)
    settled = rows[0].scale * rows[0].model.gm1 * rows[0].model.r1
    settled += (rows[1].scale * rows[1].model.gm1 * rows[1].model.r1 - settled) * math.log(itune / low.itune) / math.log(high.itune / low.itune)
    floor, ceiling = size.gain_range(netlist, point, itune, iref, folder, TARGET, (0.0, point.vdd))

    try:
        _, _, first = transient(template, point, folder / "run", netlist, start)
        corrected = bench.between(low, high, itune * (TARGET / first.f0) ** (1 / slope))
        time, vectors, found = transient(template, point, folder / "probe", netlist, corrected)
    except waveform.NotOscillating as reason:
        return f"| {name} | {1e6 * itune:.3g} | {start.f0 / 1e6:.3f} | not settled: {reason} |" + " |" * 11
    window = (found.f0, found.start, found.stop)
    thd = waveform.thd_pct(time, vectors["vo1"], *window)
    steps = waveform.phase_steps(time, vectors, *window)
    phase = waveform.phase_error_deg(steps)
    predicted = waveform.phase_error_deg(predicted_steps(rows, corrected.itune))
    control = float(np.mean(vectors["vctl"][time >= found.start]))
    return (f"| {name} | {1e6 * itune:.3g} | {start.f0 / 1e6:.3f} | {first.f0 / 1e6:.3f} | {1e6 * corrected.itune:.3g} "
            f"| {found.f0 / 1e6:.3f} | {corrected.control:.3f} / {control:.3f} "
            f"| {corrected.amplitude:.3f} / {found.amplitude:.3f} | {settled:.2f} | {floor:.2f} | {ceiling:.2f} "
            f"| {thd:.2f} | {predicted:.2f} / {phase:.2f} | {', '.join(f'{step:.2f}' for step in steps)} "
            f"| {100 * found.drift:.2f} |")


def main(netlist):
    netlist = predict.check_netlist(netlist)
    print("| Corner | itune predicted (uA) | f0 predicted (MHz) | f0 run (MHz) | itune corrected (uA) | f0 run (MHz) "
          "| control predicted / run (V) | Vo2 predicted / run (V) | gm1 R1 settled | floor | ceiling | THD Vo1 (%) "
          "| phase error predicted / run (deg) | steps run (deg) | drift (%) |")
    print("|" + "---|" * 15)
    with ThreadPoolExecutor(len(size.CORNERS)) as pool:
        for line in pool.map(lambda name: corner_row(netlist, name), size.CORNERS):
            print(line, flush=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "design/vdta_osc_loop.spice")
