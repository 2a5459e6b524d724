import subprocess
import sys
from pathlib import Path

import pytest

from sizing import __main__ as command

ROOT = Path(__file__).resolve().parents[1]


def sizing(*argv):
    return subprocess.run([sys.executable, "-m", "sizing", *argv], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_help_lists_every_step(flag):
    done = sizing(flag)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    lines = done.stdout.splitlines()
    for step in command.STEPS:
        assert len([line for line in lines if line.split()[:1] == [step]]) == 1


@pytest.mark.parametrize("argv", [[], ["nokit"], ["--predict"]])
def test_without_a_step_fails_in_one_line(argv):
    done = sizing(*argv)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "tables, lookup, predict" in done.stderr


def test_step_help_exits_cleanly():
    done = sizing("predict", "--help")
    assert done.returncode == 0, done.stderr
    assert "--itune" in done.stdout


def predict_model(*extra):
    return sizing("predict", "veriloga/vdta_osc_model.spice", "--corner", "tt", "--itune", "3u", *extra)


def test_behavioural_view_prints_every_column(tmp_path):
    done = predict_model("--osdi", "build/osdi/zc_vdta.osdi", "--folder", str(tmp_path))
    assert done.returncode == 0, done.stderr
    header, row = done.stdout.splitlines()
    values = dict(zip(header.split(","), (float(field) for field in row.split(","))))
    assert list(values) == list(command.predict.COLUMNS)
    # every output's DC level, and no loop
    assert all(1.0 < values[f"vo{index}_dc_v"] < 2.3 for index in range(1, 5))
    assert values["control_v"] != values["control_v"] and values["peak_v"] != values["peak_v"]


def test_behavioural_view_without_its_model_fails(tmp_path):
    done = predict_model("--folder", str(tmp_path))
    assert done.returncode == 2
    assert done.stdout == ""
    assert "unknown model type zc_vdta" in done.stderr.lower()
