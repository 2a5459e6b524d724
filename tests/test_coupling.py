import subprocess
from pathlib import Path

import pytest

from sizing import coupling
from sizing import firstcut as fc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SLOW = fc.CORNERS["slow"]


def test_pairs_in_both_orders_add_up():
    total, found = coupling.between(coupling.capacitors(CASES / "coupling_pairs.spice"))
    assert total == pytest.approx(0.18e-15, rel=1e-6, abs=0)
    assert found[("vo1", "vo2")] == pytest.approx(0.15e-15, rel=1e-6, abs=0)
    assert ("bp", "ta") not in found and ("vo2", "vss") not in found


def test_budget_edges():
    limit = coupling.budget(fc.r1(SLOW), fc.c1(SLOW))
    assert fc.f0_c12_cap(fc.r1(SLOW), fc.c1(SLOW), 0.99 * limit) > 8e6
    assert fc.f0_c12_cap(fc.r1(SLOW), fc.c1(SLOW), 1.01 * limit) < 8e6
    assert limit == pytest.approx(0.36e-15, abs=0.01e-15)


@pytest.mark.parametrize("name", ["coupling_garbled.spice", "coupling_none.spice", "missing.spice"])
def test_bad_netlists(name):
    with pytest.raises(coupling.NetlistError):
        coupling.capacitors(CASES / name)


@pytest.fixture(scope="module")
def extracted():
    run = subprocess.run(["signoff", "extract", "signoff/vdta_osc.toml", "vdta_osc"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        pytest.fail(run.stdout + run.stderr)
    return coupling.capacitors(ROOT / "build" / "extracted" / "vdta_osc.spice")


def test_layout_groups_present(extracted):
    nets = {net for pair in extracted for net in pair}
    assert {"vo1", "vo2", "fa", "bm", "vcm1"} <= nets


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed as miss:c12_layout: the gm1 pair devices alone couple about 0.7 fF")
def test_layout_within_c12_budget(extracted):
    total, found = coupling.between(extracted)
    assert total <= coupling.budget(fc.r1(SLOW), fc.c1(SLOW)), found
