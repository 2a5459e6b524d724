"""Balance of the z node in the loop candidate: the cell's current into node 1 with nodes 1 and 2 held at vcm1
and the control held, for doc/amplitude-loop.md.

    build/venv/bin/python doc/loop_balance.py [CORNER, tt by default]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import kit, predict  # noqa: E402

NETLIST = ROOT / "design" / "vdta_osc_loop.spice"
ITUNE = 0.94e-6
CONTROLS = (0.0, 0.5, 1.0, 1.5, 2.0)

DECK = """* vdta_osc_loop z balance, nodes 1 and 2 held at vcm1
{header}.include "{root}/design/operating.sp"

Vdd vdd 0 {vdd:g}
Ven en 0 {vdd:g}
Iref vdd iref {{iref_nom}}
Itune vdd itune {itune:g}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Eh1 vo1 0 x1.vcm1 0 1
Eh2 vo2 0 x1.vcm1 0 1
Vc x1.vctl 0 dc 0
Cl3 vo3 0 50f
Cl4 vo4 0 50f

.control
set num_threads=1
{runs}.endc
.end
"""

RUN = """alter Vc dc = {control:g}
op
let control_{index} = {control:g}
let node1_{index} = i(Eh1)
print control_{index} node1_{index}
"""


def main(corner):
    point = predict.corner(corner)
    runs = "".join(RUN.format(control=control, index=index) for index, control in enumerate(CONTROLS))
    deck = DECK.format(header=predict.header(point, NETLIST), vdd=point.vdd, root=ROOT, itune=ITUNE, runs=runs)
    found = kit.values(kit.run(deck, Path("build/predict/loop_balance") / corner, "balance"))
    print(f"{corner}, itune {1e6 * ITUNE:g} uA: cell's current into node 1")
    print("| control (V) | current (nA) |")
    print("|---|---|")
    for index, control in enumerate(CONTROLS):
        print(f"| {control:g} | {1e9 * found[f'node1_{index}']:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tt")
