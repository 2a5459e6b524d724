import math

import numpy as np
import pytest

from sizing import predict

AMPLITUDES = (0.15, 0.25, 0.35, 0.45)
FREQUENCY = 4e6


def detector_data(currents, readings=(1.0, 1.1, 1.2, 1.3), ripple=0.0):
    time = np.linspace(0, 4e-6, 4001)
    columns = [time]
    for current, reading in zip(currents, readings):
        columns.append(current + ripple * np.sin(2 * math.pi * FREQUENCY * time))
        for offset, _ in enumerate(predict.DETECTOR_NODES):
            columns.append(np.full_like(time, reading + 0.1 * offset))
    return np.column_stack(columns)


def test_target_between_two_amplitudes():
    amplitude, levels, slope = predict.target(detector_data((30e-9, 10e-9, -10e-9, -30e-9), ripple=5e-9), FREQUENCY)
    assert amplitude == pytest.approx(0.30, rel=1e-3, abs=0)
    assert levels["pk"] == pytest.approx(1.15, rel=1e-3, abs=0)
    assert levels["pkf"] == pytest.approx(1.25, rel=1e-3, abs=0)
    assert slope == pytest.approx(-200e-9, rel=1e-3, abs=0)


def test_target_just_inside_either_end():
    assert predict.target(detector_data((1e-9, -30e-9, -50e-9, -70e-9)), FREQUENCY)[0] == pytest.approx(0.1533, abs=1e-3)
    assert predict.target(detector_data((70e-9, 50e-9, 30e-9, -1e-9)), FREQUENCY)[0] == pytest.approx(0.4467, abs=1e-3)


@pytest.mark.parametrize("currents", [
    (-1e-9, -30e-9, -50e-9, -70e-9),
    (70e-9, 50e-9, 30e-9, 1e-9),
    (-30e-9, -10e-9, 10e-9, 30e-9),
])
def test_target_outside_or_rising(currents):
    with pytest.raises(predict.PredictError, match="outside"):
        predict.target(detector_data(currents), FREQUENCY)


def test_target_garbled():
    with pytest.raises(predict.PredictError, match="columns"):
        predict.target(detector_data((1e-9, -1e-9, -2e-9, -3e-9))[:, :-1], FREQUENCY)
    with pytest.raises(predict.PredictError, match="window"):
        predict.target(detector_data((1e-9, -1e-9, -2e-9, -3e-9))[-100:], FREQUENCY)


def characteristic(gain, limit=2e-6):
    offsets = np.arange(-1.2, 1.2001, 0.01)
    return offsets, limit * np.tanh(gain * offsets / limit)


def family_of(gains):
    controls = np.linspace(0.0, 2.4, len(gains))
    curves = []
    for gain in gains:
        offsets, current = characteristic(gain)
        curves.append(current)
    return controls, offsets, curves


def test_control_inside_the_range():
    controls, offsets, curves = family_of([1e-6, 1e-6, 2e-6, 4e-6, 6e-6])
    needed = predict.describing(offsets, curves[3], 0.25)[0]
    control, floor = predict.control_for(controls, offsets, curves, 0.25, needed)
    assert control == pytest.approx(controls[3], abs=1e-6)
    assert not floor


def test_control_below_the_floor():
    controls, offsets, curves = family_of([1e-6, 1e-6, 2e-6, 4e-6, 6e-6])
    needed = 0.9 * predict.describing(offsets, curves[1], 0.25)[0]
    control, floor = predict.control_for(controls, offsets, curves, 0.25, needed)
    assert floor
    assert control == pytest.approx(controls[1], abs=1e-9)


def test_control_above_the_range():
    controls, offsets, curves = family_of([1e-6, 2e-6, 4e-6, 6e-6])
    needed = 1.01 * predict.describing(offsets, curves[-1], 0.25)[0]
    with pytest.raises(predict.PredictError, match="is needed"):
        predict.control_for(controls, offsets, curves, 0.25, needed)


@pytest.mark.parametrize("gains", [[6e-6, 4e-6, 2e-6, 1e-6], [1e-6, 4e-6, 2e-6, 6e-6]])
def test_control_that_does_not_rise(gains):
    controls, offsets, curves = family_of(gains)
    with pytest.raises(predict.PredictError, match="does not rise"):
        predict.control_for(controls, offsets, curves, 0.25, 3e-6)


MODEL = dict(gm1=5e-6, alpha1=1.0, gm2=2e-4, beta1=1.0, tau2=3e-10, r1=1.8e5, c1=6e-12, c2=1.8e-13,
             r_vx=2e7, c12=3e-16)


@pytest.mark.parametrize("tau1", [2e-10, -2e-10])
def test_polynomial_is_the_determinant(tau1):
    model = predict.Model(tau1=tau1, **MODEL)
    s = 2j * math.pi * 3e6
    determinant = np.linalg.det(model.admittance(s, 0.8))
    denominator = (1 + s * tau1 if tau1 > 0 else 1.0) * (1 + s * MODEL["tau2"])
    assert np.polyval(model.polynomial(0.8), s) / denominator == pytest.approx(determinant, rel=1e-9)


def test_lead_and_lag_move_the_settled_gm1_apart():
    lag = predict.settled_scale(predict.Model(tau1=2e-10, **MODEL))
    lead = predict.settled_scale(predict.Model(tau1=-2e-10, **MODEL))
    plain = predict.settled_scale(predict.Model(tau1=0.0, **MODEL))
    assert lag < plain < lead


def test_converge_brackets_a_two_cycle(monkeypatch):
    # the root's frequency overshoots the fixed point at 4 MHz by 1.5 times its distance
    def local(ports, frequency):
        return frequency

    def solve(frequency):
        following = 4e6 - 1.5 * (frequency - 4e6)
        return complex(0.0, 2 * math.pi * following), None

    monkeypatch.setattr(predict, "local", local)
    model, root, _ = predict.converge(None, solve, 5e6)
    assert root.imag / (2 * math.pi) == pytest.approx(4e6, rel=1e-6)


def test_has_loop(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4\nXMNC pc vctl rc vss nmos\n.ends\n")
    assert predict.has_loop(cell)
    cell.write_text(".subckt vdta_osc vdd vss en iref itune vo1 vo2 vo3 vo4\nXMNC pc vctlx rc vss nmos\n.ends\n"
                    ".subckt other a vctl\n.ends\n")
    assert not predict.has_loop(cell)


def test_converge_without_a_fixed_point_in_its_bracket(monkeypatch):
    # the root's frequency jumps across the bracket without crossing the diagonal
    def local(ports, frequency):
        return frequency

    def solve(frequency):
        following = 6e6 if frequency < 4e6 else 2e6
        return complex(0.0, 2 * math.pi * following), None

    monkeypatch.setattr(predict, "local", local)
    with pytest.raises(predict.PredictError, match="fixed point|does not settle"):
        predict.converge(None, solve, 3e6)


class FakeLoop:
    """settle_loop's helpers: a detector target and a needed control, each a function of the other."""

    def __init__(self, monkeypatch, target, needed):
        self.detected = []
        self.measured = []
        self.target, self.needed = target, needed
        ports = type("Ports", (), {"levels": {"vo1": 1.6, "vo2": 1.6, "vo3": 1.5, "vo4": 1.5},
                                   "sweep": None, "current": None})()
        model = type("Model", (), {"gm1": 1.0})()

        def measure(netlist, point, itune, iref, folder, osdi, control):
            self.measured.append(control)
            return ports

        def detector(netlist, point, itune, iref, levels, control, frequency, folder, osdi=()):
            self.detected.append(control)
            return self.target(control), {"pk": 1.0, "pkf": 1.0}, -1e-6

        def control_for(controls, offsets, curves, amplitude, gain):
            return self.needed(amplitude), False

        monkeypatch.setattr(predict, "measure", measure)
        monkeypatch.setattr(predict, "detector", detector)
        monkeypatch.setattr(predict, "settle_or_unbounded", lambda ports: (model, complex(0, 2.5e7), 1.0))
        monkeypatch.setattr(predict, "family", lambda *args, **kwargs: (None, None, None))
        monkeypatch.setattr(predict, "control_for", control_for)
        monkeypatch.setattr(predict, "describing", lambda *args: (0.0, 0.0))

    def settle(self, tmp_path):
        return predict.settle_loop("cell.spice", None, 1e-6, 5e-6, tmp_path)[-1]


def test_detector_read_again_at_the_settled_control(monkeypatch, tmp_path):
    # fixed point: control 4/3 V, amplitude 0.7/3 V; read at 1 V alone the target gives 1.2 V and 0.30 V
    fake = FakeLoop(monkeypatch, lambda control: 0.30 - 0.2 * (control - 1.0),
                    lambda amplitude: 1.2 + 2.0 * (0.30 - amplitude))
    loop = fake.settle(tmp_path)
    assert loop.control == pytest.approx(4 / 3, abs=3 * predict.CONTROL_TOLERANCE)
    assert loop.amplitude == pytest.approx(0.7 / 3, abs=1e-3)
    assert abs(fake.detected[-1] - loop.control) <= predict.CONTROL_TOLERANCE


def test_detector_read_twice_when_the_target_holds(monkeypatch, tmp_path):
    fake = FakeLoop(monkeypatch, lambda control: 0.25, lambda amplitude: 1.2)
    loop = fake.settle(tmp_path)
    assert loop.control == pytest.approx(1.2)
    assert fake.detected == [1.0, 1.2]


def test_detector_that_keeps_moving_the_control(monkeypatch, tmp_path):
    # the target drops past 1.25 V, and no control is then the one that its own target needs
    fake = FakeLoop(monkeypatch, lambda control: 0.30 if control < 1.25 else 0.10,
                    lambda amplitude: 1.5 if amplitude > 0.2 else 1.0)
    with pytest.raises(predict.PredictError, match="does not settle"):
        fake.settle(tmp_path)
