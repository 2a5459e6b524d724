"""Hand calculation of the first cut of vdta_osc.

The formulas are the first-order sizing relations of the oscillator:
k = w C1 R1, the phase terms, the delay-limited f0 and the branch currents.
Device figures that a designer reads off the kit (gm at the bias point,
capacitances) are inputs below and name where they came from in
doc/first-cut.md.
"""

import cmath
import math
from dataclasses import dataclass

F_PHASE = 4e6  # the phase, THD and start-up rows are taken at 4 MHz
C_LOAD = 50e-15

# passives as drawn
R1_SEGMENTS = 10
RPPD_BIAS = 0.006  # um, added to the drawn width of rppd
R1_SEGMENT_SQUARES = 36 / (0.5 + RPPD_BIAS)  # rppd l = 36 um, w = 0.5 um
C1_DRAWN = 63.2 * 63.2 * 1.5e-15 + 4 * 63.2 * 40e-18
C2_DRAWN = 7 * 7 * 1.5e-15 + 4 * 7 * 40e-18
C2_PARASITIC = 59e-15  # node 2 inside the block less C2, delay bench at tt
R2 = 4e3
R3 = 2e3

# read off the kit at the tt operating point with itune at its top, 12 uA
GM2_HIGH = 0.87e-3  # delay bench, tt
TAU2_HIGH = 65e-12  # (Cgs of the x+ cascode + pair drain) / gm of the cascode
ITUNE_HIGH = 12e-6


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    rsh_rppd: float  # ohm per square, cornerRES.lib
    cmim: float  # cap_carea factor, cornerCAP.lib


CORNERS = {
    "tt": Corner("tt", 3.3, 27, 260.0, 1.0),
    "slow": Corner("slow", 2.97, 85, 286.0, 1.1),
    "fast": Corner("fast", 3.63, 0, 234.0, 0.9),
}


def r1(corner):
    return R1_SEGMENTS * R1_SEGMENT_SQUARES * corner.rsh_rppd


def c1(corner):
    return C1_DRAWN * corner.cmim


def c2_total(corner):
    return C2_DRAWN * corner.cmim + C_LOAD + C2_PARASITIC


def k_ratio(corner, f=F_PHASE):
    """k = w C1 R1, also |Vo2| / |Vo1|."""
    return 2 * math.pi * f * c1(corner) * r1(corner)


def k_phase_error_deg(k):
    """Error of the Vo4 to Vo1 step from the finite k, atan(1 / k)."""
    if k <= 0:
        raise ValueError("k must be positive")
    return math.degrees(math.atan(1 / k))


def pole_phase_deg(f, resistance, capacitance):
    """Lag of an output node with its resistor and node capacitance."""
    return math.degrees(math.atan(2 * math.pi * f * resistance * capacitance))


def loss_phase_deg(f, capacitance, resistance):
    """Lead of node 2 from a shunt resistance across its integrating capacitor."""
    if resistance <= 0:
        raise ValueError("resistance must be positive")
    return math.degrees(math.atan(1 / (2 * math.pi * f * capacitance * resistance)))


def oscillates(gm1, r1_ohm):
    """Oscillation condition (3): gm1 R1 of at least one."""
    return gm1 * r1_ohm >= 1.0


def f0_ideal(gm2, r1_ohm, c1_farad, c2_farad):
    """Settled f0 with gm1 R1 = 1 and no delay: sqrt(gm2 / (R1 C1 C2)) / 2 pi."""
    return math.sqrt(gm2 / (r1_ohm * c1_farad * c2_farad)) / (2 * math.pi)


def f0_delayed(gm2, r1_ohm, c1_farad, c2_farad, tau):
    """Settled f0 with a loop delay tau: f0^2 = gm2 / (R1 C1 (C2 + gm2 tau))."""
    return math.sqrt(gm2 / (r1_ohm * c1_farad * (c2_farad + gm2 * tau))) / (2 * math.pi)


def f0_delay_cap(r1_ohm, c1_farad, tau):
    """Ceiling that a loop delay puts on f0, 1 / (2 pi sqrt(R1 C1 tau))."""
    return 1 / (2 * math.pi * math.sqrt(r1_ohm * c1_farad * tau))


def f0_c12_cap(r1_ohm, c1_farad, c12):
    """Ceiling that a capacitance from node 2 to node 1 puts on f0."""
    return 1 / (4 * math.pi * r1_ohm * math.sqrt(c1_farad * c12))


def gm2_for(f, r1_ohm, c1_farad, c2_farad, tau=0.0):
    """gm2 that gives f with the delay tau, from f0_delayed solved for gm2."""
    w2 = (2 * math.pi * f) ** 2
    denominator = 1 - w2 * r1_ohm * c1_farad * tau
    if denominator <= 0:
        raise ValueError("f is beyond the delay ceiling")
    return w2 * r1_ohm * c1_farad * c2_farad / denominator


def vo2_limit(i_lim, r1_ohm):
    """Vo2 peak when gm1 limits hard at +-i_lim: the fundamental is 4 i_lim / pi."""
    return 4 / math.pi * i_lim * r1_ohm


def f0_high_hand():
    """Typical f0 at the top of the itune range, delay of gm2 counted."""
    corner = CORNERS["tt"]
    return f0_delayed(GM2_HIGH, r1(corner), c1(corner), c2_total(corner), TAU2_HIGH)


# fast corner at 4 MHz (itune 3 uA), from the delay bench on the schematic; tau1 read -1 ps
FAST_4MHZ = {
    "r_vx": 4.01e6,
    "c2_total": 127e-15 + C_LOAD,
    "tau1": 0.0,
    "tau2": 627e-12,
    "z_f2": 7.92e3,
    "z_f3": 4.06e3,
    "c3": C_LOAD + 5e-15,
    "c4": C_LOAD + 30e-15,
}


def phase_budget(figures=FAST_4MHZ, corner=CORNERS["fast"], f=F_PHASE):
    """Phase terms in degrees, each with the adjacent steps that it moves."""
    w = 2 * math.pi * f
    return [
        ("k = w C1 R1", ("vo3-vo4", "vo4-vo1"), k_phase_error_deg(k_ratio(corner, f))),
        ("node 3 pole, R2 and its follower", ("vo3-vo4", "vo4-vo1"), pole_phase_deg(f, R2 + figures["z_f2"], figures["c3"])),
        ("zc delay (as gm1)", ("vo3-vo4", "vo4-vo1"), math.degrees(w * figures["tau1"])),
        ("node 2 loss R_vx", ("vo1-vo2", "vo2-vo3"), loss_phase_deg(f, figures["c2_total"], figures["r_vx"])),
        ("x+ delay of gm2", ("vo1-vo2", "vo2-vo3"), math.degrees(w * figures["tau2"])),
        ("node 4 pole, R3 and its follower", ("vo2-vo3", "vo3-vo4"), pole_phase_deg(f, R3 + figures["z_f3"], figures["c4"])),
    ]


def phase_steps(figures=FAST_4MHZ, corner=CORNERS["fast"], f=F_PHASE):
    """Adjacent steps vo1-vo2, vo2-vo3, vo3-vo4 and vo4-vo1 in degrees, 90 when ideal."""
    w = 2 * math.pi * f
    k = k_ratio(corner, f)
    tau2 = w * figures["tau2"]
    loss = math.atan(1 / (w * figures["c2_total"] * figures["r_vx"]))
    v2 = k * cmath.exp(1j * (-math.pi / 2 - tau2 + loss))
    pole3 = math.atan(w * (R2 + figures["z_f2"]) * figures["c3"])
    pole4 = math.atan(w * (R3 + figures["z_f3"]) * figures["c4"])
    phases = [
        0.0,
        cmath.phase(v2),
        math.pi - tau2 - pole4,
        cmath.phase(1 - v2) - w * figures["tau1"] - pole3,
    ]
    steps = []
    for index in range(4):
        step = math.degrees(phases[index] - phases[(index + 1) % 4]) % 360
        steps.append(step)
    return steps


# branch currents of the first cut, pins included: iref-derived branches, then multiples of itune
FIXED_CURRENT = 1e-6 + 4.6e-6 + 2e-6 + 40e-6 + 8e-6 + 15e-6 + 5e-6
ITUNE_MULTIPLE = 20 + 1 + 1


def supply_current(itune):
    """Hand sum of the supply current with the iref and itune pin currents."""
    if itune < 0:
        raise ValueError("itune must not be negative")
    return FIXED_CURRENT + ITUNE_MULTIPLE * itune


def report():
    lines = ["| Corner | R1 (kOhm) | C1 (pF) | C2' (fF) | k at 4 MHz | atan(1/k) (deg) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS.values():
        k = k_ratio(corner)
        lines.append(
            f"| {corner.name} | {r1(corner) / 1e3:.0f} | {c1(corner) * 1e12:.2f} | {c2_total(corner) * 1e15:.0f} "
            f"| {k:.1f} | {k_phase_error_deg(k):.2f} |"
        )
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
    print()
    for term, steps, value in phase_budget():
        print(f"| {term} | {', '.join(steps)} | {value:.2f} |")
    print()
    print("| Step | " + " | ".join(("vo1-vo2", "vo2-vo3", "vo3-vo4", "vo4-vo1")) + " |")
    print("| fast, 4 MHz (deg) | " + " | ".join(f"{step:.2f}" for step in phase_steps()) + " |")
