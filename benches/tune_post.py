"""Tune bench figures from its two waveforms, after the oscillation guard."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import operating, waveform  # noqa: E402

NAMES = ["vo2", "i_vdd", "i_iref", "i_itune"]
FIGURES = ["f_low_mhz", "f_high_mhz", "idd_low_ua", "idd_high_ua", "idd_max_ua", "vo2_low_v", "vo2_high_v"]


def end(path, expected):
    time, vectors = waveform.read_wrdata(path, NAMES)
    oscillation = waveform.settle(time, vectors["vo2"], expected)
    supply = vectors["i_vdd"] + vectors["i_iref"] + vectors["i_itune"]
    return oscillation, waveform.cycle_average(time, supply, oscillation.start, oscillation.stop)


def figures(folder, expected):
    low, idd_low = end(folder / "tune_low.txt", expected)
    high, idd_high = end(folder / "tune_high.txt", expected)
    return {
        "f_low_mhz": low.f0 / 1e6,
        "f_high_mhz": high.f0 / 1e6,
        "idd_low_ua": idd_low * 1e6,
        "idd_high_ua": idd_high * 1e6,
        "idd_max_ua": max(idd_low, idd_high) * 1e6,
        "vo2_low_v": low.amplitude,
        "vo2_high_v": high.amplitude,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    expected = operating.read()["vo2_expected"]
    try:
        values = figures(folder, expected)
    except waveform.NotOscillating as error:
        print(f"guard: {error}")
        values = dict.fromkeys(FIGURES, float("nan"))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
