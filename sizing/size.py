"""Passives, k and the loop's lead of vdta_osc from the specification and predict's measurements."""

import dataclasses
import itertools
import json
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import kit, operating, predict

CORNERS = ("tt", "slow", "fast")
ENDS = ("low", "high")
SEGMENTS = tuple(f"XR1S{index}" for index in range(1, 11))
LEAD = ("XCPT", "XCMT")
RESISTOR = "rppd"
CAPACITOR = "cap_cmim"

SIZES = Path(__file__).resolve().parents[1] / "design" / "vdta_osc.sizes.toml"
TONE = 4e6
# f0 levels off at the top of the range, so the 4 MHz point is searched for until it lands this close
TONE_TOLERANCE = 0.01
TONE_ROWS = 6
K_TARGET = 28.0
GRID = 0.1
# the steady bench's 30 mismatch samples at tt on the loop candidate spread 1.13 to 1.69 degrees
# around the corner's own 1.34 (commit 224a571)
MISMATCH_RESERVE_DEG = 0.5
# a fault copy needs about ten times the settled gm1, so the scale search reaches further than predict's
FAULT_REACH = 1e3
# The error amplifier's PMOS input leaves saturation once vctl passes its gate (pkf) by |Vtp|, which held
# vctl at 1.64 V in an enable run at slow and 85 C (doc/loop_enable.py), so the ceiling is read below that.
CEILING_CONTROL = 1.5


class SizeError(ValueError):
    """A netlist, specification or measurement that the sizer refuses."""


# first-order loop

def first_order(res, c12, r1, c1, c2, gm2):
    """Settled gm1 R1 and f0 of the loop with a residual delay res and coupling c12."""
    gm1_r1 = (1 - gm2 * r1 * c12 / c2) / (1 + gm2 * res / c2)
    ideal = gm2 / (r1 * c1 * c2)
    omega2 = ideal * (1 - ideal * r1 ** 2 * c1 * c12) / (1 + ideal * r1 * c1 * res)
    return gm1_r1, math.sqrt(omega2) / (2 * math.pi) if omega2 > 0 else math.nan


def ratio(frequency, r1, c1, c2, gm2):
    """gm2 over the gm2 that ideally oscillates at frequency."""
    omega = 2 * math.pi * frequency
    return gm2 / (omega ** 2 * r1 * c1 * c2)


def margin(frequency, res, c12, r1, c1, c2, gm2):
    """Real-part balance at frequency, which the loop reaches while this is not negative."""
    omega = 2 * math.pi * frequency
    rho = ratio(frequency, r1, c1, c2, gm2)
    return rho - 1 - rho * omega ** 2 * r1 * c1 * res - rho ** 2 * omega ** 2 * r1 ** 2 * c1 * c12


def node2_lead(frequency, c2, r_vx):
    """Lead of node 2's loss at frequency: a conductance beside C2 advances V2 by 1 / (w C2 R_vx)."""
    omega = 2 * math.pi * frequency
    return 1 / (omega ** 2 * c2 * r_vx) if r_vx > 0 else 0.0


def balance(top, frequency):
    """The margin of one itune end from its measured figures."""
    return margin(frequency, top.effective(frequency), top.c12, top.r1, top.c1, top.c2, top.gm2)


def budget_line(frequency, r1, c1, c2, gm2):
    """gm2 ratio, the residual allowed with no coupling and the coupling allowed with no residual."""
    omega = 2 * math.pi * frequency
    rho = ratio(frequency, r1, c1, c2, gm2)
    return rho, (rho - 1) / (rho * omega ** 2 * r1 * c1), (rho - 1) / (rho ** 2 * omega ** 2 * r1 ** 2 * c1)


def largest_r1(frequency, res, c12, c1, c2, gm2):
    """R1 at which the balance at frequency falls to zero with everything else held.

    rho R1 is fixed by gm2, C1 and C2, so the margin is linear in 1 / R1.
    """
    omega = 2 * math.pi * frequency
    product = gm2 / (omega ** 2 * c1 * c2)
    rest = 1 + product * omega ** 2 * c1 * res + product ** 2 * omega ** 2 * c1 * c12
    return product / rest if rest > 0 else math.inf


def k_window(limit, node3, copy_delay, top, frequency, tone=TONE):
    """k_min from the Vo4 to Vo1 step, in degrees, and k_max from the top end's balance."""
    room = limit - node3 - copy_delay - MISMATCH_RESERVE_DEG
    k_min = 1 / math.tan(math.radians(room)) if 0 < room < 90 else math.inf
    r1 = largest_r1(frequency, top.effective(frequency), top.c12, top.c1, top.c2, top.gm2)
    return k_min, 2 * math.pi * tone * r1 * top.c1


def fault_limit(model):
    """gm1 R1, with R1 whole, at which the copy with nine of ten R1 segments bypassed oscillates."""
    faulted = dataclasses.replace(model, r1=model.r1 / len(SEGMENTS))
    try:
        scale = predict.settled_scale(faulted, high=FAULT_REACH)
    except predict.PredictError:
        # no crossing: the fault copy either grows at any gm1 or at none in reach
        try:
            growing = predict.growth(faulted, 1e-3).real >= 0
        except predict.PredictError:
            growing = False
        return 0.0 if growing else math.inf
    return scale * model.gm1 * model.r1


def steps(phases):
    """Adjacent steps Vo1 to Vo2, Vo2 to Vo3, Vo3 to Vo4 and Vo4 to Vo1, in degrees."""
    order = list(phases) + list(phases[:1])
    return [(order[index] - order[index + 1]) % 360 for index in range(4)]


def snap(value):
    return round(value / GRID) * GRID


# refusals

@dataclass(frozen=True)
class Failure:
    margin: float
    text: str


def worst(failures):
    """The failure with the least margin, where a margin that is not a number counts as the worst."""
    return min(failures, key=lambda failure: failure.margin if not math.isnan(failure.margin) else -math.inf)


def balance_failures(tops, frequency):
    failures = []
    for name, top in tops.items():
        value = balance(top, frequency)
        if not value >= 0:
            failures.append(Failure(value, (
                f"the top end at {name} is outside the joint budget at {frequency / 1e6:g} MHz "
                f"(residual {1e12 * top.residual:.4g} ps, {1e12 * top.effective(frequency):.4g} ps with node 2's loss, "
                f"C12 {1e15 * top.c12:.4g} fF, margin {value:.3g})")))
    return failures


def range_failures(ends):
    failures = []
    for name, figures in ends.items():
        if not figures.gm1_r1 <= figures.ceiling:
            failures.append(Failure(figures.ceiling - figures.gm1_r1, (
                f"the settled gm1 R1 of {figures.gm1_r1:.3g} at {name} is above the loop's ceiling of {figures.ceiling:.3g}")))
        elif not figures.gm1_r1 >= figures.floor:
            failures.append(Failure(figures.gm1_r1 - figures.floor, (
                f"the settled gm1 R1 of {figures.gm1_r1:.3g} at {name} is below the loop's floor of {figures.floor:.3g}")))
    return failures


def fault_failures(ends):
    failures = []
    for name, figures in ends.items():
        if not figures.reach < figures.fault:
            failures.append(Failure(figures.fault - figures.reach, (
                f"the loop's reach of {figures.reach:.3g} at {name} reaches the R1 fault's limit of {figures.fault:.3g}")))
    return failures


def k_failures(tones):
    failures = []
    for name, found in tones.items():
        if not found.k_min <= found.k <= found.k_max:
            failures.append(Failure(min(found.k - found.k_min, found.k_max - found.k), (
                f"k at 4 MHz at {name} is {found.k:.3g}, outside {found.k_min:.3g} to {found.k_max:.3g}")))
    return failures


def refuse(groups):
    """Raise the worst failure of the first group that has any."""
    count = sum(len(group) for group in groups)
    for group in groups:
        if group:
            text = worst(group).text
            if count > 1:
                text += f" ({count - 1} more failures)"
            raise SizeError(text)


# netlist

@dataclass(frozen=True)
class Element:
    model: str
    w: float  # um
    l: float  # um


def elements(path, shown=None):
    """Instances of the vdta_osc body with a w and an l, by upper-case name."""
    text = Path(path).read_text(errors="replace")
    path = path if shown is None else shown
    joined = re.sub(r"\n\s*\+", " ", text)
    body = re.search(r"^\s*\.subckt\s+vdta_osc\b.*?^\s*\.ends", joined, re.I | re.M | re.S)
    if body is None:
        raise SizeError(f"{path}: no vdta_osc subcircuit")
    found = {}
    for line in body.group(0).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if "w" not in parameters or "l" not in parameters:
            continue
        try:
            w, l = (round(1e6 * operating.number(parameters[key]), 9) for key in ("w", "l"))
        except ValueError:
            raise SizeError(f"{path}: {words[0]} has w={parameters['w']} l={parameters['l']}, which do not parse") from None
        found[words[0].upper()] = Element(plain[-1].lower(), w, l)
    return found


@dataclass(frozen=True)
class Passives:
    r1: Element  # one of the R1 segments
    c1: Element
    c2: Element
    r2: Element
    r3: Element
    lead: Element  # one of the lead capacitors
    segments: int = len(SEGMENTS)


def drawn(path, found):
    def one(name, model):
        if name not in found:
            raise SizeError(f"{path}: no {name} in vdta_osc")
        if found[name].model != model:
            raise SizeError(f"{path}: {name} is a {found[name].model}, not a {model}")
        return found[name]

    def alike(names, model, what):
        first = one(names[0], model)
        if any(one(name, model) != first for name in names[1:]):
            raise SizeError(f"{path}: the {what} are not all drawn alike")
        return first

    return Passives(
        r1=alike(SEGMENTS, RESISTOR, "R1 segments"),
        c1=one("XC1", CAPACITOR),
        c2=one("XC2", CAPACITOR),
        r2=one("XR2", RESISTOR),
        r3=one("XR3", RESISTOR),
        lead=alike(LEAD, CAPACITOR, "lead capacitors"),
    )


def snapshot(path, folder):
    """A copy of the netlist that every run of the sizing reads, so that an edit made meanwhile cannot mix in.

    Relative .include and .lib paths are made absolute, because the copy lives in another folder.
    """
    path = Path(path).resolve()

    def absolute(match):
        lead, quote, name = match.groups()
        return f"{lead}{quote}{name if Path(name).is_absolute() else path.parent / name}"

    text = re.sub(r"^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\"'\s]+)", absolute, path.read_text(errors="replace"),
                  flags=re.I | re.M)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "netlist.spice"
    copy.write_text(text)
    return copy.resolve()


def without_lead(path, folder):
    """A copy of the netlist with the lead's capacitors removed, each exactly once."""
    kept, dropped, dropping = [], [], False
    for line in Path(path).read_text(errors="replace").splitlines(keepends=True):
        if line.lstrip().startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        words = line.split()
        dropping = bool(words) and words[0].upper() in LEAD
        if dropping:
            dropped.append(words[0].upper())
        else:
            kept.append(line)
    if sorted(dropped) != sorted(LEAD):
        raise SizeError(f"{path}: not exactly one line for each of {', '.join(LEAD)}")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "without_lead.spice"
    copy.write_text("".join(kept))
    return copy.resolve()


# specification

@dataclass(frozen=True)
class Specification:
    corners: dict  # name -> predict.Corner at its own temperature
    temps: tuple  # of the tuning rows
    frequency: float  # lowest f0 at the top of the range
    phase_limit: float  # degrees


def specification(limits):
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: {error}") from None
    specs = {entry.get("name"): entry for entry in table.get("spec", []) if isinstance(entry, dict)}

    def spec(name, key):
        if name not in specs or not isinstance(specs[name].get(key), (int, float)):
            raise SizeError(f"{path}: no spec {name} with a {key}")
        return float(specs[name][key])

    temps = set()
    for name in ("f0_low", "f0_high"):
        at = specs.get(name, {}).get("at")
        at = at.get("temp") if isinstance(at, dict) else None
        if not isinstance(at, list) or not at or not all(isinstance(temp, (int, float)) for temp in at):
            raise SizeError(f"{path}: spec {name} has no list of temperatures in its at")
        temps.update(float(temp) for temp in at)

    corners = {}
    for name in CORNERS:
        try:
            point = predict.corner(name, None, path)
            kit.header(point.process, point.temp, point.res, point.cap)
        except predict.PredictError as error:
            raise SizeError(str(error)) from None
        except KeyError as error:
            raise SizeError(f"{path}: corner {name} has no {error.args[0]}") from None
        except (TypeError, ValueError) as error:
            raise SizeError(f"{path}: corner {name}: {error}") from None
        corners[name] = point
    return Specification(corners, tuple(sorted(temps)), spec("f0_high", "min") * 1e6, spec("phase_corners", "max"))


def label(name, temp):
    return f"{name} at {temp:g} C"


def key(temp):
    return f"t{temp:g}".replace("-", "m").replace(".", "p")


# measurements at the itune ends

@dataclass(frozen=True)
class End:
    itune: float
    f0: float
    gm1_r1: float  # settled
    tau1: float  # with the lead
    tau2: float
    tau_z: float
    c12: float
    r1: float
    c1: float
    c2: float
    gm2: float
    floor: float
    ceiling: float
    fault: float
    r_vx: float = math.inf
    reach: float = math.nan  # gm1 R1 at the top of predict's control range

    @property
    def residual(self):
        return self.tau1 + self.tau2

    def effective(self, frequency):
        """The residual less the lead of node 2's loss at frequency."""
        return self.residual - node2_lead(frequency, self.c2, self.r_vx)


def gain_range(netlist, point, itune, iref, folder, frequency, controls=predict.CONTROL_RANGE):
    """gm1 R1 of the small signal with the loop's control held at each of controls."""
    ends = []
    for name, control in zip(("floor", "ceiling", "reach"), controls):
        ports = predict.measure(netlist, point, itune, iref, Path(folder) / name, (), control)
        model = predict.local(ports, frequency)
        ends.append(model.gm1 * model.r1)
    return ends


def looped(row, where):
    if row.loop is None:
        raise SizeError(f"{where}: the netlist has no amplitude loop (net {predict.CONTROL})")
    return row


def effective(model, frequency):
    """Residual delay of a model less the lead of its node 2 loss."""
    return model.tau1 + model.tau2 - node2_lead(frequency, model.c2, model.r_vx)


def end(netlist, copy, point, itune, iref, folder, frequency):
    row = looped(predict.row(netlist, point, itune, iref, folder / "row"), label(point.name, point.temp))
    model = row.model
    ports = predict.measure(copy, point, itune, iref, folder / "without_lead", control=row.loop.control)
    # The lead capacitors load the node 2 follower as well, and so change node 2's loss, so the
    # lead is what they take off the whole effective residual, not off tau1 alone.
    opened = predict.local(ports, row.f0)
    floor, ceiling, reach = gain_range(netlist, point, itune, iref, folder, row.f0,
                                       (predict.CONTROL_RANGE[0], CEILING_CONTROL, predict.CONTROL_RANGE[1]))
    return row, End(
        itune=itune,
        f0=row.f0,
        gm1_r1=row.scale * model.gm1 * model.r1,
        tau1=model.tau1,
        tau2=model.tau2,
        tau_z=effective(opened, frequency) - effective(model, frequency),
        c12=model.c12,
        r1=model.r1,
        c1=model.c1,
        c2=model.c2,
        gm2=model.gm2,
        floor=floor,
        ceiling=ceiling,
        fault=fault_limit(model),
        r_vx=model.r_vx,
        reach=reach,
    )


# the 4 MHz point of each corner

@dataclass(frozen=True)
class Tone:
    itune: float
    f0: float
    k: float
    r1: float
    amplitude: float  # node 2 peak that the detector holds
    peaks: tuple  # vo1 to vo4, V
    k_term: float  # degrees from here on
    node2: float
    node3: float
    node4: float
    copy_delay: float
    x_delay: float
    worst_step: float
    k_min: float = math.nan
    k_max: float = math.nan


def search(evaluate, ends, target=TONE, tolerance=TONE_TOLERANCE, limit=TONE_ROWS):
    """The row of evaluate(itune) whose f0 is target, by regula falsi in log f0 against log itune.

    The first row sits on the power law through the two ends. A plain secant through the two rows
    nearest the target runs off to the bottom of the range where f0 levels off, so the bracket is
    kept and the end that stays is weighted down (the Illinois rule).
    """
    low, high = ends
    if not math.log(low.f0 / target) < 0 <= math.log(high.f0 / target):
        raise SizeError(f"f0 runs {low.f0 / 1e6:.3g} to {high.f0 / 1e6:.3g} MHz over the itune range, "
                        f"which does not hold {target / 1e6:g} MHz")
    below = (math.log(low.itune), math.log(low.f0 / target))
    above = (math.log(high.itune), math.log(high.f0 / target))
    side = 0
    for _ in range(limit):
        x = below[0] - below[1] * (above[0] - below[0]) / (above[1] - below[1])
        row = evaluate(math.exp(x))
        if abs(row.f0 / target - 1) <= tolerance:
            return row
        y = math.log(row.f0 / target)
        if y < 0:
            below = (x, y)
            above = (above[0], above[1] / 2) if side < 0 else above
            side = -1
        else:
            above = (x, y)
            below = (below[0], below[1] / 2) if side > 0 else below
            side = 1
    raise SizeError(f"f0 is still {row.f0 / 1e6:.4g} MHz after {limit} rows, more than {100 * tolerance:g} % "
                    f"from {target / 1e6:g} MHz")


def tone(netlist, point, ends, iref, folder):
    where = f"4 MHz at {point.name}"
    count = itertools.count(1)

    def evaluate(itune):
        return looped(predict.row(netlist, point, itune, iref, folder / f"row_{next(count)}"), f"itune {1e6 * itune:.3g} uA")

    try:
        row = search(evaluate, ends)
    except SizeError as error:
        raise SizeError(f"{where}: {error}") from None
    itune = row.itune

    model = row.model
    omega = 2 * math.pi * row.f0
    k = omega * model.c1 * model.r1
    ports = predict.measure(netlist, point, itune, iref, folder / "ports", control=row.loop.control)
    y = ports.at(row.f0)

    def angle(value):
        return math.degrees(np.angle(value))

    node2 = math.degrees(math.atan(1 / (omega * model.c2 * model.r_vx))) if math.isfinite(model.r_vx) else 0.0
    return Tone(
        itune=itune,
        f0=row.f0,
        k=k,
        r1=model.r1,
        amplitude=row.loop.amplitude,
        peaks=tuple(row.amplitude * peak for peak in row.peaks),
        k_term=math.degrees(math.atan(1 / k)),
        node2=node2,
        node3=angle(y[2, 2]),
        node4=angle(y[3, 3]),
        # positive when the copy lags gm1, and x- lags x+ (x- carries the opposite sign)
        copy_delay=angle(y[0, 1] / y[2, 1]),
        x_delay=angle(-y[1, 0] / y[3, 0]),
        worst_step=max(abs(step - 90) for step in steps(row.phases)),
    )


# the whole sizing

@dataclass
class Sizing:
    netlist: str
    itune_low: float
    itune_high: float
    frequency: float  # of the budget
    phase_limit: float
    passives: Passives
    r1_length: float  # um, sized
    r1: float  # ohm at tt, scaled to the sized length
    lead_side: tuple  # w and l, um, sized
    lead_tau: float  # measured at the budget's point
    lead_target: float
    budget_point: tuple  # corner and temperature
    agc_target: float  # V
    tones: dict  # corner -> Tone
    points: dict  # (corner, temp) -> {"low": End, "high": End}

    def top(self, point):
        return self.points[point]["high"]

    def margins(self):
        return {point: balance(self.top(point), self.frequency) for point in self.points}


def measure_all(netlist, spec, iref, window, folder, jobs):
    """Rows and end figures at every point, then the 4 MHz point of each corner."""
    copy = without_lead(netlist, folder)
    tasks = []
    for name, own in spec.corners.items():
        for temp in sorted(set(spec.temps) | {own.temp}):
            for side, itune in zip(ENDS, window):
                tasks.append((name, temp, side, itune))

    def run(task):
        name, temp, side, itune = task
        point = dataclasses.replace(spec.corners[name], temp=temp)
        where = Path(folder) / f"{name}_{temp:g}_{side}"
        try:
            if temp in spec.temps:
                return end(netlist, copy, point, itune, iref, where, spec.frequency)
            return looped(predict.row(netlist, point, itune, iref, where / "row"), label(name, temp)), None
        except (predict.PredictError, kit.SpiceError, np.linalg.LinAlgError) as error:
            raise SizeError(f"{label(name, temp)}, itune {1e6 * itune:g} uA: {error}") from None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(((name, temp, side) for name, temp, side, _ in tasks), pool.map(run, tasks)))

    def run_tone(name):
        point = spec.corners[name]
        rows = tuple(done[(name, point.temp, side)][0] for side in ENDS)
        try:
            return tone(netlist, point, rows, iref, Path(folder) / f"{name}_4mhz")
        except (predict.PredictError, kit.SpiceError, np.linalg.LinAlgError) as error:
            raise SizeError(f"4 MHz at {name}: {error}") from None

    with ThreadPoolExecutor(max_workers=min(jobs, len(spec.corners))) as pool:
        tones = dict(zip(spec.corners, pool.map(run_tone, spec.corners)))

    points = {(name, temp): {side: done[(name, temp, side)][1] for side in ENDS}
              for name in spec.corners for temp in spec.temps}
    return points, tones


def derive(netlist, spec, passives, window, points, tones):
    """Sizes and k windows from the measurements, and the groups of failures that refuse them."""
    hot = (CORNERS[1], max(spec.temps))
    tops = {point: ends["high"] for point, ends in points.items()}

    windowed = {}
    for name, found in tones.items():
        worst_top = min((top for (corner, _), top in tops.items() if corner == name),
                        key=lambda top: balance(top, spec.frequency))
        k_min, k_max = k_window(spec.phase_limit, found.node3, found.copy_delay, worst_top, spec.frequency)
        windowed[name] = dataclasses.replace(found, k_min=k_min, k_max=k_max)

    ends = {f"{label(*point)} ({side} itune)": figures for point, pair in points.items() for side, figures in pair.items()}
    failures = [
        balance_failures({label(*point): top for point, top in tops.items()}, spec.frequency),
        range_failures(ends),
        fault_failures(ends),
        k_failures(windowed),
    ]

    typical = windowed[CORNERS[0]]
    length = snap(passives.r1.l * K_TARGET / typical.k)
    lead = tops[hot]
    target = lead.effective(spec.frequency) + lead.tau_z
    if not (lead.tau_z > 0 and target > 0):
        raise SizeError(f"the lead gives tau_z of {1e12 * lead.tau_z:.3g} ps against {1e12 * target:.3g} ps "
                        f"at {label(*hot)}, so it cannot be scaled")
    stretch = math.sqrt(target / lead.tau_z)
    side = (snap(passives.lead.w * stretch), snap(passives.lead.l * stretch))
    if min(length, *side) <= 0:
        raise SizeError(f"a sized length rounds to zero (R1 {length:g} um, lead {side[0]:g} x {side[1]:g} um)")
    return failures, Sizing(
        netlist=str(netlist),
        itune_low=window[0],
        itune_high=window[1],
        frequency=spec.frequency,
        phase_limit=spec.phase_limit,
        passives=passives,
        r1_length=length,
        r1=typical.r1 * length / passives.r1.l,
        lead_side=side,
        lead_tau=lead.tau_z,
        lead_target=target,
        budget_point=hot,
        agc_target=typical.amplitude,
        tones=windowed,
        points=points,
    )


# the sizing file

def number(value):
    text = f"{value:.6g}"
    if text in ("inf", "-inf", "nan"):
        return text
    return text if any(mark in text for mark in ".en") else text + ".0"


def lines(table, values):
    out = [f"[{table}]"] if table else []
    for name, value in values.items():
        if isinstance(value, str):
            out.append(f"{name} = {json.dumps(value)}")
        elif isinstance(value, (list, tuple)):
            out.append(f"{name} = [{', '.join(json.dumps(item) for item in value)}]")
        elif isinstance(value, bool) or isinstance(value, int):
            out.append(f"{name} = {int(value)}")
        else:
            out.append(f"{name} = {number(value)}")
    return out


def text(sizing):
    """The sizing file as TOML."""
    every = [end for pair in sizing.points.values() for end in pair.values()]
    margins = sizing.margins()
    least = min(margins, key=lambda point: margins[point])
    hot = sizing.top(sizing.budget_point)
    rho, residual_max, c12_max = budget_line(sizing.frequency, hot.r1, hot.c1, hot.c2, hot.gm2)
    drawn = sizing.passives

    out = [f"# generated by python -m sizing size {sizing.netlist}; edit the netlist and rerun, not this file"]
    out += lines("", {
        "itune_low_ua": 1e6 * sizing.itune_low,
        "itune_high_ua": 1e6 * sizing.itune_high,
        "k_target": K_TARGET,
        "agc_target_v": sizing.agc_target,
        "loop_floor_gm1_r1": max(end.floor for end in every),
        "loop_ceiling_gm1_r1": min(end.ceiling for end in every),
    })
    out += [""] + lines("budget", {
        "frequency_mhz": sizing.frequency / 1e6,
        "gm2_ratio": rho,
        "residual_max_ps": 1e12 * residual_max,
        "c12_max_ff": 1e15 * c12_max,
        "worst_point": label(*least),
        "worst_margin": margins[least],
    })
    out += ["", "[passives]",
            "# C1, C2, R2 and R3 are copied from the netlist, because this form of the sizer does not size them",
            f"# r1_kohm is predict's R1 at tt and 4 MHz, scaled from the drawn {drawn.r1.l:g} um to r1_l_um"]
    out += lines("", {
        "r1_segments": drawn.segments,
        "r1_w_um": drawn.r1.w,
        "r1_l_um": sizing.r1_length,
        "r1_kohm": sizing.r1 / 1e3,
        "c1_w_um": drawn.c1.w,
        "c1_l_um": drawn.c1.l,
        "c2_w_um": drawn.c2.w,
        "c2_l_um": drawn.c2.l,
        "r2_w_um": drawn.r2.w,
        "r2_l_um": drawn.r2.l,
        "r3_w_um": drawn.r3.w,
        "r3_l_um": drawn.r3.l,
    })
    out += ["", "[lead]",
            f"# tau_z_ps is measured on the drawn {drawn.lead.w:g} x {drawn.lead.l:g} um at the top end at "
            f"{label(*sizing.budget_point)}",
            "# tau_z_ps is what the lead capacitors take off the residual less node 2's lead, at the budget's frequency",
            "# target_ps is that residual without the lead capacitors, at the same point"]
    out += lines("", {
        "elements": list(LEAD),
        "w_um": sizing.lead_side[0],
        "l_um": sizing.lead_side[1],
        "tau_z_ps": 1e12 * sizing.lead_tau,
        "target_ps": 1e12 * sizing.lead_target,
    })
    for name, found in sizing.tones.items():
        out += [""] + lines(f"corner.{name}", {
            "itune_4mhz_ua": 1e6 * found.itune,
            "f0_mhz": found.f0 / 1e6,
            "k_4mhz": found.k,
            "k_min": found.k_min,
            "k_max": found.k_max,
            **{f"vo{index}_mv": 1e3 * peak for index, peak in enumerate(found.peaks, 1)},
            "k_term_deg": found.k_term,
            "node2_deg": found.node2,
            "node3_deg": found.node3,
            "node4_deg": found.node4,
            "copy_delay_deg": found.copy_delay,
            "x_minus_delay_deg": found.x_delay,
            "worst_step_deg": found.worst_step,
            "mismatch_left_deg": sizing.phase_limit - found.worst_step,
        })
        for (corner, temp), pair in sizing.points.items():
            if corner != name:
                continue
            figures = {}
            for side, end in pair.items():
                figures.update({
                    f"{side}_tau1_ps": 1e12 * end.tau1,
                    f"{side}_tau2_ps": 1e12 * end.tau2,
                    f"{side}_tau_z_ps": 1e12 * end.tau_z,
                    f"{side}_residual_ps": 1e12 * end.residual,
                    f"{side}_node2_lead_ps": 1e12 * node2_lead(sizing.frequency, end.c2, end.r_vx),
                    f"{side}_c12_ff": 1e15 * end.c12,
                    f"{side}_gm1_r1": end.gm1_r1,
                    f"{side}_floor": end.floor,
                    f"{side}_ceiling": end.ceiling,
                    f"{side}_reach": end.reach,
                    f"{side}_fault_limit": end.fault,
                    f"{side}_f0_mhz": end.f0 / 1e6,
                })
            figures[f"{ENDS[-1]}_margin"] = margins[(corner, temp)]
            out += [""] + lines(f"corner.{name}.{key(temp)}", figures)
    return "\n".join(out) + "\n"


def itune_for_4mhz(path=SIZES):
    """itune of each corner's 4 MHz point, from a sizing file."""
    try:
        table = tomllib.loads(Path(path).read_text())
        return {name: 1e-6 * float(table["corner"][name]["itune_4mhz_ua"]) for name in CORNERS}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizeError(f"{path}: no itune_4mhz_ua for every corner ({error})") from None


def write(path, content):
    """Replace path only once the whole file is written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(content)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def size(netlist, limits, out, folder, jobs=1):
    checked = snapshot(predict.check_netlist(netlist), Path(folder))
    passives = drawn(netlist, elements(checked, netlist))
    if not predict.has_loop(checked):
        raise SizeError(f"{netlist}: the netlist has no amplitude loop (net {predict.CONTROL})")
    spec = specification(limits)
    try:
        values = operating.read()
    except (OSError, ValueError) as error:
        raise SizeError(str(error)) from None
    window = (values["itune_low"], values["itune_high"])
    if Path(out).is_dir():
        raise SizeError(f"{out} is a folder")

    points, tones = measure_all(checked, spec, values["iref_nom"], window, Path(folder), jobs)
    failures, sizing = derive(netlist, spec, passives, window, points, tones)
    content = text(sizing)
    if any(failures):
        # the figures behind a refusal, for the design notes; never the sizing file
        write(Path(folder) / "refused.toml", content.replace(
            "# generated by", "# refused, so not a sizing file; measured by", 1))
        refuse(failures)
    write(out, content)
    return sizing
