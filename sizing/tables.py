"""gm/ID tables of the kit's hv devices, in the layout of the gm/ID starter kit.

One ngspice run sweeps VGS and VDS at every length for each VSB, and writes a
MATLAB file whose struct pygmid's Lookup reads. Figures are per um of width,
from one finger of FINGER_UM, and pmos voltages and currents are magnitudes.
"""

import argparse
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io

from sizing import kit

FINGER_UM = 5.0
TEMPS = (0, 27, 85)
VGS = np.round(np.arange(133) * 0.025, 4)
VDS = np.round(np.arange(34) * 0.1, 4)
VSB = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.4, 1.8])
LONG = [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0]

# operating-point variables of PSP 103.6, read in every sweep
OPVARS = ("ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cjd", "cgsol", "cgdol", "lp_cgbov", "vth", "vdss", "sid", "sfl")
FIELDS = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CDD", "VT", "VDSAT", "STH", "SFL")
DONE = "sweep complete"


@dataclass(frozen=True)
class Device:
    name: str
    sign: int
    lengths: tuple

    @property
    def instance(self):
        return f"n{self.name}"


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", +1, tuple([0.45] + LONG)),
    "sg13_hv_pmos": Device("sg13_hv_pmos", -1, tuple([0.4, 0.45] + LONG)),
}


class TableError(RuntimeError):
    """A sweep's output is missing, short or garbled."""


def name(device, process, temp):
    return f"{device}_{process}_{temp:g}"


def vectors(device):
    names = ["v(g)", "v(d)", "v(b)"]
    for index in range(len(device.lengths)):
        names += [f"@n.xm{index}.{device.instance}[{var}]" for var in OPVARS]
    return names


def deck(device, process, temp):
    s = device.sign
    lines = [f"* {device.name} gm/ID sweep, mos_{process}, {temp:g} C", kit.header(process, temp).rstrip()]
    lines += [".options reltol=1e-5", "Vd d 0 0", "Vg g 0 0", "Vb b 0 0"]
    for index, length in enumerate(device.lengths):
        lines.append(f"XM{index} d g 0 b {device.name} w={FINGER_UM:g}u l={length:g}u ng=1")
    saved = " ".join(vectors(device))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    for index, vsb in enumerate(VSB):
        lines.append(f"alter Vb dc = {-s * vsb:g}")
        lines.append(f"dc Vg 0 {s * VGS[-1]:g} {s * 0.025:g} Vd 0 {s * VDS[-1]:g} {s * 0.1:g}")
        lines.append(f"wrdata vsb{index}.txt {saved}")
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, device, vsb):
    """One VSB of a sweep as an array [vector, VGS, VDS], after checking its grid."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no sweep output")
    with path.open() as handle:
        head = handle.readline().split()
        expected = vectors(device)
        if head[1:] != expected:
            raise TableError(f"{path}: header does not name the swept vectors")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: {error}") from None
    rows = len(VGS) * len(VDS)
    if data.shape != (rows, len(expected) + 1):
        raise TableError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected {rows} of {len(expected) + 1}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: values that are not finite")

    # ngspice steps the first source inside the second
    s = device.sign
    gate = np.tile(VGS, len(VDS))
    drain = np.repeat(VDS, len(VGS))
    if not (np.allclose(s * data[:, 1], gate, atol=1e-6) and np.allclose(s * data[:, 2], drain, atol=1e-6)):
        raise TableError(f"{path}: swept voltages are not the table's grid")
    if not np.allclose(-s * data[:, 3], vsb, atol=1e-6):
        raise TableError(f"{path}: bulk is not at VSB = {vsb:g} V")
    return data[:, 4:].T.reshape(len(expected) - 3, len(VDS), len(VGS)).transpose(0, 2, 1)


def assemble(folder, device, process, temp):
    """The starter-kit struct of one device, corner and temperature from its run folder."""
    count = len(device.lengths)
    shape = (count, len(VGS), len(VDS), len(VSB))
    raw = {var: np.zeros(shape) for var in OPVARS}
    for index, vsb in enumerate(VSB):
        sweep = read_sweep(Path(folder) / f"vsb{index}.txt", device, vsb)
        for length in range(count):
            for number, var in enumerate(OPVARS):
                raw[var][length, :, :, index] = sweep[length * len(OPVARS) + number]

    per_um = {
        "ID": raw["ids"],
        "GM": raw["gm"],
        "GMB": raw["gmb"],
        "GDS": raw["gds"],
        "CGG": raw["cgg"] + raw["cgsol"] + raw["cgdol"] + raw["lp_cgbov"],
        "CGS": raw["cgs"] + raw["cgsol"],
        "CGD": raw["cgd"] + raw["cgdol"],
        "CDD": raw["cdd"] + raw["cjd"] + raw["cgdol"],
        "STH": raw["sid"],
        "SFL": raw["sfl"],
    }
    table = {key: (value / FINGER_UM).astype(np.float32) for key, value in per_um.items()}
    table["VT"] = raw["vth"].astype(np.float32)
    table["VDSAT"] = raw["vdss"].astype(np.float32)
    table.update(
        INFO=f"IHP SG13G2 {device.name}, cornerMOShv mos_{process}, per um of width from one {FINGER_UM:g} um finger",
        CORNER=process,
        TEMP=273.15 + temp,
        NFING=1.0,
        W=1.0,
        FINGER_W=FINGER_UM,
        L=np.array(device.lengths),
        VGS=VGS,
        VDS=VDS,
        VSB=VSB,
    )
    return table


def write(table, path, device):
    """Write the struct under the device's name, through a temporary file so that no half table is left."""
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    scipy.io.savemat(partial, {device: table}, do_compression=True)
    os.replace(partial, path)


def build_one(out, device, process, temp):
    label = name(device.name, process, temp)
    target = Path(out) / f"{label}.mat"
    folder = Path(out) / "runs" / label
    target.unlink(missing_ok=True)
    shutil.rmtree(folder, ignore_errors=True)
    start = time.monotonic()
    log = kit.run(deck(device, process, temp), folder, "sweep")
    if DONE not in log:
        raise kit.SpiceError(f"{folder}/sweep.sp: the run stopped before its last sweep")
    table = assemble(folder, device, process, temp)
    write(table, target, device.name)
    for index in range(len(VSB)):
        (folder / f"vsb{index}.txt").unlink()
    return label, time.monotonic() - start


def build(out, jobs, only=None):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    work = [(device, process, temp) for device in DEVICES.values() for process in kit.PROCESSES for temp in TEMPS]
    if only:
        work = [item for item in work if name(item[0].name, item[1], item[2]) in only]
        if len(work) != len(set(only)):
            raise ValueError(f"unknown tables in {sorted(only)}")
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_one, out, *item) for item in work]
        for future in futures:
            try:
                label, seconds = future.result()
                print(f"{label}: {seconds:.1f} s")
            except (kit.SpiceError, TableError) as error:
                failures.append(str(error))
                print(f"error: {error}", file=sys.stderr)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("only", nargs="*", help="tables to build, such as sg13_hv_nmos_tt_27")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        failures = build(args.out, args.jobs, set(args.only))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{len(failures)} failed, {time.monotonic() - start:.0f} s on {args.jobs} jobs")
    return 1 if failures else 0
