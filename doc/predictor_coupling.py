"""gm1's Y12 against node 2's level, for the amplitude section of doc/predictor.md.

    build/venv/bin/python doc/predictor_coupling.py design/vdta_osc.spice tt 0.2u 1.654e6
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import kit, operating, predict  # noqa: E402

FOLDER = Path("build/predict/coupling")
OFFSETS = np.round(np.arange(-0.6, 0.6001, 0.05), 3)


def main(netlist, corner, itune, frequency):
    point = predict.corner(corner)
    netlist = predict.check_netlist(netlist)
    itune = operating.number(itune)
    iref = operating.read()["iref_nom"]
    ports = predict.measure(netlist, point, itune, iref, FOLDER)
    levels = ports.levels

    # one held copy, node 2 stepped, Y12 at one frequency each step
    lines = ["* vdta_osc Y12 against node 2's level", predict.header(point, netlist).rstrip()]
    lines += [f"Vdd vdd 0 {point.vdd:g}", f"Ven en 0 {point.vdd:g}"]
    lines += predict.held_copy(1, itune, iref, levels, "vo2")
    steps = " ".join(f"{levels['vo2'] + offset:.6g}" for offset in OFFSETS)
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale", "set appendwrite",
        f"foreach level {steps}", "alter Vh1vo2 dc = $level", f"ac lin 1 {frequency:g} {frequency:g}",
        "wrdata coupling.txt real(i(vh1vo1)) imag(i(vh1vo1))", "end", ".endc", ".end",
    ]
    (FOLDER / "coupling.txt").unlink(missing_ok=True)
    kit.run("\n".join(lines) + "\n", FOLDER, "coupling")
    data = predict.read_columns(FOLDER / "coupling.txt", 3)
    if len(data) != len(OFFSETS):
        raise SystemExit(f"{len(data)} rows for {len(OFFSETS)} offsets")

    omega = 2 * math.pi * frequency
    print(f"gm1 slope at the operating point {ports.slope() * 1e6:.3f} uS")
    for offset, (_, real, imaginary) in zip(OFFSETS, data):
        print(f"node 2 {offset:+.2f} V: Re Y12 {-real * 1e6:7.3f} uS, Im Y12 / w {-imaginary / omega * 1e15:7.2f} fF, "
              f"slope {ports.slope(offset) * 1e6:7.3f} uS")


if __name__ == "__main__":
    main(*sys.argv[1:4], float(sys.argv[4]))
