"""Tap measurement of doc/loop_divider.py."""

import cmath
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_divider", ROOT / "doc" / "loop_divider.py")
loop_divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_divider)

LOG = """real(plus) = 3.300000e-01
imag(plus) = -1.000000e-02
real(minus) = 3.300000e-01
imag(minus) = 2.000000e-02
"""


@pytest.mark.parametrize("delay", [0.2e-9, -0.4e-9])
def test_lag_and_lead(delay):
    ratio = cmath.rect(1 / 3, -2 * math.pi * 4e6 * delay)
    assert loop_divider.lag(ratio) == pytest.approx(delay, rel=1e-9)


def test_ratios_in_order():
    found = loop_divider.ratios(LOG)
    assert list(found) == ["plus", "minus"]
    assert found["plus"] == complex(0.33, -0.01) and found["minus"] == complex(0.33, 0.02)


@pytest.mark.parametrize("log", [LOG.replace("imag(minus)", "imag(other)"), LOG.replace("2.000000e-02", "volts"), ""])
def test_missing_or_garbled_ratio_fails(log):
    with pytest.raises((SystemExit, ValueError)):
        loop_divider.ratios(log)



def test_thevenin_of_the_drawn_divider():
    # 80 and 40 um of 0.5 um rppd at 260 ohm per square, with the 6 nm width bias
    upper, lower = 260 * 80 / 0.506, 260 * 40 / 0.506
    assert loop_divider.thevenin() == pytest.approx(upper * lower / (upper + lower), rel=1e-9)


@pytest.mark.parametrize("change", [("XRMB", None), ("XRMB bmd vr vss rppd", "XRMB bmd vr vss rhigh")])
def test_divider_missing_or_of_another_model_fails(tmp_path, change):
    old, new = change
    lines = loop_divider.NETLIST.read_text().splitlines()
    if new is None:
        lines = [line for line in lines if not line.startswith(old)]
    else:
        lines = [line.replace(old, new) for line in lines]
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        loop_divider.thevenin(netlist)
