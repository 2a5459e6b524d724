"""Worked example of doc/predictor.md: the schematic and an extracted netlist at one corner and itune.

    build/venv/bin/python doc/predictor_example.py build/signoff/vdta_osc/spec/tune/slow/cells.spice
"""

import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import predict  # noqa: E402

CORNER, TEMP, ITUNE = "slow", 85.0, 12e-6
FOLDER = Path("build/predict/example")
SWAPPED = ("c12", "tau1", "tau2", "r_vx", "c2", "c1", "r1", "alpha1", "beta1", "gm2")


def settle(model):
    scale = predict.settled_scale(model)
    return scale, predict.growth(model, scale).imag / (2 * math.pi)


def show(name, row):
    figures = predict.values(row)
    print(f"{name}: " + ", ".join(f"{key} = {figures[key]:.4g}" for key in predict.COLUMNS))


def main(extracted):
    point = predict.corner(CORNER, TEMP)
    iref = predict.operating.read()["iref_nom"]
    schematic = predict.predict("design/vdta_osc.spice", point, [ITUNE], FOLDER / "schematic")[0]
    layout = predict.predict(extracted, point, [ITUNE], FOLDER / "extracted")[0]
    show("schematic", schematic)
    show("extracted", layout)

    # each parameter of the extracted model set back to the schematic's, both taken at the extracted f0
    base = layout.model
    ports = predict.measure(predict.check_netlist("design/vdta_osc.spice"), point, ITUNE, iref, FOLDER / "schematic_ports")
    reference = predict.local(ports, base.frequency)
    print(f"extracted model at its own f0: settled gm1 scale {layout.scale:.4f}, f0 {layout.f0 / 1e6:.3f} MHz")
    for name in SWAPPED:
        model = dataclasses.replace(base, **{name: getattr(reference, name)})
        scale, frequency = settle(model)
        print(f"{name:>7} {getattr(base, name):.4g} -> {getattr(reference, name):.4g}: f0 {frequency / 1e6:.3f} MHz, "
              f"gm1 scale {scale:.4f}")


if __name__ == "__main__":
    main(sys.argv[1])
