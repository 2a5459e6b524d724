"""How well the gm/ID look-up interpolates between grid points, against direct operating points."""

import sys
import tempfile
import time
from collections import defaultdict
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sizing import gmid, kit, tables  # noqa: E402

PROCESS = "tt"
TEMP = 27
FREQUENCY = 1e6
FIELDS = ("id", "gm", "gds", "cgg")
COLUMNS = FIELDS + ("pygmid id",)
AXES = ("L", "VGS", "VDS", "VSB")

# weak, moderate and strong inversion at L = 0.5 um and 2 um alike, all on the VGS grid
LEVELS = {
    "sg13_hv_nmos": (0.4, 0.65, 1.0),
    "sg13_hv_pmos": (0.45, 0.7, 1.05),
}

# grid values the other axes sit on
LENGTHS = (0.5, 2.0)
VDS = 1.6
VSB = 0.0

# midway values; 6 um lies between the 5 and 7 um lengths
GATE_STEP = 0.0125
DRAIN_MIDWAY = 1.65
TRIODE_MIDWAY = 0.15
BULK_MIDWAY = (0.5, 1.2)
LENGTH_MIDWAY = (0.55, 1.25, 6.0)

# The deck's terminal current also carries the drain junction leakage, which the table's channel
# current leaves out. Below FLOOR that leakage dominates, and the point says nothing of the look-up.
FLOOR = 1e-12

ROWS = ("VGS", "VDS sat", "VDS triode", "VSB", "L", "grid")


def midway(device):
    """Bias points (row, axis, (L, VGS, VDS, VSB)) with one axis between two grid values."""
    found = []
    for length in LENGTHS:
        for vgs in LEVELS[device]:
            found.append(("VGS", "VGS", (length, vgs + GATE_STEP, VDS, VSB)))
            found.append(("VDS sat", "VDS", (length, vgs, DRAIN_MIDWAY, VSB)))
            found.append(("VDS triode", "VDS", (length, vgs, TRIODE_MIDWAY, VSB)))
            for vsb in BULK_MIDWAY:
                found.append(("VSB", "VSB", (length, vgs, VDS, vsb)))
    for length in LENGTH_MIDWAY:
        for vgs in LEVELS[device]:
            found.append(("L", "L", (length, vgs, VDS, VSB)))
    return found


def neighbours(table, axis, bias):
    """The two grid points on either side of bias along axis."""
    index = AXES.index(axis)
    values = table.grid[axis]
    upper = int(np.searchsorted(values, bias[index]))
    found = []
    for value in (values[upper - 1], values[upper]):
        moved = list(bias)
        moved[index] = float(value)
        found.append(tuple(moved))
    return found


def key(bias):
    return tuple(round(value, 6) for value in bias)


def deck(device, length, biases):
    """One device of one length, stepped through its biases with alter."""
    s = tables.DEVICES[device].sign
    lines = [
        f"* {device} L = {length:g} um against the table",
        kit.header(PROCESS, TEMP).rstrip(),
        ".options reltol=1e-5",
        "Vd d 0 dc 0 ac 0",
        "Vg g 0 dc 0 ac 1",
        "Vb b 0 0",
        f"XM1 d g 0 b {device} w={tables.FINGER_UM:g}u l={length:g}u ng=1",
        ".control",
    ]
    for index, (vgs, vds, vsb) in enumerate(biases):
        lines += [
            f"alter Vg dc = {s * vgs:g}",
            f"alter Vd dc = {s * vds:g}",
            f"alter Vb dc = {-s * vsb:g}",
            "alter Vg ac = 1",
            "alter Vd ac = 0",
            "op",
            f"let id_{index} = abs(i(Vd))",
            f"print id_{index}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let gm_{index} = abs(real(i(Vd)))",
            f"let cgg_{index} = abs(imag(i(Vg))) / (2 * pi * {FREQUENCY:g})",
            f"print gm_{index} cgg_{index}",
            "alter Vg ac = 0",
            "alter Vd ac = 1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let gds_{index} = abs(real(i(Vd)))",
            f"print gds_{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct(device, biases, folder):
    """ID, gm, gds and Cgg per um of width at each (L, VGS, VDS, VSB), one deck per length."""
    by_length = defaultdict(list)
    for bias in biases:
        by_length[bias[0]].append(bias)
    found = {}
    for length, group in by_length.items():
        log = kit.run(deck(device, length, [bias[1:] for bias in group]), Path(folder) / f"{device}_{length:g}")
        printed = kit.values(log)
        for index, bias in enumerate(group):
            found[bias] = {field: printed[f"{field}_{index}"] / tables.FINGER_UM for field in FIELDS}
    return found


def looked_up(table, bias):
    point = table.point(*bias)
    gm = point.gm_id * point.id_w
    length, vgs, vds, vsb = bias
    linear = float(table.lookup.look_up("ID", L=length, VGS=vgs, VDS=vds, VSB=vsb))
    return {"id": point.id_w, "gm": gm, "gds": gm / point.gm_gds, "cgg": point.cgg_w, "pygmid id": linear}


def describe(bias):
    length, vgs, vds, vsb = bias
    return f"L {length:g}, VGS {vgs:g}, VDS {vds:g}, VSB {vsb:g}"


def study(device, folder):
    """Worst errors per row of one device, and the number of points below the floor."""
    table = gmid.load(device, PROCESS, TEMP)

    # midway points and their grid neighbours
    cases = [(row, key(bias)) for row, _, bias in midway(device)]
    for _, axis, bias in midway(device):
        cases += [("grid", key(near)) for near in neighbours(table, axis, bias)]
    cases = list(dict.fromkeys(cases))
    sims = direct(device, sorted({bias for _, bias in cases}), folder)

    # worst error per row
    worst = {row: {"count": 0, "errors": dict.fromkeys(COLUMNS, 0.0), "id": -1.0, "bias": ""} for row in ROWS}
    dropped = 0
    for row, bias in cases:
        sim = sims[bias]
        if sim["id"] < FLOOR:
            dropped += 1
            continue
        values = looked_up(table, bias)
        errors = {field: 100 * abs(values[field] / sim[field.split()[-1]] - 1) for field in COLUMNS}
        entry = worst[row]
        entry["count"] += 1
        for field in COLUMNS:
            entry["errors"][field] = max(entry["errors"][field], errors[field])
        if errors["id"] > entry["id"]:
            entry["id"], entry["bias"] = errors["id"], describe(bias)
    return worst, dropped


def main():
    start = time.monotonic()
    results = {}
    with tempfile.TemporaryDirectory() as folder:
        for device in tables.DEVICES:
            results[device] = study(device, folder)

    print(f"{PROCESS}, {TEMP} C; worst |table / ngspice - 1| in %; grid rows are the neighbours of the midway points")
    print()
    print("| device | midway axis | points | ID | gm | gds | Cgg | ID, pygmid alone | worst ID at (um, V) |")
    print("|---|---|---:|---:|---:|---:|---:|---:|---|")
    for device, (worst, _) in results.items():
        for row in ROWS:
            entry = worst[row]
            cells = " | ".join(f"{entry['errors'][field]:.2f}" for field in COLUMNS)
            print(f"| {device} | {row} | {entry['count']} | {cells} | {entry['bias']} |")
    print()
    for device, (_, dropped) in results.items():
        print(f"{device}: {dropped} points below {FLOOR:g} A/um left out")
    print(f"{time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
