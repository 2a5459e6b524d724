import os
import sys

import numpy as np
import pytest

from sizing import kit, tables

NMOS = tables.DEVICES["sg13_hv_nmos"]
PMOS = tables.DEVICES["sg13_hv_pmos"]


def sweep_text(device, vsb, inner="VGS"):
    """A wrdata file as ngspice writes it for one VSB, every opvar set to its column number."""
    names = tables.vectors(device)
    if inner == "VGS":
        gate, drain = np.tile(tables.VGS, len(tables.VDS)), np.repeat(tables.VDS, len(tables.VGS))
    else:
        gate, drain = np.repeat(tables.VGS, len(tables.VDS)), np.tile(tables.VDS, len(tables.VGS))
    s = device.sign
    columns = [s * gate, s * gate, s * drain, np.full(gate.shape, -s * vsb)]
    columns += [np.full(gate.shape, float(number)) for number in range(len(names) - 3)]
    rows = np.column_stack(columns)
    lines = [" v-sweep " + " ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def good():
    return sweep_text(NMOS, 0.6)


def test_sweep_is_read_into_its_grid(tmp_path, good):
    (tmp_path / "vsb3.txt").write_text(good)
    sweep = tables.read_sweep(tmp_path / "vsb3.txt", NMOS, 0.6)
    assert sweep.shape == (len(NMOS.lengths) * len(tables.OPVARS), len(tables.VGS), len(tables.VDS))
    assert np.all(sweep[5] == 5)


def test_pmos_sweep_runs_negative(tmp_path):
    (tmp_path / "vsb0.txt").write_text(sweep_text(PMOS, 0.0))
    tables.read_sweep(tmp_path / "vsb0.txt", PMOS, 0.0)
    with pytest.raises(tables.TableError, match="grid"):
        tables.read_sweep(tmp_path / "vsb0.txt", NMOS.__class__(PMOS.name, +1, PMOS.lengths), 0.0)


def garble(text, kind):
    lines = text.splitlines()
    if kind == "token":
        fields = lines[100].split()
        fields[7] = "1.2e-0x"
        lines[100] = " ".join(fields)
    elif kind == "short":
        lines = lines[:-40]
    elif kind == "column":
        lines[50] = " ".join(lines[50].split()[:-1])
    elif kind == "header":
        lines[0] = lines[0].replace("[gds]", "[gdz]", 1)
    elif kind == "nan":
        fields = lines[10].split()
        fields[9] = "nan"
        lines[10] = " ".join(fields)
    elif kind == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["token", "short", "column", "header", "nan", "empty"])
def test_garbled_sweep_fails(tmp_path, good, kind):
    (tmp_path / "vsb3.txt").write_text(garble(good, kind))
    with pytest.raises(tables.TableError):
        tables.read_sweep(tmp_path / "vsb3.txt", NMOS, 0.6)


def test_sweep_in_the_other_order_fails(tmp_path):
    (tmp_path / "vsb3.txt").write_text(sweep_text(NMOS, 0.6, inner="VDS"))
    with pytest.raises(tables.TableError, match="grid"):
        tables.read_sweep(tmp_path / "vsb3.txt", NMOS, 0.6)


def test_sweep_at_another_bulk_fails(tmp_path, good):
    (tmp_path / "vsb3.txt").write_text(good)
    with pytest.raises(tables.TableError, match="bulk"):
        tables.read_sweep(tmp_path / "vsb3.txt", NMOS, 0.4)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_sweep(tmp_path / "vsb0.txt", NMOS, 0.0)


def test_deck_sweeps_every_length_and_bulk():
    deck = tables.deck(PMOS, "ss", 85)
    assert "mos_ss" in deck and ".temp 85" in deck
    assert all(f"l={length:g}u" in deck for length in PMOS.lengths)
    assert deck.count("\ndc Vg 0 -3.3 -0.025 Vd 0 -3.3 -0.1") == len(tables.VSB)
    assert "alter Vb dc = 1.8" in deck


# stand-ins for ngspice that fail in the ways a real run can
FAKES = {
    "error": "print('Error: unknown subckt: xm0 d g 0 b sg13_hv_nmos'); raise SystemExit(1)",
    "error_in_log": "print('Error on line 9 : singular matrix')",
    "cut_short": "print('No. of Data Rows : 4522')",
    "garbled": (
        "import pathlib\n"
        "for index in range(8):\n"
        "    pathlib.Path(f'vsb{index}.txt').write_text(' v-sweep v(g)\\n0 0\\n')\n"
        f"print({tables.DONE!r})"
    ),
}


@pytest.mark.parametrize("kind", sorted(FAKES))
def test_failed_run_leaves_no_table(tmp_path, monkeypatch, kind):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{FAKES[kind]}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    out = tmp_path / "tables"
    out.mkdir()
    stale = out / "sg13_hv_nmos_tt_27.mat"
    stale.write_text("an earlier table")
    with pytest.raises((kit.SpiceError, tables.TableError)):
        tables.build_one(out, NMOS, "tt", 27)
    assert not stale.exists()
    assert not list(out.glob("*.mat*"))


def test_build_reports_each_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    failures = tables.build(tmp_path / "tables", 2, {"sg13_hv_nmos_tt_27", "sg13_hv_pmos_ff_0"})
    assert len(failures) == 2
    assert all("ngspice is not on PATH" in failure for failure in failures)


def test_build_refuses_an_unknown_table(tmp_path):
    with pytest.raises(ValueError):
        tables.build(tmp_path, 1, {"sg13_hv_nmos_nokit_27"})


def test_log_errors():
    log = "Circuit: x\nWarning: Model issue on line 239 :\nUnknown model type psp103va - ignored\nNo. of Data Rows : 3\n"
    assert kit.errors(log) == ["Unknown model type psp103va - ignored"]
    assert kit.errors("No. of Data Rows : 3\nid = 1e-6\n") == []
    with pytest.raises(ValueError):
        kit.header("nokit", 27)


def test_singular_matrix_warning_that_gmin_stepping_clears():
    log = "Warning: singular matrix:  check node n.x1.xr1s2.nr1#i2\n\nNote: Starting dynamic gmin stepping\n"
    assert kit.errors(log) == []
    assert kit.errors("singular matrix: check node a\n") == ["singular matrix: check node a"]
    failed = log + "Warning: Dynamic gmin stepping failed\n"
    assert kit.errors(failed) == ["Warning: Dynamic gmin stepping failed"]
