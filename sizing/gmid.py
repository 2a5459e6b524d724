"""Look-ups in the gm/ID tables, read through pygmid.

Capacitances and voltages come from pygmid's look-up, which is linear in L,
VDS and VSB. Currents, conductances and noise densities are interpolated
here on a log scale, because between two VSB points a linear step reads ID
up to 264 % high near threshold. Along VGS every field is a monotone cubic
through the grid. Nothing is extrapolated.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pygmid
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from sizing import kit, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
AXES = ("L", "VGS", "VDS", "VSB")
UNITS = {"L": "um", "VGS": "V", "VDS": "V", "VSB": "V"}
LOG = ("ID", "GM", "GMB", "GDS", "STH", "SFL")
EDGE = 1e-9


class TableError(RuntimeError):
    """A table is missing, truncated or garbled."""


class OutOfGrid(ValueError):
    """A point lies outside the table."""


@dataclass(frozen=True)
class Point:
    id_w: float
    gm_id: float
    gm_gds: float
    ft: float
    cgg_w: float
    vth: float
    vgs: float
    values: dict


def bracket(axis, x):
    """The two grid indices around x with their linear weights."""
    index = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    t = float(np.clip((x - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    return [(index, 1.0 - t), (index + 1, t)]


def path(device, process, temp, folder=TABLES):
    if device not in tables.DEVICES:
        raise OutOfGrid(f"unknown device {device!r}, expected one of {', '.join(tables.DEVICES)}")
    if process not in kit.PROCESSES:
        raise OutOfGrid(f"unknown corner {process!r}, expected one of {', '.join(kit.PROCESSES)}")
    if not any(math.isclose(temp, known, abs_tol=EDGE) for known in tables.TEMPS):
        raise OutOfGrid(f"no table at {temp:g} C, only at {', '.join(f'{t:g}' for t in tables.TEMPS)} C")
    return Path(folder) / f"{tables.name(device, process, round(temp))}.mat"


def load(device, process, temp, folder=TABLES):
    return Table(path(device, process, temp, folder))


class Table:
    def __init__(self, file):
        file = Path(file)
        if not file.is_file():
            raise TableError(f"{file}: no such table; make builds the tables")
        try:
            self.lookup = pygmid.Lookup(str(file))
        except Exception as error:
            raise TableError(f"{file}: not a readable table ({type(error).__name__}: {error})") from None
        self.file = file
        try:
            self.grid = {axis: np.atleast_1d(self.lookup[axis]).astype(float) for axis in AXES}
            shape = tuple(len(self.grid[axis]) for axis in AXES)
            for field in tables.FIELDS:
                if self.lookup[field].shape != shape:
                    raise TableError(f"{file}: {field} has shape {self.lookup[field].shape}, expected {shape}")
                if not np.all(np.isfinite(self.lookup[field])):
                    raise TableError(f"{file}: {field} holds values that are not finite")
        except ValueError as error:
            raise TableError(f"{file}: {error}") from None
        for axis, values in self.grid.items():
            if len(values) < 2 or np.any(np.diff(values) <= 0):
                raise TableError(f"{file}: the {axis} axis does not increase")
        if self.grid["L"][0] <= 0:
            raise TableError(f"{file}: lengths must be positive")
        self.data = {field: np.asarray(self.lookup[field], dtype=float) for field in LOG}

    def check(self, **point):
        for axis, value in point.items():
            values = self.grid[axis]
            if not values[0] - EDGE <= value <= values[-1] + EDGE:
                unit = UNITS[axis]
                raise OutOfGrid(f"{axis} = {value:g} {unit} lies outside the table, {values[0]:g} to {values[-1]:g} {unit}")

    def along(self, field, l, vds, vsb):
        """A field over the VGS grid at one L, VDS and VSB."""
        self.check(L=l, VDS=vds, VSB=vsb)
        if field in LOG:
            return self.along_log(field, l, vds, vsb)
        return np.atleast_1d(self.lookup.look_up(field, L=l, VGS=self.grid["VGS"], VDS=vds, VSB=vsb)).astype(float)

    def along_log(self, field, l, vds, vsb):
        """Log-linear in log L and VSB. Along VDS only gds is, because it falls exponentially
        in weak-inversion triode; the rest are linear there, where the current starts from zero."""
        data = self.data[field]
        lengths = bracket(np.log(self.grid["L"]), math.log(l))
        bulks = bracket(self.grid["VSB"], vsb)
        drains = [(index, weight) for index, weight in bracket(self.grid["VDS"], vds) if weight > 0]

        def mix(drain_weights):
            return self.log_linear(
                [
                    (data[length, :, drain, bulk], wl * wd * wb)
                    for length, wl in lengths
                    for bulk, wb in bulks
                    for drain, wd in drain_weights
                    if wl * wd * wb > 0
                ]
            )

        if field == "GDS":
            return mix(drains)
        return sum(weight * mix([(drain, 1.0)]) for drain, weight in drains)

    @staticmethod
    def log_linear(corners):
        columns = np.array([column for column, _ in corners])
        weights = np.array([weight for _, weight in corners])[:, None]

        # leakage makes a few entries near VGS = 0 negative; those alone are taken linearly
        positive = np.all(columns > 0, axis=0)
        logarithmic = np.exp(np.sum(weights * np.log(np.where(positive, columns, 1.0)), axis=0))
        return np.where(positive, logarithmic, np.sum(weights * columns, axis=0))

    def curve(self, field, l, vds, vsb):
        values = self.along(field, l, vds, vsb)
        if field in LOG and np.all(values > 0):
            interpolant = PchipInterpolator(self.grid["VGS"], np.log(values))
            return lambda vgs: float(np.exp(interpolant(vgs)))
        interpolant = PchipInterpolator(self.grid["VGS"], values)
        return lambda vgs: float(interpolant(vgs))

    def point(self, l, vgs, vds, vsb=0.0):
        """Figures at a bias; l in um, voltages in V (magnitudes for the pmos)."""
        self.check(L=l, VGS=vgs, VDS=vds, VSB=vsb)
        values = {field: self.curve(field, l, vds, vsb)(vgs) for field in tables.FIELDS}
        if values["ID"] <= 0 or values["GDS"] <= 0 or values["CGG"] <= 0:
            raise OutOfGrid(f"no conduction at VGS = {vgs:g} V, VDS = {vds:g} V")
        return Point(
            id_w=values["ID"],
            gm_id=values["GM"] / values["ID"],
            gm_gds=values["GM"] / values["GDS"],
            ft=values["GM"] / (2 * math.pi * values["CGG"]),
            cgg_w=values["CGG"],
            vth=values["VT"],
            vgs=vgs,
            values=values,
        )

    def vgs_for_gm_id(self, gm_id, l, vds, vsb=0.0):
        """VGS at which gm/ID falls to gm_id, on the strong-inversion side of its peak."""
        ratio = self.along("GM", l, vds, vsb) / np.maximum(self.along("ID", l, vds, vsb), 1e-300)
        peak = int(np.argmax(ratio))
        if gm_id > ratio[peak]:
            raise OutOfGrid(f"gm/ID = {gm_id:g} /V is above the largest, {ratio[peak]:.4g} /V, at this point")
        if gm_id < ratio[-1]:
            raise OutOfGrid(f"gm/ID = {gm_id:g} /V is below {ratio[-1]:.4g} /V, its value at VGS = {self.grid['VGS'][-1]:g} V")
        gm = self.curve("GM", l, vds, vsb)
        current = self.curve("ID", l, vds, vsb)
        vgs = self.grid["VGS"]
        for index in range(peak, len(vgs) - 1):
            if ratio[index] >= gm_id >= ratio[index + 1]:
                return brentq(lambda v: gm(v) / current(v) - gm_id, vgs[index], vgs[index + 1], xtol=1e-7)
        raise OutOfGrid(f"gm/ID = {gm_id:g} /V is not crossed right of its peak")

    def vgs_for_id(self, id_w, l, vds, vsb=0.0):
        """VGS at which the current per um reaches id_w."""
        current = self.along("ID", l, vds, vsb)
        vgs = self.grid["VGS"]
        if not current[0] <= id_w <= current[-1]:
            raise OutOfGrid(f"ID/W = {id_w:g} A/um lies outside {current[0]:.3g} to {current[-1]:.3g} A/um at this point")
        curve = self.curve("ID", l, vds, vsb)
        index = int(np.searchsorted(current, id_w))
        low, high = vgs[max(index - 1, 0)], vgs[min(index, len(vgs) - 1)]
        if low == high:
            return float(low)
        return brentq(lambda v: curve(v) - id_w, low, high, xtol=1e-7)
