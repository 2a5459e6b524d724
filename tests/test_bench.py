import math
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from sizing import bench, kit

ROOT = Path(__file__).resolve().parents[1]
LEVELS = {"vo1": 1.1, "vo2": 1.6, "vo3": 1.3, "vo4": 1.4}

TEMPLATE = """* template
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param itune = 3u
.param tstop = 20u
R1 a 0 1k

.control
tran 1n {tstop}
.endc
.end
"""


def row(itune=3e-6, loop=True, detector=None):
    detector = {"pk": 1.9, "pkf": 1.88} if detector is None else detector
    found = SimpleNamespace(control=1.0, detector=detector, levels=dict(LEVELS, extra=0.5), amplitude=0.35)
    return SimpleNamespace(itune=itune, f0=4e6, amplitude=0.35, loop=found if loop else None)


# predicted state

def test_state_takes_the_loop_and_the_four_outputs():
    start = bench.state(row())
    assert start == bench.State(3e-6, 4e6, 0.35, 1.0, {"pk": 1.9, "pkf": 1.88}, LEVELS)


def test_state_without_a_loop_fails():
    with pytest.raises(bench.BenchError, match="no amplitude loop"):
        bench.state(row(loop=False))


def test_between_is_linear_in_log_itune():
    low = bench.State(1e-6, 2e6, 0.3, 0.8, {"pk": 1.8}, dict(LEVELS))
    high = bench.State(4e-6, 8e6, 0.5, 1.2, {"pk": 2.0}, {name: value + 0.2 for name, value in LEVELS.items()})
    middle = bench.between(low, high, 2e-6)
    assert middle.f0 == pytest.approx(4e6, rel=1e-12)
    assert middle.amplitude == pytest.approx(0.4, rel=1e-12)
    assert middle.control == pytest.approx(1.0, rel=1e-12)
    assert middle.levels["vo3"] == pytest.approx(1.4, rel=1e-12)
    beyond = bench.between(low, high, 8e-6)
    assert beyond.f0 == pytest.approx(16e6, rel=1e-12)
    assert beyond.detector["pk"] == pytest.approx(2.1, rel=1e-12)
    again = bench.between(high, low, 4e-6)
    assert again.f0 == pytest.approx(8e6, rel=1e-12)
    assert again.levels == high.levels


# initial state

def test_initial_conditions_hold_every_node_without_uic():
    start = bench.State(3.1e-6, 4e6, 0.35, 1.02, {"pk": 1.93, "pkf": 1.93}, dict(LEVELS))
    template = (ROOT / "benches" / "steady.sp").read_text()
    text = bench.deck(template, "/run/header.spice", "/run/cells.spice", start)
    ic = [line for line in text.splitlines() if line.lower().startswith(".ic")]
    assert len(ic) == 1
    values = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", ic[0]))
    assert set(values) == {"x1.vctl", "x1.zi", "x1.pk", "x1.pkf", "vo1", "vo2", "vo3", "vo4"}
    assert float(values["x1.vctl"]) == float(values["x1.zi"]) == pytest.approx(1.02)
    assert float(values["x1.pk"]) == float(values["x1.pkf"]) == pytest.approx(1.93)
    assert float(values["vo2"]) == pytest.approx(1.6 + 0.35)
    assert float(values["vo4"]) == pytest.approx(1.4)
    assert not re.search(r"\buic\b", text, re.I)
    assert ".param itune = 3.1e-06" in text
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert f'.include "{ROOT}/design/operating.sp"' in text
    assert text.index(".ic") < text.index(".control")


def test_loop_at_its_floor_leaves_the_detector_to_the_operating_point():
    start = bench.State(3.1e-6, 4e6, 0.4, 0.2, {}, dict(LEVELS))
    ic = bench.initial(start)
    assert "nan" not in ic.lower() and "x1.pk" not in ic
    assert "v(x1.vctl)=0.2" in ic and "v(vo2)=2" in ic


# template

def test_other_parameters_are_filled():
    start = bench.state(row())
    text = bench.deck(TEMPLATE, "h.spice", "n.spice", start, tstop=12e-6)
    assert ".param tstop = 1.2e-05" in text and ".param tstop = 20u" not in text
    assert ".param itune = 3e-06" in text


@pytest.mark.parametrize("template, message", [
    (TEMPLATE.replace(".param itune = 3u\n", ""), "0 '.param itune' lines"),
    (TEMPLATE.replace(".param itune = 3u\n", ".param itune = 3u\n.param itune = 4u\n"), "2 '.param itune' lines"),
    (TEMPLATE.replace(".param tstop = 20u\n", ""), "0 '.param tstop' lines"),
    (TEMPLATE.replace(".control", "* control"), "no .control block"),
])
def test_garbled_template_fails(template, message):
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.deck(template, "h.spice", "n.spice", bench.state(row()), tstop=12e-6)


# ngspice

RESISTOR = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
tran 1n 10n
wrdata out.txt v(b)
.endc
.end
"""


def test_run_writes_its_deck_log_and_waveform(tmp_path):
    path = bench.simulate(RESISTOR, tmp_path / "low", "tune.sp", "out.txt")
    assert path == tmp_path / "low" / "out.txt" and path.is_file()
    assert (tmp_path / "low" / "tune.sp").read_text() == RESISTOR
    assert (tmp_path / "low" / "tune.out").is_file()


def test_error_in_the_log_fails(tmp_path):
    with pytest.raises(kit.SpiceError, match="tune.sp"):
        bench.simulate(RESISTOR.replace("R2 b 0 1k", "R2 b 0 rmodel"), tmp_path, "tune.sp", "out.txt")


def test_exit_status_without_an_error_line_fails(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\nprint('No. of Data Rows : 4522')\nraise SystemExit(3)\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(kit.SpiceError, match="exit status 3"):
        bench.simulate(RESISTOR, tmp_path / "run", "tune.sp", "out.txt")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.SpiceError, match="not on PATH"):
        bench.simulate(RESISTOR, tmp_path / "run", "tune.sp", "out.txt")
