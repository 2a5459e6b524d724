"""Transient runs of the behavioural vdta_osc built on the zc_vdta Verilog-A model."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import kit, predict
from sizing import waveform as wf

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "veriloga" / "vdta_osc_model.spice"
OSDI = ROOT / "build" / "osdi" / "zc_vdta.osdi"

OUTPUTS = ("vo1", "vo2", "vo3", "vo4")
VDD = 3.3
IREF = 5e-6
KICK = 5e-3
STOP = 100e-6
STEP = 1e-9
# least vo2 amplitude that counts as settled is half of this
EXPECTED = 0.02

NetlistError = predict.PredictError


@dataclass(frozen=True)
class Result:
    f0: float
    amplitude: float
    phases: dict
    start: float
    stop: float


def parameters(text):
    """Names of the .param lines of a netlist, lower case."""
    return {name.lower() for name in re.findall(r"^\s*\.param\s+([A-Za-z_]\w*)\s*=", text, re.M | re.I)}


def deck(netlist, itune, params, stop, step):
    netlist = predict.check_netlist(netlist)
    text = netlist.read_text()
    if not itune > 0:
        raise ValueError("itune must be positive")

    # overrides, after the netlist's own values
    known = parameters(text)
    overrides = []
    for name, value in (params or {}).items():
        if name.lower() not in known:
            raise NetlistError(f"{netlist}: no .param {name}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value}")
        overrides.append(f".param {name} = {value:.12g}")

    loads = [f"Cl{index} {name} 0 {predict.LOAD:g}" for index, name in enumerate(OUTPUTS, 1)]
    lines = [
        "* vdta_osc behavioural transient",
        f'.include "{netlist.resolve()}"',
        *overrides,
        "",
        f"Vdd vdd 0 {VDD:g}",
        f"Ven en 0 {VDD:g}",
        f"Iref vdd iref {IREF:g}",
        f"Itune vdd itune {itune:.12g}",
        "X1 vdd 0 en iref itune vo1 vo2 vo3 vo4 vdta_osc",
        *loads,
        f".ic v(vo2)={KICK:g}",
        "",
        ".control",
        "set num_threads=1",
        f"tran {step:g} {stop:g} uic",
        "wrdata model.txt " + " ".join(f"v({name})" for name in OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fundamental(time, value, f0, start, stop):
    """Phase in degrees of the sine at f0 fitted over [start, stop]."""
    cycles = round((stop - start) * f0)
    grid = np.linspace(start, stop, 200 * cycles, endpoint=False)
    samples = np.interp(grid, time, value)
    w = 2 * math.pi * f0 * (grid - start)
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (a, b, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.degrees(math.atan2(-b, a))


def transient(netlist, itune, folder, params=None, osdi=OSDI, stop=STOP, step=STEP, expected=EXPECTED):
    """Run the oscillator at itune (A) and measure f0, the vo2 amplitude and the phases against vo1."""
    folder = Path(folder)
    kit.run(deck(netlist, itune, params, stop, step), folder, name="model", osdi=(osdi,))
    time, vectors = wf.read_wrdata(folder / "model.txt", OUTPUTS)
    settled = wf.settle(time, vectors["vo2"], expected)
    raw = {name: fundamental(time, vectors[name], settled.f0, settled.start, settled.stop) for name in OUTPUTS}
    phases = {name: predict.wrap(raw[name] - raw["vo1"]) for name in OUTPUTS}
    return Result(settled.f0, settled.amplitude, phases, settled.start, settled.stop)
