import math

import pytest

from sizing import firstcut as fc
from sizing import kit
from sizing import model

ITUNE = 3e-6
POINT = {"c1": 6e-12, "r1": 184e3, "c2": 184e-15, "gm1": 6.5e-6, "i1max": 1.6e-6, "gm2_per_amp": 110.0}
GM2 = POINT["gm2_per_amp"] * ITUNE
C1_TOTAL = POINT["c1"] + fc.C_LOAD
C2_TOTAL = POINT["c2"] + fc.C_LOAD


def run(folder, tau2):
    return model.transient(model.NETLIST, ITUNE, folder, params=dict(POINT, tau2=tau2))


@pytest.fixture(scope="module")
def undelayed(tmp_path_factory):
    return run(tmp_path_factory.mktemp("undelayed"), 0.0)


def test_f0_without_delay(undelayed):
    expected = fc.f0_ideal(GM2, POINT["r1"], C1_TOTAL, C2_TOTAL)
    assert 2e6 < expected < 8e6
    assert undelayed.f0 == pytest.approx(expected, rel=0.02, abs=0)


@pytest.mark.parametrize("tau", [0.2e-9, 0.5e-9])
def test_f0_with_gm2_delay(tmp_path, tau):
    expected = fc.f0_delayed(GM2, POINT["r1"], C1_TOTAL, C2_TOTAL, tau)
    assert expected < 0.95 * fc.f0_ideal(GM2, POINT["r1"], C1_TOTAL, C2_TOTAL)
    assert run(tmp_path, tau).f0 == pytest.approx(expected, rel=0.03, abs=0)


def test_quadrature_phases(undelayed):
    k = 2 * math.pi * undelayed.f0 * C1_TOTAL * POINT["r1"]
    assert k > 30
    nominal = {"vo1": 0.0, "vo2": -90.0, "vo3": -180.0, "vo4": -270.0}
    for name, phase in nominal.items():
        assert undelayed.phases[name] == pytest.approx(phase, rel=0, abs=2.5), name


def test_missing_netlist(tmp_path):
    with pytest.raises(model.NetlistError, match="no such netlist"):
        model.transient(tmp_path / "missing.spice", ITUNE, tmp_path / "run")


def test_netlist_without_oscillator(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text("* other\n.param r1 = 1k\n.subckt other a b\nR1 a b {r1}\n.ends other\n")
    with pytest.raises(model.NetlistError, match="no vdta_osc"):
        model.transient(netlist, ITUNE, tmp_path / "run")


def test_unknown_parameter(tmp_path):
    with pytest.raises(model.NetlistError, match="no .param gm3"):
        model.transient(model.NETLIST, ITUNE, tmp_path / "run", params={"gm3": 1e-6})


def test_missing_compiled_model(tmp_path):
    with pytest.raises(kit.SpiceError, match="no such compiled model"):
        model.transient(model.NETLIST, ITUNE, tmp_path / "run", osdi=tmp_path / "missing.osdi")
