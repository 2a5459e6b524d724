"""benches/steady.py run as signoff runs it: a script in a run folder, with a fake ngspice on PATH."""

import importlib.util
import json
import os
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import pytest

from sizing import bench, predict

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "steady.py"
NETLIST = ROOT / "design" / "vdta_osc_loop.spice"
spec = importlib.util.spec_from_file_location("steady", SCRIPT)
steady = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steady)
sys.path.insert(0, str(Path(__file__).parent))
from test_steady import LEVELS, write  # noqa: E402

# fake ngspice: copies $FAKE_WAVEFORM to steady.txt, or writes nothing when it is unset
FAKE = """#!/bin/sh
[ -n "$FAKE_WAVEFORM" ] && cp "$FAKE_WAVEFORM" steady.txt
echo "fake ngspice $*"
exit 0
"""


def states():
    return [bench.State(itune, f0, 0.35, 1.0, {"pk": 1.9}, dict(LEVELS))
            for itune, f0 in ((2.8e-6, 3.8e6), (3.4e-6, 4.2e6))]


def folder(tmp_path, waveform=None):
    """A run folder with the predicted states cached, so that the script runs no predict."""
    run = tmp_path / "run"
    cache = run / "build" / "steady"
    cache.mkdir(parents=True)
    key = steady.cache_key(NETLIST, predict.corner("tt", 27.0))
    (cache / f"{key}.json").write_text(json.dumps({"key": key, "states": [asdict(item) for item in states()]}))
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE)
    (tools / "ngspice").chmod(0o755)
    (run / "header.spice").write_text("* header\n")
    environment = dict(
        os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run), SIGNOFF_NETLIST=str(NETLIST),
        SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_SEED="",
    )
    environment.pop("FAKE_WAVEFORM", None)
    if waveform is not None:
        environment["FAKE_WAVEFORM"] = str(waveform)
    return run, environment


def script(run, environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=run, env=environment, capture_output=True, text=True,
                          timeout=120)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_settled_waveform_prints_every_figure(tmp_path):
    run, environment = folder(tmp_path, write(tmp_path / "good.txt", 4e6))
    done = script(run, environment)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert list(values) == steady.FIGURES
    assert values["f0_mhz"] == pytest.approx(4.0, rel=1e-3)
    assert values["probes"] == 0
    assert values["phase_error_deg"] == pytest.approx(0.0, abs=0.01)
    assert values["thd_pct"] == pytest.approx(0.0, abs=0.01)
    assert values["vo1_peak_mv"] == pytest.approx(105.0, rel=1e-3)


def test_missing_waveform_fails(tmp_path):
    run, environment = folder(tmp_path)
    done = script(run, environment)
    assert done.returncode != 0
    assert "no such waveform" in done.stderr.splitlines()[-1]
    assert " = " not in done.stdout


def test_garbled_waveform_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    lines = write(tmp_path / "good.txt", 4e6).read_text().splitlines()
    lines[50] = lines[50].replace(" ", " volts ", 1)
    garbled.write_text("\n".join(lines) + "\n")
    run, environment = folder(tmp_path, garbled)
    done = script(run, environment)
    assert done.returncode != 0
    assert "steady.txt:51" in done.stderr.splitlines()[-1]
    assert " = " not in done.stdout


def test_missing_run_variable_fails(tmp_path):
    run, environment = folder(tmp_path, write(tmp_path / "good.txt", 4e6))
    del environment["SIGNOFF_NETLIST"]
    done = script(run, environment)
    assert done.returncode != 0
    assert done.stderr.strip() == "steady: SIGNOFF_NETLIST is not set"


@pytest.mark.parametrize("name, value, message", [("SIGNOFF_CORNER", "nokit", "corner 'nokit' is not in"),
                                                  ("SIGNOFF_TEMP", "warm", "'warm'")])
def test_garbled_run_variable_fails(tmp_path, name, value, message):
    run, environment = folder(tmp_path, write(tmp_path / "good.txt", 4e6))
    environment[name] = value
    done = script(run, environment)
    assert done.returncode != 0
    assert done.stderr.startswith("steady: ") and message in done.stderr
    assert " = " not in done.stdout
