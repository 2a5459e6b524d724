import numpy as np
import pytest

from sizing import gmid, kit, tables

# device, corner, temperature (C), L (um), VGS, VDS, VSB; the nmos ff and fs and the pmos fs points lie between grid points
POINTS = [
    ("sg13_hv_nmos", "tt", 27, 0.5, 0.8, 1.6, 0.0),
    ("sg13_hv_nmos", "ss", 85, 2.0, 0.6, 0.5, 0.6),
    ("sg13_hv_nmos", "ff", 0, 1.0, 1.5, 2.5, 0.3),
    ("sg13_hv_nmos", "sf", 27, 0.45, 1.1, 0.2, 1.0),
    ("sg13_hv_nmos", "fs", 85, 1.0, 0.9625, 1.65, 0.5),
    ("sg13_hv_pmos", "tt", 27, 0.4, 0.9, 1.6, 0.0),
    ("sg13_hv_pmos", "ss", 85, 3.0, 0.8, 1.0, 0.6),
    ("sg13_hv_pmos", "ff", 0, 0.5, 1.8, 0.3, 0.0),
    ("sg13_hv_pmos", "sf", 85, 5.0, 1.2, 2.0, 1.4),
    ("sg13_hv_pmos", "fs", 27, 2.0, 1.0125, 1.65, 0.4),
]
FREQUENCY = 1e6


def direct(folder, device, process, temp, length, vgs, vds, vsb):
    """ID from the op, gm, gds and the total gate capacitance from small-signal currents."""
    s = tables.DEVICES[device].sign
    deck = f"""* {device} operating point against the table
{kit.header(process, temp)}Vd d 0 dc {s * vds} ac 0
Vg g 0 dc {s * vgs} ac 1
Vb b 0 {-s * vsb}
XM1 d g 0 b {device} w={tables.FINGER_UM:g}u l={length:g}u ng=1
.control
op
let id_a = abs(i(Vd))
print id_a
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gm_s = abs(real(i(Vd)))
let cgg_f = abs(imag(i(Vg))) / (2 * pi * {FREQUENCY:g})
print gm_s cgg_f
alter Vg ac = 0
alter Vd ac = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gds_s = abs(real(i(Vd)))
print gds_s
.endc
.end
"""
    found = kit.values(kit.run(deck, folder))
    return {name: found[name] / tables.FINGER_UM for name in ("id_a", "gm_s", "gds_s", "cgg_f")}


def differences(folder, device, process, temp, length, vgs, vds, vsb):
    """Table over direct run, less one, for ID, gm, gds and Cgg."""
    point = gmid.load(device, process, temp).point(length, vgs, vds, vsb)
    sim = direct(folder, device, process, temp, length, vgs, vds, vsb)
    gm = point.gm_id * point.id_w
    table = {"id_a": point.id_w, "gm_s": gm, "gds_s": gm / point.gm_gds, "cgg_f": point.cgg_w}
    return {name: table[name] / sim[name] - 1 for name in table}


@pytest.mark.parametrize("device, process, temp, length, vgs, vds, vsb", POINTS)
def test_table_against_direct_operating_point(tmp_path, device, process, temp, length, vgs, vds, vsb):
    found = differences(tmp_path, device, process, temp, length, vgs, vds, vsb)
    assert all(abs(value) < 0.01 for value in found.values()), found


def drain_noise(folder, device, process, temp, length, vgs, vds, vsb):
    """Drain current noise at 1 Hz and 1 GHz, read as the voltage across a noiseless 1 Ohm sense resistor."""
    s = tables.DEVICES[device].sign
    deck = f"""* {device} drain noise against the table
{kit.header(process, temp)}Vd dd 0 {s * vds}
Rs dd d 1 noisy=0
Vg g 0 dc {s * vgs} ac 1
Vb b 0 {-s * vsb}
XM1 d g 0 b {device} w={tables.FINGER_UM:g}u l={length:g}u ng=1
.control
noise v(d) Vg lin 1 1 1
let flicker = onoise_spectrum ^ 2
print flicker
noise v(d) Vg lin 1 1g 1g
let thermal = onoise_spectrum ^ 2
print thermal
.endc
.end
"""
    found = kit.values(kit.run(deck, folder))
    return {name: found[name] / tables.FINGER_UM for name in ("flicker", "thermal")}


NOISE_POINTS = [("sg13_hv_nmos", 0.9), ("sg13_hv_pmos", 1.1)]


def noise_differences(folder, device, vgs):
    """Table over noise analysis, less one, for the thermal density and the whole density at 1 Hz."""
    point = gmid.load(device, "tt", 27).point(1.0, vgs, 1.6, 0.0)
    sim = drain_noise(folder, device, "tt", 27, 1.0, vgs, 1.6, 0.0)
    return {
        "thermal": point.values["STH"] / sim["thermal"] - 1,
        "flicker": (point.values["SFL"] + point.values["STH"]) / sim["flicker"] - 1,
    }


@pytest.mark.parametrize("device, vgs", NOISE_POINTS)
def test_noise_densities_against_noise_analysis(tmp_path, device, vgs):
    found = noise_differences(tmp_path, device, vgs)

    # the analysis adds the noise of the gate and source resistances, which sid leaves out
    assert abs(found["thermal"]) < 0.06
    assert abs(found["flicker"]) < 0.02


def thresholds(device, process):
    """The model's vth and a hand extrapolation of the table's own ID at VDS = 0.1 V from its steepest point, L 2 um."""
    table = gmid.load(device, process, 27)
    vgs = table.grid["VGS"]
    current, gm = table.along("ID", 2.0, 0.1, 0.0), table.along("GM", 2.0, 0.1, 0.0)
    steepest = int(np.argmax(gm))
    extrapolated = vgs[steepest] - current[steepest] / gm[steepest] - 0.05
    return table.point(2.0, vgs[steepest], 0.1, 0.0).vth, extrapolated


@pytest.mark.parametrize("device", sorted(tables.DEVICES))
def test_threshold_against_extrapolation(device):
    found = {process: thresholds(device, process) for process in ("ss", "tt", "ff")}
    assert all(abs(vth - extrapolated) < 0.15 for vth, extrapolated in found.values())
    assert found["ss"][0] > found["tt"][0] > found["ff"][0] > 0.3


NANOAMPS = ("sg13_hv_pmos", "ss", 85, 3.0, 0.7, 1.0, 0.6)


@pytest.mark.xfail(strict=True, reason="listed miss miss:gmid_junction_gds")
def test_drain_conductance_at_nanoamps(tmp_path):
    """At 1 nA and 85 C the drain junction adds to the conductance that the table's channel gds gives."""
    assert abs(differences(tmp_path, *NANOAMPS)["gds_s"]) < 0.01


# the interpolation misses 1 % at these points; each is a listed miss in signoff/pending
MISSES = [
    pytest.param("sg13_hv_pmos", 0.5, 1.05, 1.6, 1.2, id="miss_gmid_pmos_vsb"),
    pytest.param("sg13_hv_nmos", 2.0, 1.0, 1.6, 1.2, id="miss_gmid_nmos_vsb"),
    pytest.param("sg13_hv_nmos", 0.55, 0.4, 1.6, 0.0, id="miss_gmid_nmos_short_l"),
]


@pytest.mark.xfail(strict=True, reason="listed misses miss:gmid_pmos_vsb, miss:gmid_nmos_vsb and miss:gmid_nmos_short_l")
@pytest.mark.parametrize("device, length, vgs, vds, vsb", MISSES)
def test_interpolation_between_coarse_grid_points(tmp_path, device, length, vgs, vds, vsb):
    found = differences(tmp_path, device, "tt", 27, length, vgs, vds, vsb)
    assert abs(found["id_a"]) < 0.01 and abs(found["gm_s"]) < 0.01, found


if __name__ == "__main__":
    import tempfile

    folder = tempfile.mkdtemp()
    misses = [("miss", (device, "tt", 27, length, vgs, vds, vsb)) for device, length, vgs, vds, vsb in (p.values for p in MISSES)]
    for label, point in [("point", point) for point in POINTS] + [("nanoamps", NANOAMPS)] + misses:
        found = differences(folder, *point)
        print(label, point, " ".join(f"{name} {100 * value:+.3f} %" for name, value in found.items()))
    for device, vgs in NOISE_POINTS:
        found = noise_differences(folder, device, vgs)
        print("noise", device, " ".join(f"{name} {100 * value:+.2f} %" for name, value in found.items()))
    for device in sorted(tables.DEVICES):
        for process in ("ss", "tt", "ff"):
            vth, extrapolated = thresholds(device, process)
            print("threshold", device, process, f"vth {vth:.3f} V, extrapolated {extrapolated:.3f} V")
