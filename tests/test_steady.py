import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sizing import bench

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("steady", ROOT / "benches" / "steady.py")
steady = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steady)

TARGET = steady.TARGET
LEVELS = {"vo1": 1.1, "vo2": 1.6, "vo3": 1.3, "vo4": 1.4}


def law(at, exponent=0.5, frequency=TARGET):
    """f0 against itune as a power law through frequency at itune = at."""
    return lambda itune: frequency * (itune / at) ** exponent


def fake(f0, calls=None):
    """A predictor with f0(itune) and a loop state that moves with log itune."""
    def run(itunes):
        if calls is not None:
            calls.append(list(itunes))
        return [bench.State(itune, f0(itune), 0.35, 1.0 + 0.1 * math.log(itune / 3e-6), {"pk": 1.9},
                             dict(LEVELS)) for itune in itunes]
    return run


def write(path, frequency, decay=None, amplitude=0.35, stop=12e-6, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    envelope = amplitude * (np.exp(-time / decay) if decay else 1.0)
    phase = 2 * np.pi * frequency * time
    columns = []
    for index, ratio in enumerate((0.3, 1.0, 0.3, 1.0)):
        columns += [time, 1.65 + ratio * envelope * np.sin(phase - index * np.pi / 2)]
    columns += [time, np.full_like(time, 1.0)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


# itune for 4 MHz

def test_itune_between_the_points():
    calls = []
    low, high = steady.bracket(fake(law(3.1e-6), calls), 3.0e-6, (0.2e-6, 12e-6))
    assert calls == [[pytest.approx(2.4e-6), pytest.approx(3.75e-6)]]
    itune = steady.aim(low, high)
    assert itune == pytest.approx(3.1e-6, rel=1e-9)
    start = bench.between(low, high, itune)
    assert start.f0 == pytest.approx(TARGET, rel=1e-9)
    assert start.control == pytest.approx(1.0 + 0.1 * math.log(3.1 / 3.0), rel=1e-9)


def test_target_just_outside_widens_once():
    calls = []
    low, high = steady.bracket(fake(law(3.8e-6), calls), 3.0e-6, (0.2e-6, 12e-6))
    assert len(calls) == 2 and len(calls[1]) == 1
    assert low.itune == pytest.approx(3.75e-6) and high.itune > 3.8e-6
    assert steady.aim(low, high) == pytest.approx(3.8e-6, rel=1e-9)


def test_target_out_of_reach_fails():
    calls = []
    with pytest.raises(bench.BenchError, match="outside"):
        steady.bracket(fake(law(3e-6, 0.05, 3e6), calls), 3.0e-6, (0.2e-6, 12e-6))
    assert len(calls) == 2 and calls[1] == [pytest.approx(12e-6)]


@pytest.mark.parametrize("exponent", [0.0, -0.5])
def test_f0_that_does_not_rise_fails(exponent):
    with pytest.raises(bench.BenchError, match="does not rise"):
        steady.bracket(fake(law(3e-6, exponent)), 3.0e-6, (0.2e-6, 12e-6))


# correction probe

def runner(tmp_path, offsets):
    calls = []

    def run(start, name):
        calls.append(start)
        offset = offsets[min(len(calls), len(offsets)) - 1]
        return write(tmp_path / f"run_{len(calls)}.txt", TARGET * (1 + offset))

    return run, calls


@pytest.mark.parametrize("offsets, probes", [((0.012, 0.0), 1), ((-0.012, 0.0), 1), ((0.009,), 0), ((-0.009,), 0)])
def test_one_probe_beyond_one_percent(tmp_path, offsets, probes):
    low, high = fake(law(3.1e-6))([2.4e-6, 3.75e-6])
    run, calls = runner(tmp_path, offsets)
    values = steady.steady(run, low, high, sample=False)
    assert values["probes"] == probes
    assert len(calls) == 1 + probes
    if probes:
        # slope 0.5, so a run 1.2 % fast asks for 2.4 % less itune
        assert calls[1].itune == pytest.approx(3.1e-6 * (1 + offsets[0]) ** -2, rel=1e-9)
        assert values["f0_mhz"] == pytest.approx(4.0, rel=1e-4)


def test_never_a_second_probe(tmp_path):
    low, high = fake(law(3.1e-6))([2.4e-6, 3.75e-6])
    run, calls = runner(tmp_path, (0.012, 0.012))
    values = steady.steady(run, low, high, sample=False)
    assert len(calls) == 2 and values["probes"] == 1


def test_sample_never_probes(tmp_path):
    low, high = fake(law(3.1e-6))([2.4e-6, 3.75e-6])
    run, calls = runner(tmp_path, (0.012,))
    assert steady.steady(run, low, high, sample=True)["probes"] == 0
    assert len(calls) == 1


# typical prediction cache

def test_cache_is_read_back_and_renewed_when_garbled(tmp_path):
    computed = []

    def compute():
        computed.append(1)
        return fake(law(3.1e-6))([2.4e-6, 3.75e-6])

    first = steady.cached("tt_27_abc", compute, tmp_path)
    assert steady.cached("tt_27_abc", compute, tmp_path) == first
    assert len(computed) == 1
    (tmp_path / "tt_27_abc.json").write_text('{"key": "tt_27_abc", "states": [{"itune"')
    assert steady.cached("tt_27_abc", compute, tmp_path) == first
    steady.cached("tt_27_def", compute, tmp_path)
    assert len(computed) == 3
    assert not list(tmp_path.glob("*.tmp"))


def test_cache_replays_a_failed_prediction(tmp_path):
    computed = []

    def compute():
        computed.append(1)
        raise steady.predict.PredictError("no oscillatory root")

    for _ in range(2):
        with pytest.raises(bench.BenchError, match="no oscillatory root"):
            steady.cached("tt_27_abc", compute, tmp_path)
    assert len(computed) == 1


# whole bench

def row(itune, f0):
    loop = SimpleNamespace(control=1.0, detector={"pk": 1.9, "pkf": 1.88}, levels=dict(LEVELS), amplitude=0.35)
    return SimpleNamespace(itune=itune, f0=f0, amplitude=0.35, loop=loop)


LOOP_CELL = ".subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4\nXMNC pc vctl rc vss sg13_hv_nmos\n.ends\n"


def test_cell_without_a_loop_prints_nan_for_every_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(".subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4\n.ends\n")
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(steady.predict, "predict", lambda *arguments, **options: pytest.fail("predict was called"))
    assert steady.main() == 0
    out = capsys.readouterr().out
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert "no amplitude loop" in out
    assert list(printed) == steady.FIGURES and all(value == "nan" for value in printed.values())


@pytest.mark.parametrize("decay", [2e-6, None])
def test_unsettled_run_prints_nan_for_every_figure(tmp_path, monkeypatch, capsys, decay):
    (tmp_path / "cells.spice").write_text(LOOP_CELL)
    (tmp_path / "header.spice").write_text(".temp 27\n")
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.chdir(tmp_path)
    f0 = law(3.1e-6)
    monkeypatch.setattr(steady.predict, "predict",
                        lambda netlist, point, itunes, folder, **options: [row(i, f0(i)) for i in itunes])
    monkeypatch.setattr(bench, "simulate", lambda text, folder, *names: write(tmp_path / "steady.txt", TARGET, decay))

    assert steady.main() == 0
    out = capsys.readouterr().out
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert list(printed) == steady.FIGURES
    if decay:
        assert "guard: " in out
        assert all(value == "nan" for value in printed.values())
    else:
        assert all(math.isfinite(float(value)) for value in printed.values())
        assert float(printed["phase_error_deg"]) < 0.01
        assert float(printed["vo1_peak_mv"]) == pytest.approx(1e3 * 0.3 * 0.35, rel=1e-3)


def test_bracket_starts_at_the_sizers_itune():
    from sizing import size
    found = size.itune_for_4mhz()
    assert [steady.guess(name) for name in size.CORNERS] == [found[name] for name in size.CORNERS]
    with pytest.raises(bench.BenchError, match="nokit"):
        steady.guess("nokit")
