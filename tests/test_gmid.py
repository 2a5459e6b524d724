import math
import subprocess
import sys

import numpy as np
import pytest

from sizing import gmid, tables

AXES = {
    "L": np.array([0.45, 1.0, 10.0]),
    "VGS": np.round(np.arange(133) * 0.025, 4),
    "VDS": np.array([0.0, 0.5, 1.65, 3.3]),
    "VSB": np.array([0.0, 0.6, 1.8]),
}


def synthetic(ratio=None, field=None):
    """An exponential device, or one with a given gm/ID over VGS: ID = exp(integral of gm/ID)."""
    l, vgs, vds, vsb = np.meshgrid(*AXES.values(), indexing="ij")
    if ratio is None:
        current = 1e-6 / l * np.exp(10 * vgs - 3 * vsb) * np.tanh(vds / 0.1)
        gm = 10 * current
    else:
        steps = np.concatenate([[0.0], np.cumsum(0.5 * (ratio[1:] + ratio[:-1]) * np.diff(AXES["VGS"]))])
        current = 1e-12 * np.exp(steps)[None, :, None, None] * np.ones_like(l) * np.tanh(vds / 0.1)
        gm = ratio[None, :, None, None] * current
    table = {name: np.full(l.shape, 1e-15) for name in tables.FIELDS}
    table.update(ID=current, GM=gm, GMB=0.2 * gm, GDS=0.01 * current + 1e-15, STH=1e-24 * gm + 1e-40, SFL=1e-18 + 0 * l)
    table.update(VT=0.6 + 0.1 * vsb, VDSAT=0.1 + 0 * l, CGG=1e-15 * l + 1e-16)
    table.update(INFO="synthetic", CORNER="tt", TEMP=300.15, NFING=1.0, W=1.0, FINGER_W=5.0, **AXES)
    table.update(field or {})
    return table


@pytest.fixture
def folder(tmp_path):
    tables.write(synthetic(), tmp_path / "sg13_hv_nmos_tt_27.mat", "sg13_hv_nmos")
    return tmp_path


def table_of(tmp_path, table):
    tables.write(table, tmp_path / "sg13_hv_nmos_tt_27.mat", "sg13_hv_nmos")
    return gmid.load("sg13_hv_nmos", "tt", 27, tmp_path)


def test_grid_point_is_exact(folder):
    point = gmid.load("sg13_hv_nmos", "tt", 27, folder).point(1.0, 0.5, 1.65, 0.6)
    expected = 1e-6 * math.exp(5 - 1.8) * math.tanh(16.5)
    assert point.id_w == pytest.approx(expected, rel=1e-5, abs=0)
    assert point.gm_id == pytest.approx(10, rel=1e-5, abs=0)
    assert point.vth == pytest.approx(0.66, rel=1e-5, abs=0)


@pytest.mark.parametrize("length, vgs, vsb", [(0.7, 0.5, 0.0), (1.0, 0.5125, 0.0), (1.0, 0.5, 0.3), (3.0, 0.4125, 1.2)])
def test_currents_interpolate_on_a_log_scale(folder, length, vgs, vsb):
    point = gmid.load("sg13_hv_nmos", "tt", 27, folder).point(length, vgs, 1.65, vsb)
    expected = 1e-6 / length * math.exp(10 * vgs - 3 * vsb) * math.tanh(16.5)
    assert point.id_w == pytest.approx(expected, rel=1e-3, abs=0)


def test_leakage_entries_leave_the_log_scale_elsewhere(tmp_path):
    table = synthetic()
    table["GM"][:, :3, 1:, :] = -1e-13
    point = table_of(tmp_path, table).point(1.0, 1.0, 1.65, 0.3)
    assert point.gm_id == pytest.approx(10, rel=1e-3, abs=0)


EDGES = [
    ("L", dict(l=0.449, vgs=0.5, vds=1.0, vsb=0.0)),
    ("L", dict(l=10.01, vgs=0.5, vds=1.0, vsb=0.0)),
    ("VGS", dict(l=1.0, vgs=-0.001, vds=1.0, vsb=0.0)),
    ("VGS", dict(l=1.0, vgs=3.301, vds=1.0, vsb=0.0)),
    ("VDS", dict(l=1.0, vgs=0.5, vds=-0.001, vsb=0.0)),
    ("VDS", dict(l=1.0, vgs=0.5, vds=3.301, vsb=0.0)),
    ("VSB", dict(l=1.0, vgs=0.5, vds=1.0, vsb=-0.001)),
    ("VSB", dict(l=1.0, vgs=0.5, vds=1.0, vsb=1.801)),
]


@pytest.mark.parametrize("axis, point", EDGES)
def test_point_just_outside_each_edge_fails(folder, axis, point):
    table = gmid.load("sg13_hv_nmos", "tt", 27, folder)
    unit = "um" if axis == "L" else "V"
    with pytest.raises(gmid.OutOfGrid, match=rf"^{axis} = \S+ {unit} lies outside the table, \S+ to \S+ {unit}$"):
        table.point(**point)


def test_length_off_the_grid_names_its_unit(folder):
    done = lookup(*BASE[:6], "0.3u", *BASE[7:], "--tables", str(folder))
    assert done.returncode == 2
    assert done.stderr == "error: L = 0.3 um lies outside the table, 0.45 to 10 um\n"


@pytest.mark.parametrize("point", [dict(l=0.45, vgs=3.3, vds=3.3, vsb=1.8), dict(l=10.0, vgs=0.0, vds=0.5, vsb=0.0)])
def test_point_on_the_edges_is_read(folder, point):
    gmid.load("sg13_hv_nmos", "tt", 27, folder).point(**point)


@pytest.mark.parametrize("device, corner, temp", [("nokit", "tt", 27), ("sg13_hv_nmos", "nokit", 27), ("sg13_hv_nmos", "tt", 26)])
def test_unknown_device_corner_or_temperature(folder, device, corner, temp):
    with pytest.raises(gmid.OutOfGrid):
        gmid.load(device, corner, temp, folder)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.load("sg13_hv_nmos", "tt", 27, tmp_path)


def test_truncated_table(folder):
    path = folder / "sg13_hv_nmos_tt_27.mat"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.TableError):
        gmid.load("sg13_hv_nmos", "tt", 27, folder)


def test_garbled_table(tmp_path):
    (tmp_path / "sg13_hv_nmos_tt_27.mat").write_bytes(b"MATLAB 5.0 MAT-file, not really" * 8)
    with pytest.raises(gmid.TableError):
        gmid.load("sg13_hv_nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize(
    "change",
    [
        {"GM": np.ones((3, 133, 4, 2))},
        {"GDS": np.full((3, 133, 4, 3), np.nan)},
        {"VDS": np.array([0.0, 1.65, 0.5, 3.3])},
    ],
    ids=["wrong shape", "not finite", "axis not increasing"],
)
def test_malformed_table(tmp_path, change):
    with pytest.raises(gmid.TableError):
        table_of(tmp_path, synthetic(field=change))


def test_missing_field(tmp_path):
    table = synthetic()
    del table["CDD"]
    with pytest.raises(gmid.TableError):
        table_of(tmp_path, table)


def humped(peak):
    """gm/ID that rises to 25 /V at VGS = peak and falls on both sides."""
    return 25 - 40 * (AXES["VGS"] - peak) ** 2 / (1 + 8 * np.abs(AXES["VGS"] - peak))


@pytest.mark.parametrize("peak", [0.3, 1.2])
def test_gm_id_is_found_right_of_its_peak(tmp_path, peak):
    table = table_of(tmp_path, synthetic(ratio=humped(peak)))
    assert np.any(humped(peak)[AXES["VGS"] < peak] < 24.5)
    vgs = table.vgs_for_gm_id(24.5, 1.0, 1.65)
    assert vgs == pytest.approx(peak + 0.1725, abs=0.002)
    assert table.point(1.0, vgs, 1.65).gm_id == pytest.approx(24.5, rel=1e-4, abs=0)


@pytest.mark.parametrize("peak", [0.3, 1.2])
def test_gm_id_above_its_peak_fails(tmp_path, peak):
    table = table_of(tmp_path, synthetic(ratio=humped(peak)))
    table.vgs_for_gm_id(24.9, 1.0, 1.65)
    with pytest.raises(gmid.OutOfGrid, match="above the largest"):
        table.vgs_for_gm_id(25.1, 1.0, 1.65)


def test_gm_id_below_strong_inversion_fails(tmp_path):
    table = table_of(tmp_path, synthetic(ratio=humped(0.3)))
    lowest = humped(0.3)[-1]
    table.vgs_for_gm_id(lowest * 1.001, 1.0, 1.65)
    with pytest.raises(gmid.OutOfGrid, match="below"):
        table.vgs_for_gm_id(lowest * 0.999, 1.0, 1.65)


def test_vgs_for_current(folder):
    table = gmid.load("sg13_hv_nmos", "tt", 27, folder)
    vgs = table.vgs_for_id(1e-6 * math.exp(4.5) * math.tanh(16.5), 1.0, 1.65)
    assert vgs == pytest.approx(0.45, abs=1e-5)
    with pytest.raises(gmid.OutOfGrid):
        table.vgs_for_id(1e-7, 1.0, 1.65)


def lookup(*arguments):
    command = [sys.executable, "-m", "sizing", "lookup", *arguments]
    return subprocess.run(command, capture_output=True, text=True)


def test_lookup_prints_its_figures(folder):
    done = lookup("sg13_hv_nmos", "--corner", "tt", "--temp", "27", "--l", "1u", "--vgs", "0.5", "--vds", "1.65", "--vsb", "0.6", "--tables", str(folder))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["id_w_ua_per_um", "gm_id_per_v", "gm_gds", "ft_mhz", "cgg_ff_per_um", "vth_v"]
    assert float(figures["id_w_ua_per_um"]) == pytest.approx(math.exp(5 - 1.8), rel=1e-4, abs=0)
    assert float(figures["gm_id_per_v"]) == pytest.approx(10, rel=1e-4, abs=0)
    assert float(figures["ft_mhz"]) == pytest.approx(1e3 * 10 * float(figures["id_w_ua_per_um"]) / (2 * math.pi * 1.1), rel=1e-4, abs=0)


def test_lookup_from_gm_id(tmp_path):
    table_of(tmp_path, synthetic(ratio=humped(0.3)))
    done = lookup("sg13_hv_nmos", "--corner", "tt", "--temp", "27", "--l", "1u", "--gm-id", "20", "--vds", "1.65", "--tables", str(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gm_id_per_v"]) == pytest.approx(20, rel=1e-4, abs=0)
    assert float(figures["vgs_v"]) > 0.3


BASE = ["sg13_hv_nmos", "--corner", "tt", "--temp", "27", "--l", "1u", "--vgs", "0.5", "--vds", "1.65"]


def replaced(option, value):
    line = list(BASE)
    if option == "device":
        line[0] = value
    elif value is None:
        del line[line.index(option) : line.index(option) + 2]
    else:
        line[line.index(option) + 1] = value
    return line


@pytest.mark.parametrize(
    "option, value",
    [
        ("device", "nokit"),
        ("--corner", "nokit"),
        ("--temp", "26"),
        ("--l", "0.44u"),
        ("--l", "half"),
        ("--vgs", "3.4"),
        ("--vds", None),
    ],
    ids=["device", "corner", "temperature", "length", "garbled length", "vgs", "usage"],
)
def test_lookup_errors_take_one_line(folder, option, value):
    done = lookup(*replaced(option, value), "--tables", str(folder))
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_lookup_without_a_table(tmp_path):
    done = lookup("sg13_hv_pmos", "--corner", "ss", "--temp", "85", "--l", "1u", "--vgs", "0.5", "--vds", "1.65", "--tables", str(tmp_path))
    assert done.returncode == 2
    assert "no such table" in done.stderr
