"""Coupling capacitance between two groups of nets in an extracted netlist."""

import math
from fnmatch import fnmatchcase
from pathlib import Path

from sizing.operating import number

# node 2 swing, and the nets whose current or voltage reaches node 1 directly
NODE2_NETS = ("vo2", "bm", "ta", "tb")
NODE1_NETS = ("vo1", "fa", "vcm1", "r1?")


def budget(r1_ohm, c1_farad, f_top=8e6):
    """C12 at which 1 / (4 pi R1 sqrt(C1 C12)) falls to f_top: the most that node 2 may couple into node 1."""
    return 1 / (c1_farad * (4 * math.pi * r1_ohm * f_top) ** 2)


class NetlistError(ValueError):
    """The extracted netlist is missing or a capacitor line cannot be read."""


def capacitors(path):
    """Two-terminal capacitors of a flat SPICE netlist, summed by unordered net pair."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    pairs = {}
    for number_of_line, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1].lower() == "c":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise NetlistError(f"{path}:{number_of_line}: {line!r}")
        try:
            value = number(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number_of_line}: {line!r}") from None
        key = tuple(sorted(fields[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise NetlistError(f"{path}: no capacitors")
    return pairs


def member(net, patterns):
    return any(fnmatchcase(net, pattern) for pattern in patterns)


def between(pairs, first=NODE2_NETS, second=NODE1_NETS):
    """Total capacitance from nets of one group to nets of the other, and the pairs that add to it."""
    found = {}
    for (a, b), value in pairs.items():
        if (member(a, first) and member(b, second)) or (member(b, first) and member(a, second)):
            found[(a, b)] = value
    return sum(found.values()), dict(sorted(found.items(), key=lambda item: -item[1]))


def report(path):
    total, found = between(capacitors(path))
    lines = [f"node 2 nets to node 1 nets: {total * 1e15:.3f} fF"]
    lines += [f"  {a} {b} {value * 1e15:.3f} fF" for (a, b), value in found.items() if value > 1e-17]
    return "\n".join(lines)


if __name__ == "__main__":
    import sys

    print(report(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/vdta_osc.spice"))
