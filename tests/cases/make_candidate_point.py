"""Writes tests/cases/candidate_point.json: predict's settled model of the loop candidate at one point.

    build/venv/bin/python tests/cases/make_candidate_point.py
"""

import dataclasses
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import operating, predict  # noqa: E402

CORNER, TEMP, ITUNE = "fast", 85.0, 12e-6


def main():
    point = predict.corner(CORNER, TEMP)
    row = predict.row(ROOT / "design" / "vdta_osc_loop.spice", point, ITUNE, operating.read()["iref_nom"],
                      ROOT / "build" / "predict" / "candidate_point")
    model = {name: float(value) for name, value in dataclasses.asdict(row.model).items()}
    text = json.dumps({
        "made_by": "build/venv/bin/python tests/cases/make_candidate_point.py",
        "corner": CORNER, "temp": TEMP, "itune": ITUNE,
        "model": model, "scale": float(row.scale), "f0": float(row.f0),
    }, indent=1)
    (ROOT / "tests" / "cases" / "candidate_point.json").write_text(text + "\n")


if __name__ == "__main__":
    main()
