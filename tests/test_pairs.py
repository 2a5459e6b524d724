from pathlib import Path

import pytest

from sizing import gmid, kit
from tests.test_benches import sim

ROOT = Path(__file__).resolve().parents[1]
ITUNE = 3e-6
IREF = 5e-6
NODES = ("t2", "da", "db", "ta", "fa", "bm", "vcm1")
DEVICES = {"xmna1": "nmos", "xmnb1": "nmos", "xmq1a1": "pmos", "xmq2a1": "pmos", "xmfm": "nmos"}


def operating_point(folder):
    """Node voltages of the schematic as the delay bench biases it: every output held at vdd/2, itune = 3 uA."""
    deck = f"""* vdta_osc node voltages for the pair look-ups
{kit.header("tt", 27, res="typ", cap="typ")}.include {ROOT / "design" / "vdta_osc.spice"}
Vdd vdd 0 3.3
Ven en 0 3.3
Iref vdd iref {IREF:g}
Itune vdd itune {ITUNE:g}
X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc
Vh1 vo1 0 dc 1.65 ac 1
Vh2 vo2 0 1.65
Vh3 vo3 0 1.65
Vh4 vo4 0 1.65
.control
op
{chr(10).join(f"let v_{node} = v(x1.{node})" for node in NODES)}
{chr(10).join(f"let i_{name} = @n.x1.{name}.nsg13_hv_{kind}[ids]" for name, kind in DEVICES.items())}
{chr(10).join(f"let g_{name} = @n.x1.{name}.nsg13_hv_{kind}[gm]" for name, kind in DEVICES.items())}
print {" ".join(f"v_{node}" for node in NODES)}
print {" ".join(f"i_{name}" for name in DEVICES)}
print {" ".join(f"g_{name}" for name in DEVICES)}
ac lin 1 1k 1k
let gm2_1khz_us = mag(i(Vh2)) * 1e6
let vcm1_per_v = mag(v(x1.vcm1))
let db_per_v = mag(v(x1.db))
let t2_per_v = mag(v(x1.t2))
print gm2_1khz_us vcm1_per_v db_per_v t2_per_v
.endc
.end
"""
    found = kit.values(kit.run(deck, folder))
    voltages = {name: found[f"v_{name}"] for name in NODES}
    voltages.update({name: found[name] for name in ("gm2_1khz_us", "vcm1_per_v", "db_per_v", "t2_per_v")})
    return voltages, {name: found[f"i_{name}"] for name in DEVICES}, {name: found[f"g_{name}"] for name in DEVICES}


def side(table, current, width, vds, vsb):
    vgs = table.vgs_for_id(current / width, 0.5, vds, vsb)
    point = table.point(0.5, vgs, vds, vsb)
    gm = point.gm_id * current
    return gm, gm * point.values["GMB"] / point.values["GM"], point.values["GDS"] * width


def pair_output(driven, output):
    """Output current of a pair per volt on one gate, the other gate and the tail at AC ground."""
    (gm_a, gmb_a, _), (gm_b, gmb_b, _) = driven, output
    return (gm_b + gmb_b) * gm_a / (gm_a + gmb_a + gm_b + gmb_b)


# per device, from the mirror ratios: tail2 = 20 itune, tail1 = 3/5 iref, follower 4/5 iref
DESIGN = {"xmna1": 5 * ITUNE, "xmnb1": 5 * ITUNE, "xmq1a1": 0.15 * IREF, "xmq2a1": 0.15 * IREF, "xmfm": 0.8 * IREF}


def pair_figures(v, current, *_):
    """gm2 and gm1 from the tables; current holds the side currents, two devices a side, and the follower's."""
    nmos = gmid.load("sg13_hv_nmos", "tt", 27)
    pmos = gmid.load("sg13_hv_pmos", "tt", 27)

    # gm2: 2 x 50 um a side, x+ from the b side
    driven_gm2 = side(nmos, 2 * current["xmna1"], 100, v["da"] - v["t2"], v["t2"])
    gm2 = pair_output(driven_gm2, side(nmos, 2 * current["xmnb1"], 100, v["db"] - v["t2"], v["t2"]))

    # gm1: 2 x 3 um a side, z from the side that folds into fa, driven through a 4 um follower
    driven = side(pmos, 2 * current["xmq1a1"], 6, v["ta"], 0.0)
    pair = pair_output(driven, side(pmos, 2 * current["xmq2a1"], 6, v["ta"] - v["fa"], 0.0))
    gm_f, gmb_f, gds_f = side(nmos, current["xmfm"], 4, 3.3 - v["bm"], v["bm"])
    sink = nmos.point(2.0, nmos.vgs_for_id(0.8 * IREF / 8, 2.0, v["bm"]), v["bm"])
    follower = gm_f / (gm_f + gmb_f + gds_f + sink.values["GDS"] * 8)
    sides = {"xmna1": driven_gm2[0], "xmq1a1": driven[0], "xmfm": gm_f}
    return {"gm2_us": gm2 * 1e6, "gm1_pair_us": pair * 1e6, "follower": follower, "gm1_us": follower * pair * 1e6}, sides


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return operating_point(tmp_path_factory.mktemp("op"))


@pytest.fixture(scope="module")
def bench():
    return sim("delay")


def test_gm2_from_design_currents(schematic, bench):
    figures, _ = pair_figures(schematic[0], DESIGN)
    assert figures["gm2_us"] == pytest.approx(bench["gm2_us"], rel=0.05, abs=0)


def test_gm1_from_operating_currents(schematic, bench):
    figures, _ = pair_figures(*schematic)
    assert figures["gm1_us"] == pytest.approx(bench["gm1_us"], rel=0.05, abs=0)


@pytest.mark.parametrize("device, side", [("xmna1", 2), ("xmq1a1", 2), ("xmfm", 1)])
def test_side_gm_against_the_devices(schematic, device, side):
    _, sides = pair_figures(*schematic)
    assert sides[device] == pytest.approx(side * schematic[2][device], rel=0.03, abs=0)


def test_first_cut_tails_run_above_their_ratios(schematic):
    current = schematic[1]
    assert 2 * (current["xmq1a1"] + current["xmq2a1"]) > 1.05 * 0.6 * IREF
    assert 2 * (current["xmna1"] + current["xmnb1"]) > 20 * ITUNE


if __name__ == "__main__":
    import tempfile

    schematic = operating_point(tempfile.mkdtemp())
    print("operating point", schematic)
    for label, currents in (("design currents", DESIGN), ("operating currents", schematic[1])):
        figures, sides = pair_figures(schematic[0], currents)
        print(label, {name: round(value, 4) for name, value in figures.items()}, {name: round(value * 1e6, 2) for name, value in sides.items()})
