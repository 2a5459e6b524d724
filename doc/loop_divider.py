"""Lag of gm1's input dividers in the loop candidate at 4 MHz, with and without the lead capacitors,
for doc/amplitude-loop.md. Nodes 1 and 2 are held at vcm1, and each in turn carries the AC drive.

    build/venv/bin/python doc/loop_divider.py [CORNER, tt by default]
"""

import cmath
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import firstcut, kit, predict, size  # noqa: E402

NETLIST = ROOT / "design" / "vdta_osc_loop.spice"
FOLDER = Path("build/predict/loop_divider")
ITUNE = 0.94e-6
FREQUENCY = 4e6
DIVIDER = ("XRMT", "XRMB")

DECK = """* vdta_osc_loop divider taps, nodes 1 and 2 held at vcm1
{header}.include "{root}/design/operating.sp"

Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
Iref vdd iref {{iref_nom}}
Itune vdd itune {itune:g}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Eh1 h1 0 x1.vcm1 0 1
Eh2 h2 0 x1.vcm1 0 1
Vd1 vo1 h1 dc 0 ac 1
Vd2 vo2 h2 dc 0 ac 0
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let plus = (v(x1.bpd) - v(x1.vr)) / (v(x1.bp) - v(x1.vr))
print real(plus) imag(plus)
alter Vd1 ac = 0
alter Vd2 ac = 1
ac lin 1 {frequency:g} {frequency:g}
let minus = (v(x1.bmd) - v(x1.vr)) / (v(x1.bm) - v(x1.vr))
print real(minus) imag(minus)
.endc
.end
"""


def thevenin(netlist=NETLIST):
    """Resistance that the node 2 tap sees, from the drawn divider and the kit's rppd sheet at tt."""
    try:
        found = size.elements(netlist)
        parts = [found[name] for name in DIVIDER]
    except (size.SizeError, KeyError) as error:
        raise SystemExit(f"{netlist}: no node 2 divider {', '.join(DIVIDER)} ({error})") from None
    if any(part.model != "rppd" for part in parts):
        raise SystemExit(f"{netlist}: {', '.join(DIVIDER)} are not both rppd")
    upper, lower = (firstcut.CORNERS["tt"].rsh_rppd * part.l / (part.w + firstcut.RPPD_BIAS) for part in parts)
    return upper * lower / (upper + lower)


def ratios(log):
    """The two tap ratios from the printed real and imaginary parts."""
    found = {}
    for name in ("plus", "minus"):
        parts = [re.search(rf"^{part}\({name}\)\s*=\s*(\S+)", log, re.M | re.I) for part in ("real", "imag")]
        if not all(parts):
            raise SystemExit(f"no {name} ratio in the ngspice output")
        found[name] = complex(float(parts[0].group(1)), float(parts[1].group(1)))
    return found


def lag(ratio, frequency=FREQUENCY):
    """Delay of a tap behind its input, from their complex ratio; negative for a lead."""
    return -cmath.phase(ratio) / (2 * math.pi * frequency)


def main(corner):
    point = predict.corner(corner)
    folder = FOLDER / corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        copy = size.without_lead(NETLIST, folder)
    except size.SizeError as error:
        raise SystemExit(str(error)) from None
    resistance = thevenin()
    print(f"{corner}, itune {1e6 * ITUNE:g} uA, {FREQUENCY / 1e6:g} MHz")
    print(f"| netlist | tap | gain | lag (ns) | load at {resistance / 1e3:.1f} kOhm (fF) |")
    print("|---|---|---|---|---|")
    for label, netlist in (("as drawn", NETLIST), (f"without {', '.join(size.LEAD)}", copy)):
        deck = DECK.format(header=predict.header(point, netlist), root=ROOT, vdd=point.vdd, itune=ITUNE,
                           frequency=FREQUENCY)
        log = kit.run(deck, folder, "lead" if netlist == NETLIST else "no_lead")
        for tap, ratio in zip(("bpd", "bmd"), ratios(log).values()):
            delay = lag(ratio)
            print(f"| {label} | {tap} | {abs(ratio):.4f} | {1e9 * delay:.3f} | {1e15 * delay / resistance:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
