import functools
import subprocess
from pathlib import Path

import pytest

from sizing import firstcut as fc
from sizing import kit, operating, predict

ROOT = Path(__file__).resolve().parents[1]


def figures(text, bench, corner="tt"):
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
    text = "tune tt temp=0: f_high_mhz=9.4\ntune tt: f_low_mhz=1.55, f_high_mhz=9.2, idd_high_ua=300\n"
    assert figures(text, "tune")["f_high_mhz"] == 9.2
    with pytest.raises(ValueError):
        figures("tune slow: f_high_mhz=9.2\n", "tune")
    with pytest.raises(ValueError):
        figures("tune tt: nothing here\n", "tune")
    with pytest.raises(ValueError):
        figures("tune tt: f_high_mhz=fast\n", "tune")
    assert "ta" not in figures("tune tt: ta=1e-6..2e-6, f_low_mhz=1.5\n", "tune")


@functools.cache
def sim(bench):
    run = subprocess.run(
        ["signoff", "sim", "signoff/vdta_osc.toml", bench, "--schematic", "--corner", "tt"],
        cwd=ROOT, capture_output=True, text=True, timeout=900,
    )
    # exit status 1 is a missed row, which signoff/pending may list, and the figures are still printed
    assert run.returncode in (0, 1), run.stdout + run.stderr
    return figures(run.stdout, bench)


def test_tune_against_hand_calculation():
    tune = sim("tune")
    itune = operating.read()["itune_high"]
    assert tune["f_high_mhz"] == pytest.approx(fc.f0_high_hand() / 1e6, rel=0.2)
    assert tune["idd_high_ua"] == pytest.approx(fc.supply_current(itune) * 1e6, rel=0.1)
    assert tune["idd_max_ua"] == max(tune["idd_low_ua"], tune["idd_high_ua"])


def operating_vo2(itune, folder):
    point = predict.corner("tt")
    deck = predict.operating_deck(point, ROOT / "design" / "vdta_osc.spice", itune, operating.read()["iref_nom"])
    return kit.values(kit.run(deck, folder, "op"))["vo2_dc"]


def test_vo2_level_against_tune_transient(tmp_path):
    # predict's level is the operating point's plus the describing function's DC shift, and the shift must
    # match the transient's cycle-averaged Vo2 within 30 %, which a factor of 2 or a wrong sign misses
    tune = sim("tune")
    values = operating.read()
    for end in ("low", "high"):
        shift = tune[f"vo2_dc_{end}_v"] - operating_vo2(values[f"itune_{end}"], tmp_path / end)
        assert shift > 0.05
        error = tune[f"vo2_dc_{end}_predicted_v"] - tune[f"vo2_dc_{end}_v"]
        assert abs(error) < 0.3 * shift


def test_powerdown_against_switch_off_current():
    powerdown = sim("powerdown")
    assert powerdown["i_iref_na"] == pytest.approx(powerdown["i_switch_off_na"], rel=0.25)
    parts = powerdown["i_vdd_na"] + powerdown["i_iref_na"] + powerdown["i_itune_na"]
    assert powerdown["idd_na"] == pytest.approx(parts, rel=1e-3)
