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
