"""gm2's delay with nodes 3 and 4 held and with them on their loads, for doc/amplitude-loop.md.

The ports are measured as predict does (nodes held at their operating levels, the loop's control at
CONTROL), and the phase of the current into node 2 per volt at node 1 is read at FREQUENCY.

    build/venv/bin/python doc/loop_delay.py [NETLIST, design/vdta_osc_loop.spice by default]
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import operating, predict  # noqa: E402

FOLDER = Path("build/predict/loop_delay")
FREQUENCY = 8e6
ITUNE = 12e-6
CONTROL = 1.0
POINTS = [(corner, temp) for corner in ("tt", "slow", "fast") for temp in (0.0, 85.0)]


def delay(forward, frequency=FREQUENCY):
    """Lag of a transconductance against its own sign, in seconds."""
    return -float(np.angle(forward)) / (2 * math.pi * frequency)


def run(netlist, corner, temp):
    point = predict.corner(corner, temp)
    iref = operating.read()["iref_nom"]
    ports = predict.measure(netlist, point, ITUNE, iref, FOLDER / netlist.stem / f"{corner}_{temp:g}", control=CONTROL)
    held = ports.at(FREQUENCY)
    loaded = predict.interpolate(ports.frequency, ports.reduced(), FREQUENCY)
    return (f"| {corner} | {temp:g} | {1e12 * delay(-held[1, 0]):.0f} | {1e12 * delay(-loaded[1, 0]):.0f} "
            f"| {1e6 * abs(held[1, 3]):.2f} |")


def main(netlist):
    netlist = Path(netlist).resolve()
    print("| Corner | Temp (C) | tau2, nodes 3 and 4 held (ps) | tau2, on their loads (ps) | node 4 into node 2 (uS) |")
    print("|---|---|---|---|---|")
    with ThreadPoolExecutor(len(POINTS)) as pool:
        for line in pool.map(lambda where: run(netlist, *where), POINTS):
            print(line)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "design" / "vdta_osc_loop.spice")
