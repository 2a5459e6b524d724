import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing import predict

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# oscillation condition

@pytest.mark.parametrize("gain, grows", [(1.01, True), (0.99, False)])
def test_condition_either_side_of_one(gain, grows):
    r1 = 184e3
    assert predict.oscillation_condition(gain / r1, r1, 6e-12, 184e-15) is grows


@pytest.mark.parametrize("margin, grows", [(1.01, True), (0.99, False)])
def test_condition_with_node_2_loss(margin, grows):
    r1, c1, c2, r_vx = 184e3, 6e-12, 184e-15, 5e6
    needed = 1 + c1 * r1 / (c2 * r_vx)
    assert predict.oscillation_condition(margin * needed / r1, r1, c1, c2, r_vx) is grows


def test_condition_counts_alpha1():
    r1 = 184e3
    assert predict.oscillation_condition(1.05 / r1, r1, 6e-12, 184e-15, alpha1=0.97)
    assert not predict.oscillation_condition(1.05 / r1, r1, 6e-12, 184e-15, alpha1=0.94)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, "1e-5"])
def test_condition_refuses_garbage(value):
    with pytest.raises(predict.PredictError):
        predict.oscillation_condition(value, 184e3, 6e-12, 184e-15)


def test_condition_agrees_with_the_roots():
    # equation (6) form: no delay, no node 2 loss, so the roots cross where gm1 R1 = 1
    r1, c1, c2 = 184e3, 6e-12, 184e-15
    for gain in (0.99, 1.01):
        model = plain(gain / r1, r1, c1, c2)
        sigma = predict.growth(model).real
        assert (sigma > 0) is predict.oscillation_condition(gain / r1, r1, c1, c2)


# roots

def plain(gm1, r1, c1, c2, gm2=330e-6, tau2=0.0, r_vx=math.inf):
    return predict.Model(
        gm1=gm1, alpha1=1.0, tau1=0.0, gm2=gm2, beta1=1.0, tau2=tau2, r1=r1, c1=c1, c2=c2,
        r_vx=r_vx, c12=0.0, frequency=4e6,
    )


@pytest.mark.parametrize("order", [1, -1])
def test_dominant_root_is_the_greatest_real_part(order):
    roots = [complex(-2e5, 3e7), complex(1e5, 2.5e7), complex(1e5, -2.5e7), complex(-3e9, 0)][::order]
    assert predict.dominant(roots) == complex(1e5, 2.5e7)


@pytest.mark.parametrize("order", [1, -1])
def test_dominant_root_of_two_growing_pairs(order):
    roots = [complex(3e5, 1e7), complex(3e5, -1e7), complex(2e5, 4e7), complex(2e5, -4e7)][::order]
    assert predict.dominant(roots) == complex(3e5, 1e7)


def test_no_oscillatory_root_fails():
    with pytest.raises(predict.PredictError):
        predict.dominant([complex(-1e6, 0), complex(-2e6, 0)])


def test_growth_rate_of_equation_6():
    r1, c1, c2, gm2 = 184e3, 6e-12, 184e-15, 330e-6
    gm1 = 1.3 / r1
    root = predict.growth(plain(gm1, r1, c1, c2, gm2))
    assert root.real == pytest.approx((gm1 * r1 - 1) / (2 * r1 * c1), rel=1e-6, abs=0)
    omega = math.sqrt(gm1 * gm2 / (c1 * c2) - root.real ** 2)
    assert root.imag == pytest.approx(omega, rel=1e-6, abs=0)


def test_settled_scale_without_delay():
    r1, c1, c2 = 184e3, 6e-12, 184e-15
    gm1 = 1.3 / r1
    assert predict.settled_scale(plain(gm1, r1, c1, c2)) == pytest.approx(1 / 1.3, rel=1e-6, abs=0)


def test_delay_lowers_the_settled_gain():
    # a pole on gm2: exactly gm1 R1 = 1 - k w tau, and near the 1 / (1 + k w tau) of design review R9
    r1, c1, c2, gm2, tau = 184e3, 6e-12, 184e-15, 330e-6, 0.2e-9
    model = plain(1.3 / r1, r1, c1, c2, gm2, tau2=tau)
    scale = predict.settled_scale(model)
    omega = predict.growth(model, scale).imag
    k = omega * c1 * r1
    gain = scale * 1.3
    assert gain == pytest.approx(1 - k * omega * tau, rel=1e-6, abs=0)
    assert omega ** 2 * c1 * c2 * (1 + (omega * tau) ** 2) == pytest.approx(gain / r1 * gm2, rel=1e-6, abs=0)
    assert gain == pytest.approx(1 / (1 + k * omega * tau), rel=0.08, abs=0)
    assert omega ** 2 == pytest.approx(gm2 / (r1 * c1 * (c2 + gm2 * tau)), rel=0.05, abs=0)


# netlists and the command line

def run(*argv):
    return subprocess.run(
        [sys.executable, "-m", "sizing", "predict", *argv], cwd=ROOT, capture_output=True, text=True
    )


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.spice", "no such netlist"),
        ("predict_no_subcircuit.spice", "no vdta_osc subcircuit"),
        ("predict_wrong_ports.spice", "ports are"),
        ("predict_garbled.spice", "ports are"),
    ],
)
def test_bad_netlist_fails(name, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.check_netlist(CASES / name)


@pytest.mark.parametrize(
    "argv, message",
    [
        (["tests/cases/predict_no_subcircuit.spice", "--corner", "tt", "--itune", "1u"], "no vdta_osc"),
        (["design/vdta_osc.spice", "--corner", "nokit", "--itune", "1u"], "corner 'nokit'"),
        (["design/vdta_osc.spice", "--corner", "tt", "--itune", "1u,,x"], "does not parse"),
        (["design/vdta_osc.spice", "--corner", "tt", "--itune", "5"], "outside"),
        (["design/vdta_osc.spice", "--corner", "tt"], "--itune"),
    ],
)
def test_command_line_errors(argv, message):
    done = run(*argv)
    assert done.returncode == 2
    assert done.stdout == ""
    assert message in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1


def test_failing_ngspice_run(tmp_path):
    done = run("tests/cases/predict_unknown_device.spice", "--corner", "tt", "--itune", "1u", "--folder", str(tmp_path))
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_itune_list():
    assert predict.parse_itune("0.2u,12u") == pytest.approx([0.2e-6, 12e-6], rel=1e-12, abs=0)
    with pytest.raises(predict.PredictError):
        predict.parse_itune("")


@pytest.mark.parametrize("low, high", [(-0.05, 1.2), (-1.2, 0.05), (0.05, 1.2)])
def test_sweep_off_centre_fails(low, high):
    with pytest.raises(predict.PredictError, match="end of its sweep"):
        predict.centred(np.linspace(low, high, 50), "node 2")


def test_sweep_either_side_passes():
    offsets = np.linspace(-0.1, 0.1, 21)
    assert predict.centred(offsets, "node 2") is offsets
