"""Command benches that start a transient from the state that predict gives."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from sizing import kit

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ("vo1", "vo2", "vo3", "vo4")


class BenchError(RuntimeError):
    """A bench cannot be set up from the prediction or its template."""


@dataclass(frozen=True)
class State:
    itune: float
    f0: float
    amplitude: float
    control: float
    detector: dict
    levels: dict


def state(row):
    """The parts of a predicted row that start the transient."""
    loop = row.loop
    if loop is None:
        raise BenchError(f"predict found no amplitude loop in the netlist (itune {1e6 * row.itune:.3g} uA)")
    levels = {name: float(loop.levels[name]) for name in OUTPUTS}
    return State(
        float(row.itune), float(row.f0), float(row.amplitude), float(loop.control), dict(loop.detector), levels
    )


def mixed(first, second, mix):
    """Detector levels of both states mixed, or none when either state has none."""
    if not first or not second:
        return {}
    if first.keys() != second.keys():
        raise BenchError("the two states hold different detector nets")
    return {node: mix(first[node], second[node]) for node in first}


def between(first, second, itune):
    """State at itune, linear in log itune, extrapolated for an itune outside the pair."""
    weight = math.log(itune / first.itune) / math.log(second.itune / first.itune)

    def mix(low, high):
        return low + weight * (high - low)

    return State(
        itune=itune,
        f0=math.exp(mix(math.log(first.f0), math.log(second.f0))),
        amplitude=mix(first.amplitude, second.amplitude),
        control=mix(first.control, second.control),
        detector=mixed(first.detector, second.detector, mix),
        levels={name: mix(first.levels[name], second.levels[name]) for name in OUTPUTS},
    )


# deck

def initial(start):
    nodes = {"x1.vctl": start.control, "x1.zi": start.control}
    # a loop at its floor has no detector levels, and the operating point sets them
    nodes.update({f"x1.{node}": value for node, value in start.detector.items()})
    nodes.update(start.levels)
    nodes["vo2"] = start.levels["vo2"] + start.amplitude
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items())


def deck(template, header, netlist, start, **params):
    """The template with its paths, itune and any other .param filled in, and the .ic line ahead of .control."""
    text = template.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    for name, value in {"itune": start.itune, **params}.items():
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value:.6g}", text, flags=re.M)
        if count != 1:
            raise BenchError(f"the template has {count} '.param {name}' lines, one is needed")
    if "\n.control" not in text:
        raise BenchError("the template has no .control block")
    return text.replace("\n.control", f"\n{initial(start)}\n\n.control", 1)


# ngspice

def simulate(text, folder, name, waveform):
    """kit.run on the deck folder/name; returns folder/waveform, and a failed run raises."""
    kit.run(text, folder, Path(name).stem)
    return Path(folder) / waveform
