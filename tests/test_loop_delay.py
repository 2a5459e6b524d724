"""Delay reading of doc/loop_delay.py."""

import cmath
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_delay", ROOT / "doc" / "loop_delay.py")
loop_delay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_delay)


@pytest.mark.parametrize("tau", [0.2e-9, -0.1e-9])
def test_delay_of_a_pure_lag_and_lead(tau):
    forward = 870e-6 * cmath.exp(-2j * math.pi * loop_delay.FREQUENCY * tau)
    assert loop_delay.delay(forward) == pytest.approx(tau, rel=1e-9)


def test_a_single_pole_reads_its_time_constant_to_first_order():
    tau = 0.2e-9
    forward = 870e-6 / (1 + 2j * math.pi * loop_delay.FREQUENCY * tau)
    assert loop_delay.delay(forward) == pytest.approx(tau, rel=0.01)
