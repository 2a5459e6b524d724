import importlib.util
import math
from pathlib import Path

import pytest

from sizing import operating

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tune_post", ROOT / "benches" / "tune_post.py")
tune_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tune_post)


def write(path, frequency, amplitude, i_vdd, i_iref=5e-6, i_itune=1e-6, cycles=14, steps=40):
    lines = []
    for step in range(cycles * steps + steps // 4):
        t = step / (frequency * steps)
        vo2 = 1.65 + amplitude * math.sin(2 * math.pi * frequency * t)
        ripple = 1e-6 * math.sin(2 * math.pi * frequency * t)
        values = [vo2, i_vdd + ripple, i_iref, i_itune]
        lines.append(" ".join(f"{t:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("low_vdd, high_vdd", [(300e-6, 100e-6), (100e-6, 300e-6)])
def test_idd_max_takes_the_larger_end(tmp_path, low_vdd, high_vdd):
    write(tmp_path / "tune_low.txt", 1.5e6, 0.35, low_vdd)
    write(tmp_path / "tune_high.txt", 9e6, 0.35, high_vdd, i_itune=12e-6)
    values = tune_post.figures(tmp_path, 0.35)
    assert values["f_low_mhz"] == pytest.approx(1.5, rel=1e-3)
    assert values["f_high_mhz"] == pytest.approx(9.0, rel=1e-3)
    larger = max(low_vdd + 6e-6, high_vdd + 17e-6)
    assert values["idd_max_ua"] == pytest.approx(larger * 1e6, rel=1e-3)
    assert values["vo2_dc_low_v"] == pytest.approx(1.65, abs=1e-4)
    assert values["vo2_dc_high_v"] == pytest.approx(1.65, abs=1e-4)


def test_predicted_levels_of_each_end():
    compared = tune_post.compare(MEASURED, [End(1.5e6, 0.45, 1.81), End(8e6, 0.5, 1.79)])
    assert (compared["vo2_dc_low_predicted_v"], compared["vo2_dc_high_predicted_v"]) == (1.81, 1.79)


def test_dead_end_gives_nan(tmp_path, capsys, monkeypatch):
    write(tmp_path / "tune_low.txt", 1.5e6, 0.1, 60e-6)
    write(tmp_path / "tune_high.txt", 9e6, 0.35, 300e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tune_post.main()
    out = capsys.readouterr().out
    assert all(f"{name} = nan" in out for name in tune_post.FIGURES)


def test_missing_waveform_fails(tmp_path):
    write(tmp_path / "tune_low.txt", 1.5e6, 0.35, 60e-6)
    with pytest.raises(tune_post.waveform.WaveformError):
        tune_post.figures(tmp_path, 0.35)


def test_operating_values():
    values = operating.read()
    assert values["itune_low"] < values["itune_high"]
    assert operating.number("12u") == pytest.approx(12e-6)
    assert operating.number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        operating.number("twelve")


def test_operating_values_missing(tmp_path):
    (tmp_path / "operating.sp").write_text(".param iref_nom = 5u\n")
    with pytest.raises(ValueError, match="itune_low"):
        operating.read(tmp_path / "operating.sp")


# prediction figures

class End:
    def __init__(self, f0, amplitude, level=1.8):
        self.f0 = f0
        self.amplitude = amplitude
        self.levels = {"vo2": level}


MEASURED = {"f_low_mhz": 1.5, "f_high_mhz": 8.0, "vo2_low_v": 0.45, "vo2_high_v": 0.5}


@pytest.mark.parametrize("low, high", [(1.1015, 1.02), (1.02, 1.1015), (0.8985, 1.02), (1.02, 0.8985)])
def test_prediction_error_takes_the_larger_end(low, high):
    rows = [End(1.5e6 * low, 0.45 * high), End(8.0e6 * high, 0.5 * low)]
    compared = tune_post.compare(MEASURED, rows)
    assert compared["f_error_pct"] == pytest.approx(10.15, rel=1e-6, abs=0)
    assert compared["vo2_error_pct"] == pytest.approx(10.15, rel=1e-6, abs=0)
    assert compared["f_error_pct"] > 10
    assert compared["f_low_predicted_mhz"] == pytest.approx(1.5 * low, rel=1e-9, abs=0)


def test_prediction_error_just_inside():
    rows = [End(1.5e6 * 1.0985, 0.45 * 0.9015), End(8.0e6, 0.5)]
    compared = tune_post.compare(MEASURED, rows)
    assert compared["f_error_pct"] == pytest.approx(9.85, rel=1e-6, abs=0)
    assert compared["vo2_error_pct"] == pytest.approx(9.85, rel=1e-6, abs=0)


@pytest.mark.parametrize("low, high", [(math.nan, 0.5), (0.45, math.nan)])
def test_no_amplitude_at_either_end_gives_nan(low, high):
    compared = tune_post.compare(MEASURED, [End(1.5e6, low), End(8e6, high)])
    assert math.isnan(compared["vo2_error_pct"])
    assert compared["f_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ends", [("f_low_mhz",), ("f_high_mhz",)])
def test_unmeasured_end_gives_nan(ends):
    measured = dict(MEASURED, **{name: math.nan for name in ends})
    compared = tune_post.compare(measured, [End(1.5e6, 0.45), End(8e6, 0.5)])
    assert math.isnan(compared["f_error_pct"])


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "hot"},
                                         {"SIGNOFF_CORNER": "nokit", "SIGNOFF_TEMP": "27"},
                                         {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}])
def test_prediction_that_cannot_run_prints_nan(tmp_path, capsys, monkeypatch, environment):
    write(tmp_path / "tune_low.txt", 1.5e6, 0.35, 60e-6)
    write(tmp_path / "tune_high.txt", 9e6, 0.35, 300e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    tune_post.main()
    out = capsys.readouterr().out
    assert "f_low_mhz = 1.5" in out
    assert all(f"{name} = nan" in out for name in tune_post.PREDICTED)
