import re
import subprocess
from pathlib import Path

import pytest

from sizing import firstcut as fc

ROOT = Path(__file__).resolve().parents[1]


def figures(text, bench="osc", corner="tt"):
    line = next((l for l in text.splitlines() if l.startswith(f"{bench} {corner}:")), None)
    if line is None:
        raise ValueError(f"no {bench} {corner} line in the signoff sim output")
    found = {}
    for item in line.split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        if ".." in value:
            continue
        found[name] = float(value)
    if not found:
        raise ValueError("no figures on the signoff sim line")
    return found


def test_figures_parse_and_reject():
    text = "osc tt: f_low_mhz=1.55, f_high_mhz=9.2, idd_high_ua=300\n"
    assert figures(text)["f_high_mhz"] == 9.2
    with pytest.raises(ValueError):
        figures("osc slow: f_high_mhz=9.2\n")
    with pytest.raises(ValueError):
        figures("osc tt: nothing here\n")
    with pytest.raises(ValueError):
        figures("osc tt: f_high_mhz=fast\n")
    assert "ta" not in figures("osc tt: ta=1e-6..2e-6, f_low_mhz=1.5\n")


def test_schematic_f0_against_hand_calculation():
    run = subprocess.run(
        ["signoff", "sim", "signoff/vdta_osc.toml", "osc", "--schematic", "--corner", "tt"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    sim = figures(run.stdout)
    hand = fc.f0_high_hand() / 1e6
    assert sim["vo2_pp_high_v"] > 0.2 and sim["vo2_pp_low_v"] > 0.2
    assert sim["f_high_mhz"] == pytest.approx(hand, rel=0.2)
    assert sim["f_low_mhz"] < 2.0 < 8.0 < sim["f_high_mhz"]
