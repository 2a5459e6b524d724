"""f0, growth and amplitude of vdta_osc from the extended equation (5), with parasitics read at the ports."""

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from sizing import kit, operating

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vdta_osc.limits.toml"
PORTS = ("vdd", "vss", "en", "iref", "itune", "vo1", "vo2", "vo3", "vo4")
LOAD = 50e-15

# paper's nodes 1 to 4 and the outputs on them
NODES = ("vo1", "vo2", "vo4", "vo3")

AC_POINTS = 20
SWEEP_STEP = 0.01
SWEEP_SPAN = 1.2
RAIL_MARGIN = 0.05
GM2_SPAN = 0.15
GM2_STEP = 0.002
# node 2 offset that steers the gm1 pair fully, to measure the coupling that bypasses it
STEER = 0.6
STEERED_SLOPE = 0.1
# a loop's gm1 is read at a second control instead, and its slope there must differ this much
CONTRAST = 0.4

# amplitude loop: its control net, the range that predict searches, and the detector runs
CONTROL = "vctl"
CONTROL_GUESS = 1.0
CONTROL_RANGE = (0.0, 2.4)
CONTROL_POINTS = 9
CONTROL_TOLERANCE = 2e-3
CONTROL_STEPS = 6
DETECTOR_AMPLITUDES = (0.15, 0.25, 0.35, 0.45)
DETECTOR_TIME = 3e-6
DETECTOR_WINDOW = 1e-6
# detector nets whose settled levels start the benches
DETECTOR_NODES = ("pk", "pkf")


class PredictError(ValueError):
    """A netlist, corner or argument that predict cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def corner(name, temp=None, limits=LIMITS):
    """A corner of the specification, with its temperature optionally replaced."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PredictError(f"{limits}: {error}") from None
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            return Corner(
                name=name,
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"] if temp is None else temp),
                res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"),
            )
    names = ", ".join(entry.get("name", "?") for entry in table.get("corner", []))
    raise PredictError(f"corner {name!r} is not in {Path(limits).name} ({names})")


def check_netlist(path):
    """The netlist must hold vdta_osc with the cell's port order."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\s*\.subckt\s+vdta_osc\b([^\n]*)", joined, re.I | re.M)
    if match is None:
        raise PredictError(f"{path}: no vdta_osc subcircuit")
    ports = tuple(word.lower() for word in match.group(1).split() if "=" not in word)
    if ports[: len(PORTS)] != PORTS or len(ports) != len(PORTS):
        raise PredictError(f"{path}: vdta_osc ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    return path.resolve()


def parse_itune(text):
    values = []
    for item in text.split(","):
        try:
            value = operating.number(item)
        except ValueError:
            raise PredictError(f"itune list {text!r} does not parse") from None
        if not 0 < value < 1e-3:
            raise PredictError(f"itune {item!r} is outside 0 to 1 mA")
        values.append(value)
    if not values:
        raise PredictError("empty itune list")
    return values


# oscillation condition

def oscillation_condition(gm1, r1, c1, c2, r_vx=math.inf, alpha1=1.0):
    """True where the s term of equation (5) is negative, so the loop grows.

    alpha1 gm1 R1' must exceed 1 + C1' R1' / (C2' R_vx); with R_vx open that is gm1 R1' > 1.
    """
    for name, value in (("gm1", gm1), ("r1", r1), ("c1", c1), ("c2", c2), ("r_vx", r_vx), ("alpha1", alpha1)):
        if not (isinstance(value, (int, float)) and value > 0 and not math.isnan(value)):
            raise PredictError(f"{name} = {value!r} is not a positive number")
    loss = c1 * r1 / (c2 * r_vx) if math.isfinite(r_vx) else 0.0
    return alpha1 * gm1 * r1 > 1.0 + loss


# decks

def header(point, netlist):
    lines = [kit.header(point.process, point.temp, point.res, point.cap).rstrip()]
    # the extracted cell at fast and 0 C needs more Newton steps for its operating point
    lines.append(".option itl1=1000")
    lines.append(f".param vdd={point.vdd:g}")
    lines.append(f".include {netlist}")
    return "\n".join(lines) + "\n"


def bias(tag, itune, iref):
    return (
        f"Iref{tag} vdd iref{tag} {iref:g}\n"
        f"Itune{tag} vdd itune{tag} {itune:g}\n"
    )


def operating_deck(point, netlist, itune, iref, control=None):
    nodes = " ".join(PORTS[5:])
    loads = "".join(f"Cl{index} {name} 0 {LOAD:g}\n" for index, name in enumerate(PORTS[5:], 1))
    lets = "".join(f"let {name}_dc = v({name})\nprint {name}_dc\n" for name in PORTS[5:])
    held = f"Vc x1.{CONTROL} 0 dc {control:.9g}\n" if control is not None else ""
    return (
        "* vdta_osc operating point for predict\n"
        + header(point, netlist)
        + f"Vdd vdd 0 {point.vdd:g}\nVen en 0 {point.vdd:g}\n"
        + bias("", itune, iref)
        + f"X1 vdd 0 en iref itune {nodes} vdta_osc\n"
        + held
        + loads
        + ".control\nset num_threads=1\nop\n" + lets + ".endc\n.end\n"
    )


def held_copy(copy, itune, iref, levels, driven=None, control=None, node2=None):
    """One copy of the cell with every node held by a source; the driven node also carries ac 1.

    control holds the loop's control net, and node2, a reference net and a source value, replaces
    node 2's holder.
    """
    lines = [bias(copy, itune, iref).rstrip()]
    for node in NODES:
        ac = " ac 1" if node == driven else ""
        reference, value = ("0", f"dc {levels[node]:.9g}{ac}") if node != "vo2" or node2 is None else node2
        lines.append(f"Vh{copy}{node} {node}_{copy} {reference} {value}")
        lines.append(f"Cl{copy}{node} {node}_{copy} 0 {LOAD:g}")
    ports = " ".join(f"{name}_{copy}" for name in PORTS[5:])
    lines.append(f"X{copy} vdd 0 en iref{copy} itune{copy} {ports} vdta_osc")
    if control is not None:
        lines.append(f"Vc{copy} x{copy}.{CONTROL} 0 dc {control:.9g}")
    return lines


def admittance_deck(point, netlist, itune, iref, levels, steered, control=None, other=None):
    """Copies 1 to 4 drive nodes 1 to 4 at the operating point; copy 5 drives node 2 with gm1 steered off,
    or, in a cell with a loop, with its control at the other end of the range."""
    lines = ["* vdta_osc port admittances for predict", header(point, netlist).rstrip()]
    lines += [f"Vdd vdd 0 {point.vdd:g}", f"Ven en 0 {point.vdd:g}"]
    for copy, driven in enumerate(NODES, 1):
        lines += held_copy(copy, itune, iref, levels, driven, control)
    if other is None:
        lines += held_copy(5, itune, iref, dict(levels, vo2=steered), "vo2", control)
    else:
        lines += held_copy(5, itune, iref, levels, "vo2", other)
    currents = [f"i(vh{copy}{node})" for copy in range(1, 5) for node in NODES] + ["i(vh5vo1)"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac dec {AC_POINTS} 1k 10g",
        "wrdata admittance.txt " + " ".join(f"real({name}) imag({name})" for name in currents),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characteristic_deck(point, netlist, itune, iref, levels, sweep, control=None):
    """gm1 against node 2 and gm2 against node 1, each with the other node held."""
    low, high = sweep
    lines = ["* vdta_osc large-signal transconductors for predict", header(point, netlist).rstrip()]
    lines += [f"Vdd vdd 0 {point.vdd:g}", f"Ven en 0 {point.vdd:g}"]
    lines += held_copy(1, itune, iref, levels, control=control)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc Vh1vo2 {low:.6g} {high:.6g} {SWEEP_STEP:g}",
        "wrdata characteristic.txt i(vh1vo1)",
        f"dc Vh1vo1 {levels['vo1'] - GM2_SPAN:.6g} {levels['vo1'] + GM2_SPAN:.6g} {GM2_STEP:g}",
        "wrdata characteristic2.txt i(vh1vo2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise kit.SpiceError(f"{path}: not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != count:
            raise kit.SpiceError(f"{path}:{number}: {len(fields)} columns, expected {count}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise kit.SpiceError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(rows) < 3 or not np.all(np.isfinite(data)):
        raise kit.SpiceError(f"{path}: too short or not finite")
    return data


# measurement at one itune

def interpolate(frequencies, values, frequency):
    """values[frequency, ...] at one frequency, linear in log frequency, inside the measured band."""
    scale = np.log(frequencies)
    point = math.log(frequency)
    if not scale[0] <= point <= scale[-1]:
        raise PredictError(f"{frequency:.4g} Hz is outside the measured band")
    columns = values.reshape(len(frequencies), -1).T
    out = [np.interp(point, scale, column.real) + 1j * np.interp(point, scale, column.imag) for column in columns]
    return np.array(out).reshape(values.shape[1:])


def characteristic(path, level):
    """Offsets from the held level and the holder's current from its value there."""
    swept = read_columns(path, 2)
    offsets = swept[:, 0] - level
    current = -swept[:, 1]
    return offsets, current - np.interp(0.0, offsets, current)


def centred(offsets, node, reach=0.1):
    """A sweep must run at least reach either side of the operating level, which a node near a rail denies."""
    if not (offsets[0] <= -reach and offsets[-1] >= reach):
        raise PredictError(f"{node} sits within {reach:g} V of the end of its sweep ({offsets[0]:.3g} to {offsets[-1]:.3g} V)")
    return offsets


@dataclass
class Ports:
    itune: float
    levels: dict
    frequency: np.ndarray
    admittance: np.ndarray  # [frequency, row, column], current into row per volt at column
    sweep: np.ndarray  # node 2 offset from its level
    current: np.ndarray  # current that the node 1 holder drives in, from its level
    steer: float  # node 2 offset of the steered copy
    bypass: np.ndarray  # Y12 of the steered copy, or of the copy at the other control
    sweep2: np.ndarray  # node 1 offset
    current2: np.ndarray  # current that the node 2 holder drives in
    contrast: float | None = None  # gm1 of the copy at the other control over gm1 here

    def slope(self, offset=0.0):
        """gm1, the slope of the node 1 current against node 2."""
        return float(np.interp(offset, self.sweep, np.gradient(self.current, self.sweep)))

    def slope2(self):
        """gm2, the slope of the node 2 current against node 1, with its sign turned."""
        return -float(np.interp(0.0, self.sweep2, np.gradient(self.current2, self.sweep2)))

    def reduced(self):
        """Admittance of nodes 1 and 2 with nodes 3 and 4 left to their loads."""
        y = self.admittance
        inner = np.linalg.solve(y[:, 2:, 2:], y[:, 2:, :2])
        return y[:, :2, :2] - y[:, :2, 2:] @ inner

    def at(self, frequency):
        """Full admittance at one frequency."""
        return interpolate(self.frequency, self.admittance, frequency)


def measure(netlist, point, itune, iref, folder, osdi=(), control=None):
    folder = Path(folder)
    log = kit.run(operating_deck(point, netlist, itune, iref, control), folder, "op", osdi)
    found = kit.values(log)
    try:
        levels = {name: found[f"{name}_dc"] for name in PORTS[5:]}
    except KeyError as error:
        raise kit.SpiceError(f"{folder / 'op'}.sp: no operating level of {error.args[0]}") from None

    steered = min(levels["vo2"] + STEER, point.vdd - RAIL_MARGIN)
    other = None
    if control is not None:
        middle = 0.5 * (CONTROL_RANGE[0] + CONTROL_RANGE[1])
        other = CONTROL_RANGE[1] if control < middle else CONTROL_RANGE[0]
    low = max(RAIL_MARGIN, levels["vo2"] - SWEEP_SPAN)
    high = min(point.vdd - RAIL_MARGIN, levels["vo2"] + SWEEP_SPAN)
    kit.run(admittance_deck(point, netlist, itune, iref, levels, steered, control, other), folder, "admittance", osdi)
    kit.run(characteristic_deck(point, netlist, itune, iref, levels, (low, high), control), folder, "characteristic", osdi)

    data = read_columns(folder / "admittance.txt", 1 + 34)
    frequency = data[:, 0]
    values = data[:, 1::2] + 1j * data[:, 2::2]
    admittance = np.empty((len(frequency), 4, 4), complex)
    for copy in range(4):
        for row in range(4):
            admittance[:, row, copy] = -values[:, 4 * copy + row]
    bypass = -values[:, 16]

    sweep, current = characteristic(folder / "characteristic.txt", levels["vo2"])
    sweep2, current2 = characteristic(folder / "characteristic2.txt", levels["vo1"])
    centred(sweep, "node 2")
    centred(sweep2, "node 1")
    contrast = None
    if other is not None:
        # DC slopes of the two copies, read at the lowest frequency
        contrast = float(bypass[0].real / admittance[0, 0, 1].real)
    return Ports(itune, levels, frequency, admittance, sweep, current, steered - levels["vo2"], bypass, sweep2, current2,
                 contrast)


# model of nodes 1 and 2

@dataclass
class Model:
    """Nodes 1 and 2 as equation (5) with a pole on each transconductor and C12."""

    gm1: float  # slope of the gm1 characteristic at the operating point
    alpha1: float
    tau1: float
    gm2: float
    beta1: float
    tau2: float
    r1: float
    c1: float
    c2: float
    r_vx: float
    c12: float
    frequency: float = 0.0

    def polynomial(self, scale=1.0):
        """Characteristic polynomial in s, highest power first, with gm1 scaled.

        A lag is a pole on its transconductor, and a lead (negative tau) a zero.
        """
        g1 = float(scale * self.alpha1 * self.gm1)
        g2 = float(self.beta1 * self.gm2)
        pole1, zero1 = lag_terms(self.tau1)
        pole2, zero2 = lag_terms(self.tau2)
        node1 = np.polysub(np.polymul([self.c1 + self.c12, 1.0 / self.r1], pole1), np.polymul([g1], zero1))
        forward1 = np.polysub(np.polymul([g1], zero1), np.polymul([self.c12, 0.0], pole1))
        node2 = [self.c2, 1.0 / self.r_vx]
        return np.polysub(np.polymul(np.polymul(node1, node2), pole2), np.polymul(forward1, np.polymul([-g2], zero2)))

    def admittance(self, s, scale=1.0):
        g1 = scale * self.alpha1 * self.gm1 * lag(s, self.tau1)
        g2 = self.beta1 * self.gm2 * lag(s, self.tau2)
        return np.array(
            [
                [1 / self.r1 + s * (self.c1 + self.c12) - g1, g1 - s * self.c12],
                [-g2, 1 / self.r_vx + s * self.c2],
            ]
        )


def lag_terms(tau):
    """Denominator and numerator of a transconductor's lag: 1 / (1 + s tau), or 1 - s tau for a lead."""
    if tau >= 0:
        return [tau, 1.0], [1.0]
    return [1.0], [-tau, 1.0]


def lag(s, tau):
    return 1 / (1 + s * tau) if tau >= 0 else 1 - s * tau


def dominant(roots):
    """The complex root of greatest real part, in the upper half plane."""
    roots = np.asarray(roots, complex)
    upper = roots[roots.imag > 0]
    if len(upper) == 0:
        raise PredictError("no oscillatory root")
    return complex(upper[np.argmax(upper.real)])


def growth(model, scale=1.0):
    coefficients = model.polynomial(scale)
    degree = len(coefficients) - 1
    reference = 2 * math.pi * max(model.frequency, 1e3)
    scaled = coefficients * reference ** np.arange(degree, -1, -1)
    return reference * dominant(np.roots(scaled / np.max(np.abs(scaled))))


def settled_scale(model, low=1e-3, high=50.0):
    """The gm1 scale at which the dominant root reaches the j-omega axis."""
    def real(scale):
        try:
            return growth(model, scale).real
        except PredictError:
            return -math.inf

    grid = np.geomspace(low, high, 200)
    signs = np.array([real(scale) for scale in grid])
    crossing = np.nonzero((signs[:-1] < 0) & (signs[1:] >= 0))[0]
    if len(crossing) == 0:
        raise PredictError("the dominant root does not cross the j-omega axis for any gm1")
    index = crossing[0]
    return optimize.brentq(real, grid[index], grid[index + 1], xtol=1e-12, rtol=1e-10)


def local(ports, frequency):
    """Equation (5)'s parameters matched to the measured ports at one frequency.

    gm1 is the slope of the DC characteristic. The part of Y12 that does not pass through the
    gm1 pair is read from a copy whose pair is steered off, scaled by what is left of the slope
    there, and becomes C12. The pole of each transconductor takes the rest of its phase at this
    frequency. A coupling from node 1 into node 2 is left in beta1 and tau2, because gm2 is a
    hundred times larger than any such term.
    """
    y = interpolate(ports.frequency, ports.reduced(), frequency)
    steered = complex(interpolate(ports.frequency, ports.bypass, frequency))
    omega = 2 * math.pi * frequency
    gm1 = ports.slope()
    gm2 = ports.slope2()
    if gm1 <= 0 or gm2 <= 0:
        raise PredictError(f"transconductances of the wrong sign (gm1 {gm1:.3g} S, gm2 {gm2:.3g} S)")
    if ports.contrast is None:
        left = ports.slope(ports.steer) / gm1
        if abs(left) > STEERED_SLOPE:
            raise PredictError(f"gm1 keeps {100 * left:.0f} % of its slope with node 2 {ports.steer:.2f} V off its level")
    else:
        left = ports.contrast
        if abs(1 - left) < CONTRAST:
            raise PredictError(f"gm1 at the other end of the loop's range is {left:.2f} of its value here")

    node1 = y[0, 0] + y[0, 1]
    node2 = y[1, 1]
    through = y[0, 1]
    forward1 = (through - steered) / (1 - left)
    coupling = left * forward1 - steered
    c12 = coupling.imag / omega
    forward1 -= coupling.real
    forward2 = -y[1, 0]
    if node1.real <= 0 or node1.imag <= 0 or node2.imag <= 0:
        raise PredictError(f"node 1 or node 2 is not a lossy capacitance at {frequency:.4g} Hz")
    if forward1.real <= 0 or forward2.real <= 0:
        raise PredictError(f"a transconductor has turned over by {frequency:.4g} Hz")

    lag1 = -forward1.imag / forward1.real
    lag2 = -forward2.imag / forward2.real
    return Model(
        gm1=gm1,
        alpha1=forward1.real * (1 + lag1 ** 2) / gm1,
        tau1=lag1 / omega + 0.0,
        gm2=gm2,
        beta1=forward2.real * (1 + lag2 ** 2) / gm2,
        tau2=lag2 / omega + 0.0,
        r1=1.0 / node1.real,
        c1=node1.imag / omega,
        c2=node2.imag / omega,
        r_vx=1.0 / node2.real if node2.real > 0 else math.inf,
        c12=c12,
        frequency=frequency,
    )


def ideal_frequency(ports):
    """sqrt(gm1 gm2 / C1 C2) / 2 pi from the low-frequency ports, to start the iteration."""
    y = ports.reduced()
    omega = 2 * math.pi * ports.frequency
    gm1 = float(abs(y[0, 0, 1]))
    gm2 = float(abs(y[0, 1, 0]))
    middle = len(omega) // 2
    c1 = float((y[middle, 0, 0] + y[middle, 0, 1]).imag / omega[middle])
    c2 = float(y[middle, 1, 1].imag / omega[middle])
    if min(gm1, gm2, c1, c2) <= 0:
        raise PredictError("ports without gain or capacitance")
    return math.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * math.pi)


def converge(ports, solve, frequency, tolerance=1e-7, limit=60):
    """Repeat solve(model) -> (root, extra) with the model taken at the root's frequency.

    Where the ports change fast with frequency the plain repetition can swap between two
    frequencies, so a bracket of the fixed point is then solved by bisection instead.
    """
    def step(frequency):
        model = local(ports, frequency)
        root, extra = solve(model)
        following = root.imag / (2 * math.pi)
        if following <= 0:
            raise PredictError("no oscillatory root")
        return model, root, extra, following

    below, above = None, None
    for _ in range(limit):
        model, root, extra, following = step(frequency)
        if abs(following - frequency) <= tolerance * frequency:
            return local(ports, following), root, extra
        if following > frequency:
            below = frequency if below is None else max(below, frequency)
        else:
            above = frequency if above is None else min(above, frequency)
        if below is not None and above is not None and below < above:
            break
        frequency = following
    else:
        raise PredictError(f"the root's frequency does not settle in {limit} steps")

    # fixed point inside [below, above]
    try:
        frequency = optimize.brentq(lambda value: math.log(step(math.exp(value))[3]) - value,
                                    math.log(below), math.log(above), xtol=tolerance / 2)
    except ValueError as error:
        if isinstance(error, PredictError):
            raise
        raise PredictError(f"the root's frequency has no fixed point between {below:.4g} and {above:.4g} Hz") from None
    frequency = math.exp(frequency)
    model, root, extra, following = step(frequency)
    # a jump of the root's frequency across the bracket also changes sign, without a fixed point
    if abs(following - frequency) > 1e3 * tolerance * frequency:
        raise PredictError(f"the root's frequency has no fixed point between {below:.4g} and {above:.4g} Hz")
    return local(ports, following), root, extra


# describing function of gm1

def describing(sweep, current, amplitude, points=256):
    """Fundamental transconductance of the characteristic at node 2 amplitude A, with its DC shift."""
    theta = (np.arange(points) + 0.5) * 2 * math.pi / points
    sine = np.sin(theta)

    def mean(shift):
        return float(np.mean(np.interp(shift + amplitude * sine, sweep, current)))

    reach = min(-sweep[0], sweep[-1]) - amplitude
    if reach <= 0:
        raise PredictError(f"node 2 amplitude {amplitude:.3g} V runs off the swept characteristic")
    low, high = -reach, reach
    if mean(low) * mean(high) > 0:
        raise PredictError(f"no DC level of node 2 balances gm1 at {amplitude:.3g} V")
    shift = optimize.brentq(mean, low, high, xtol=1e-7)
    fundamental = 2 * float(np.mean(np.interp(shift + amplitude * sine, sweep, current) * sine))
    return fundamental / amplitude, shift


def settled_amplitude(sweep, current, target):
    """Smallest node 2 amplitude at which the describing-function gm1 falls to target."""
    largest = 0.98 * min(-sweep[0], sweep[-1])
    grid = np.linspace(0.002, largest, 240)
    values = []
    for amplitude in grid:
        try:
            values.append(describing(sweep, current, amplitude)[0] - target)
        except PredictError:
            values.append(math.nan)
    values = np.array(values)
    falling = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(falling) == 0:
        return math.nan
    index = falling[0]
    return optimize.brentq(
        lambda amplitude: describing(sweep, current, amplitude)[0] - target, grid[index], grid[index + 1], xtol=1e-6
    )


# amplitude loop

def has_loop(netlist):
    """True when the cell holds the loop's control net."""
    text = Path(netlist).read_text().lower()
    body = re.search(r"^\.subckt\s+vdta_osc\b.*?^\.ends", text, re.M | re.S)
    return body is not None and re.search(rf"\s{CONTROL}(\s|$)", body.group(0)) is not None


def detector_deck(point, netlist, itune, iref, levels, control, frequency):
    """One copy for each node 2 amplitude, every other node held, the control held too."""
    lines = ["* vdta_osc amplitude detector for predict", header(point, netlist).rstrip()]
    lines += [f"Vdd vdd 0 {point.vdd:g}", f"Ven en 0 {point.vdd:g}"]
    saved = []
    for copy, amplitude in enumerate(DETECTOR_AMPLITUDES, 1):
        sine = f"dc {levels['vo2']:.9g} sin({levels['vo2']:.9g} {amplitude:g} {frequency:.9g})"
        lines += held_copy(copy, itune, iref, levels, control=control, node2=("0", sine))
        saved += [f"i(vc{copy})"] + [f"v(x{copy}.{node})" for node in DETECTOR_NODES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 1n {DETECTOR_TIME:g}",
        "wrdata detector.txt " + " ".join(saved),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def family_deck(point, netlist, itune, iref, levels, sweep, controls):
    """gm1 against node 2 at several control voltages, one copy each, node 2 shared."""
    low, high = sweep
    lines = ["* vdta_osc gm1 against its control for predict", header(point, netlist).rstrip()]
    lines += [f"Vdd vdd 0 {point.vdd:g}", f"Ven en 0 {point.vdd:g}", f"Vsweep vo2_all 0 dc {levels['vo2']:.9g}"]
    for copy, control in enumerate(controls, 1):
        lines += held_copy(copy, itune, iref, levels, control=control, node2=("vo2_all", "dc 0"))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc Vsweep {low:.6g} {high:.6g} {SWEEP_STEP:g}",
        "wrdata family.txt " + " ".join(f"i(vh{copy}vo1)" for copy in range(1, len(controls) + 1)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Loop:
    control: float  # settled control voltage
    amplitude: float  # node 2 peak that the detector holds
    detector: dict  # settled level of each detector net, empty when the loop rests at its floor
    levels: dict  # DC level of each output in oscillation
    current: float  # error amplifier current per volt of node 2 amplitude at the target
    floor: bool = False  # the loop rests at the bottom of its range


def detector(netlist, point, itune, iref, levels, control, frequency, folder, osdi=()):
    """Node 2 amplitude at which the error amplifier's current into the held control is zero."""
    kit.run(detector_deck(point, netlist, itune, iref, levels, control, frequency), folder, "detector", osdi)
    data = read_columns(Path(folder) / "detector.txt", 1 + (1 + len(DETECTOR_NODES)) * len(DETECTOR_AMPLITUDES))
    return target(data, frequency)


def target(data, frequency, amplitudes=DETECTOR_AMPLITUDES, nodes=DETECTOR_NODES):
    """Amplitude, detector levels and error-current slope where the mean error current of the copies falls
    through zero.

    data holds time and, for each copy, the control holder's current and then each detector net.
    """
    count = len(amplitudes)
    width = 1 + len(nodes)
    if data.shape[1] != 1 + width * count:
        raise PredictError(f"detector data has {data.shape[1]} columns, expected {1 + width * count}")
    time = data[:, 0]
    cycles = math.floor(DETECTOR_WINDOW * frequency)
    if cycles < 1:
        raise PredictError(f"{frequency:.4g} Hz leaves no whole cycle in the detector window")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise PredictError("the detector run is shorter than its window")
    grid = np.linspace(start, time[-1], 64 * cycles, endpoint=False)
    currents, levels = [], []
    for copy in range(count):
        columns = data[:, 1 + width * copy: 1 + width * (copy + 1)]
        means = [float(np.mean(np.interp(grid, time, column))) for column in columns.T]
        currents.append(means[0])
        levels.append(means[1:])
    currents = np.array(currents)
    falling = np.nonzero((currents[:-1] > 0) & (currents[1:] <= 0))[0]
    if len(falling) == 0:
        raise PredictError(
            f"the detector's target lies outside {amplitudes[0]:g} to {amplitudes[-1]:g} V "
            f"(error currents {', '.join(f'{1e9 * value:.3g}' for value in currents)} nA)")
    index = falling[0]
    amplitudes = np.array(amplitudes)
    weight = currents[index] / (currents[index] - currents[index + 1])
    amplitude = amplitudes[index] + weight * (amplitudes[index + 1] - amplitudes[index])
    detector = {node: low + weight * (high - low) for node, low, high in zip(nodes, levels[index], levels[index + 1])}
    slope = (currents[index + 1] - currents[index]) / (amplitudes[index + 1] - amplitudes[index])
    return float(amplitude), detector, float(slope)


def family(netlist, point, itune, iref, levels, folder, osdi=()):
    """Control voltages and the gm1 characteristic (offsets, currents) at each."""
    controls = np.linspace(*CONTROL_RANGE, CONTROL_POINTS)
    low = max(RAIL_MARGIN, levels["vo2"] - SWEEP_SPAN)
    high = min(point.vdd - RAIL_MARGIN, levels["vo2"] + SWEEP_SPAN)
    kit.run(family_deck(point, netlist, itune, iref, levels, (low, high), controls), folder, "family", osdi)
    data = read_columns(Path(folder) / "family.txt", 1 + CONTROL_POINTS)
    offsets = data[:, 0] - levels["vo2"]
    centred(offsets, "node 2")
    curves = []
    for copy in range(CONTROL_POINTS):
        current = -data[:, 1 + copy]
        curves.append(current - np.interp(0.0, offsets, current))
    return controls, offsets, curves


def control_for(controls, offsets, curves, amplitude, needed):
    """Control voltage at which the describing-function gm1 at amplitude equals needed.

    Below the range the loop rests at its floor, where gm1 limits at a larger amplitude, and
    the floor is returned. Above it the oscillation cannot reach the target, which is an error.
    """
    gains = np.array([describing(offsets, curve, amplitude)[0] for curve in curves])
    rising = np.nonzero(np.diff(gains) > 0)[0]
    if len(rising) == 0:
        raise PredictError("gm1 does not rise with the loop's control")
    # the first points may sit on the floor current, where gm1 stays flat
    first = rising[0]
    controls, gains = controls[first:], gains[first:]
    if np.any(np.diff(gains) <= 0):
        raise PredictError("gm1 does not rise with the loop's control")
    if needed > gains[-1]:
        raise PredictError(
            f"the loop's range gives gm1 up to {1e6 * gains[-1]:.3g} uS at {amplitude:.3g} V, "
            f"{1e6 * needed:.3g} uS is needed")
    if needed < gains[0]:
        return float(controls[0]), True
    return float(np.interp(needed, gains, controls)), False


class Unbounded(PredictError):
    """The dominant root grows for every gm1, so the coupling around gm1 alone sustains the oscillation."""


def settle_or_unbounded(ports):
    try:
        return converge(ports, settle_at, ideal_frequency(ports))
    except PredictError as error:
        if "does not cross" in str(error):
            raise Unbounded(str(error)) from None
        raise


def unbounded_loop(netlist, point, itune, iref, folder, osdi=()):
    """State of a loop that rests at its floor while the coupling around gm1 keeps the oscillation growing.

    f0 is the dominant root's at the floor's gm1. No model here limits the amplitude, so the detector's
    target stands in for it, and the run limits above it.
    """
    control = CONTROL_RANGE[0]
    ports = measure(netlist, point, itune, iref, folder / "floor", osdi, control)
    model, root, _ = converge(ports, lambda model: (growth(model), 1.0), ideal_frequency(ports))
    frequency = root.imag / (2 * math.pi)
    # the error amplifier's output must sit inside its range while its current is read
    amplitude, _, slope = detector(netlist, point, itune, iref, ports.levels, CONTROL_GUESS, frequency, folder, osdi)
    return ports, model, root, 1.0, Loop(control, amplitude, {}, dict(ports.levels), slope, True)


def settle_loop(netlist, point, itune, iref, folder, osdi=()):
    """Ports at the settled control, the settled model and the loop's state."""
    folder = Path(folder)
    control = CONTROL_GUESS
    ports = measure(netlist, point, itune, iref, folder / "control_0", osdi, control)
    try:
        model, settled, scale = settle_or_unbounded(ports)
    except Unbounded:
        return unbounded_loop(netlist, point, itune, iref, folder, osdi)
    frequency = settled.imag / (2 * math.pi)
    amplitude, levels_of_detector, slope = detector(netlist, point, itune, iref, ports.levels, control, frequency, folder, osdi)
    controls, offsets, curves = family(netlist, point, itune, iref, ports.levels, folder, osdi)
    # secant on the gm1 surplus, after a first step that takes the needed gm1 as fixed; the detector's
    # target is read again at each control, because the error amplifier's offset follows its output level
    history = []
    for step in range(1, CONTROL_STEPS + 1):
        following, floor = control_for(controls, offsets, curves, amplitude, scale * model.gm1)
        history.append((control, following - control))
        if len(history) > 1:
            (v0, h0), (v1, h1) = history[-2:]
            if h1 != h0:
                following = v1 - h1 * (v1 - v0) / (h1 - h0)
        following = min(max(following, CONTROL_RANGE[0]), CONTROL_RANGE[1])
        if abs(following - control) <= CONTROL_TOLERANCE:
            break
        control = following
        ports = measure(netlist, point, itune, iref, folder / f"control_{step}", osdi, control)
        try:
            model, settled, scale = settle_or_unbounded(ports)
        except Unbounded:
            return unbounded_loop(netlist, point, itune, iref, folder, osdi)
        frequency = settled.imag / (2 * math.pi)
        amplitude, levels_of_detector, slope = detector(
            netlist, point, itune, iref, ports.levels, control, frequency, folder / f"control_{step}", osdi)
    else:
        raise PredictError(f"the loop's control does not settle in {CONTROL_STEPS} steps")
    if floor:
        # loop at its floor: gm1 limits the amplitude above the detector's target
        amplitude = settled_amplitude(ports.sweep, ports.current, scale * model.gm1)
        if not math.isfinite(amplitude):
            raise PredictError("gm1 at the loop's floor does not limit the amplitude")
        levels_of_detector = {}
    shift = describing(ports.sweep, ports.current, amplitude)[1]
    levels = dict(ports.levels, vo2=ports.levels["vo2"] + shift)
    return ports, model, settled, scale, Loop(control, amplitude, levels_of_detector, levels, slope, floor)


# one row

@dataclass
class Row:
    itune: float
    model: Model
    enable: Model
    start: complex
    scale: float
    f0: float
    amplitude: float
    phases: tuple = field(default=())
    peaks: tuple = field(default=())
    loop: Loop | None = None
    levels: dict = field(default_factory=dict)  # DC level of each output in oscillation


def wrap(degrees):
    """A phase into (-360, 0]."""
    return -((-degrees) % 360.0) + 0.0


def phases(ports, model, scale, omega):
    """Output phases and peaks per volt of node 2 at the settled root, nodes 3 and 4 from the measured ports."""
    s = 1j * omega
    y2 = model.admittance(s, scale)
    v1 = 1.0
    v2 = -y2[1, 0] * v1 / y2[1, 1]
    y = ports.at(omega / (2 * math.pi))
    drive = y[2:, :2].copy()
    drive[0, :] *= scale
    v34 = np.linalg.solve(y[2:, 2:], -drive @ np.array([v1, v2]))
    nodes = {"vo1": v1, "vo2": v2, "vo4": v34[0], "vo3": v34[1]}
    angles = [wrap(math.degrees(np.angle(nodes[name] / v1))) for name in ("vo1", "vo2", "vo3", "vo4")]
    peaks = [abs(nodes[name] / v2) for name in ("vo1", "vo2", "vo3", "vo4")]
    return tuple(angles), tuple(peaks)


def settle_at(model):
    scale = settled_scale(model)
    return growth(model, scale), scale


def row(netlist, point, itune, iref, folder, osdi=()):
    if has_loop(netlist):
        ports, model, settled, scale, loop = settle_loop(netlist, point, itune, iref, folder, osdi)
        amplitude = loop.amplitude
    else:
        ports = measure(netlist, point, itune, iref, folder, osdi)
        model, settled, scale = converge(ports, settle_at, ideal_frequency(ports))
        amplitude = settled_amplitude(ports.sweep, ports.current, scale * model.gm1)
        loop = None
    if loop is not None:
        levels = loop.levels
    elif math.isfinite(amplitude):
        levels = dict(ports.levels, vo2=ports.levels["vo2"] + describing(ports.sweep, ports.current, amplitude)[1])
    else:
        levels = dict(ports.levels, vo2=math.nan)
    enable, start, _ = converge(ports, lambda model: (growth(model), None), ideal_frequency(ports))
    angles, peaks = phases(ports, model, scale, settled.imag)
    return Row(itune, model, enable, start, scale, settled.imag / (2 * math.pi), amplitude, angles, peaks, loop, levels)


COLUMNS = (
    "itune_ua", "f0_mhz", "vo2_peak_v", "gm1_r1_settled", "sigma_per_us", "damping", "k",
    "c12_ff", "r_vx_mohm", "alpha1", "beta1", "tau1_ps", "tau2_ps", "gm1_us", "gm2_us",
    "r1_kohm", "c1_pf", "c2_ff", "eq5_condition", "phase_vo1_deg", "phase_vo2_deg",
    "phase_vo3_deg", "phase_vo4_deg", "vo1_peak_mv", "vo3_peak_mv", "vo4_peak_mv",
    "control_v", "peak_v", "vo1_dc_v", "vo2_dc_v", "vo3_dc_v", "vo4_dc_v",
)


def values(result):
    model = result.model
    omega = 2 * math.pi * result.f0
    peak = result.amplitude
    enable = result.enable
    condition = oscillation_condition(enable.gm1, enable.r1, enable.c1, enable.c2, enable.r_vx, enable.alpha1)
    return {
        "itune_ua": result.itune * 1e6,
        "f0_mhz": result.f0 / 1e6,
        "vo2_peak_v": peak,
        "gm1_r1_settled": result.scale * model.gm1 * model.r1,
        "sigma_per_us": result.start.real / 1e6,
        "damping": -result.start.real / abs(result.start),
        "k": omega * model.c1 * model.r1,
        "c12_ff": model.c12 * 1e15,
        "r_vx_mohm": model.r_vx / 1e6,
        "alpha1": model.alpha1,
        "beta1": model.beta1,
        "tau1_ps": model.tau1 * 1e12,
        "tau2_ps": model.tau2 * 1e12,
        "gm1_us": model.gm1 * 1e6,
        "gm2_us": model.gm2 * 1e6,
        "r1_kohm": model.r1 / 1e3,
        "c1_pf": model.c1 * 1e12,
        "c2_ff": model.c2 * 1e15,
        "eq5_condition": int(condition),
        "phase_vo1_deg": result.phases[0],
        "phase_vo2_deg": result.phases[1],
        "phase_vo3_deg": result.phases[2],
        "phase_vo4_deg": result.phases[3],
        "vo1_peak_mv": 1e3 * peak * result.peaks[0],
        "vo3_peak_mv": 1e3 * peak * result.peaks[2],
        "vo4_peak_mv": 1e3 * peak * result.peaks[3],
        "control_v": math.nan if result.loop is None else result.loop.control,
        "peak_v": math.nan if result.loop is None else result.loop.detector.get("pk", math.nan),
        **{f"{name}_dc_v": result.levels[name] for name in ("vo1", "vo2", "vo3", "vo4")},
    }


def predict(netlist, point, itunes, folder, iref=None, jobs=1, osdi=()):
    netlist = check_netlist(netlist)
    if iref is None:
        iref = operating.read()["iref_nom"]
    folder = Path(folder)
    tasks = [(netlist, point, itune, iref, folder / f"itune_{index}", osdi) for index, itune in enumerate(itunes)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda task: row(*task), tasks))


def csv(results):
    lines = [",".join(COLUMNS)]
    for result in results:
        figures = values(result)
        lines.append(",".join(f"{figures[name]:.6g}" for name in COLUMNS))
    return "\n".join(lines) + "\n"
