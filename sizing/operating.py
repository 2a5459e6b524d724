"""Operating values of design/operating.sp, the one place that the benches and the datasheet read."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def read(path=ROOT / "design" / "operating.sp"):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                values[name] = number(value)
    for name in ("iref_nom", "itune_low", "itune_high", "vo2_expected"):
        if name not in values:
            raise ValueError(f"{path}: no .param {name}")
    return values
