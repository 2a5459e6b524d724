"""Tune bench figures from its two waveforms, after the oscillation guard, and the tool's prediction of them."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import kit, operating, predict, waveform  # noqa: E402

NAMES = ["vo2", "i_vdd", "i_iref", "i_itune"]
FIGURES = ["f_low_mhz", "f_high_mhz", "idd_low_ua", "idd_high_ua", "idd_max_ua", "vo2_low_v", "vo2_high_v",
           "vo2_dc_low_v", "vo2_dc_high_v"]
PREDICTED = ["f_low_predicted_mhz", "f_high_predicted_mhz", "vo2_low_predicted_v", "vo2_high_predicted_v",
             "vo2_dc_low_predicted_v", "vo2_dc_high_predicted_v", "f_error_pct", "vo2_error_pct"]


def end(path, expected):
    time, vectors = waveform.read_wrdata(path, NAMES)
    oscillation = waveform.settle(time, vectors["vo2"], expected)
    supply = vectors["i_vdd"] + vectors["i_iref"] + vectors["i_itune"]
    window = (oscillation.start, oscillation.stop)
    return (oscillation, waveform.cycle_average(time, supply, *window),
            waveform.cycle_average(time, vectors["vo2"], *window))


def figures(folder, expected):
    low, idd_low, level_low = end(folder / "tune_low.txt", expected)
    high, idd_high, level_high = end(folder / "tune_high.txt", expected)
    return {
        "f_low_mhz": low.f0 / 1e6,
        "f_high_mhz": high.f0 / 1e6,
        "idd_low_ua": idd_low * 1e6,
        "idd_high_ua": idd_high * 1e6,
        "idd_max_ua": max(idd_low, idd_high) * 1e6,
        "vo2_low_v": low.amplitude,
        "vo2_high_v": high.amplitude,
        "vo2_dc_low_v": level_low,
        "vo2_dc_high_v": level_high,
    }


def error_pct(predicted, measured):
    """Larger relative error of the two tuning ends, in percent."""
    errors = [abs(p / m - 1) for p, m in zip(predicted, measured)]
    # max() keeps or drops a nan by its place in the list
    if not all(math.isfinite(error) for error in errors):
        return math.nan
    return 100 * max(errors)


def compare(measured, rows):
    """Prediction figures against the measured ends; rows are the low and the high itune."""
    low, high = rows
    f_low, f_high = low.f0 / 1e6, high.f0 / 1e6
    return {
        "f_low_predicted_mhz": f_low,
        "f_high_predicted_mhz": f_high,
        "vo2_low_predicted_v": low.amplitude,
        "vo2_high_predicted_v": high.amplitude,
        "vo2_dc_low_predicted_v": low.levels["vo2"],
        "vo2_dc_high_predicted_v": high.levels["vo2"],
        "f_error_pct": error_pct((f_low, f_high), (measured["f_low_mhz"], measured["f_high_mhz"])),
        "vo2_error_pct": error_pct((low.amplitude, high.amplitude), (measured["vo2_low_v"], measured["vo2_high_v"])),
    }


def prediction(folder, values):
    """predict on the netlist of this run, at its corner and temperature."""
    point = predict.corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]))
    itunes = [values["itune_low"], values["itune_high"]]
    return predict.predict(folder / "cells.spice", point, itunes, folder / "predict")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = operating.read()
    try:
        measured = figures(folder, values["vo2_expected"])
    except waveform.NotOscillating as error:
        print(f"guard: {error}")
        measured = dict.fromkeys(FIGURES, float("nan"))
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")

    # nan, so that the prediction rows fail, when predict cannot run
    try:
        compared = compare(measured, prediction(folder, values))
    except (KeyError, ValueError, kit.SpiceError) as error:
        print(f"predict: {error}")
        compared = dict.fromkeys(PREDICTED, float("nan"))
    for name, value in compared.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
