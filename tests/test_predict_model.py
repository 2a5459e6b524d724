import math
import re

import pytest

from sizing import model, operating, predict

ITUNE = 3e-6
GAIN = 1.3
TAUS = (0.2e-9, 0.5e-9)
STOP = 60e-6
NOMINAL = {"vo1": 0.0, "vo2": -90.0, "vo3": -180.0, "vo4": -270.0}


def file_value(name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)", model.NETLIST.read_text(), re.M | re.I)
    if match is None:
        pytest.fail(f"{model.NETLIST.name}: no .param {name}")
    return operating.number(match.group(1))


def values(tau2, **changes):
    return {"gm1": GAIN / file_value("r1"), "tau2": tau2, **changes}


def substituted(changes):
    text = model.NETLIST.read_text()
    for name, value in changes.items():
        pattern = rf"^(\s*\.param\s+{name}\s*=\s*)\S+"
        text, count = re.subn(pattern, lambda match: f"{match.group(1)}{value:.12g}", text, flags=re.M | re.I)
        if count != 1:
            pytest.fail(f"{model.NETLIST.name}: {count} .param lines for {name}, expected 1")
    return text


def simulate(folder, changes):
    assert model.OSDI.is_file(), f"{model.OSDI.name} is missing, run make osdi"
    netlist = folder / "vdta_osc_model.spice"
    netlist.write_text(substituted(changes))
    (row,) = predict.predict(netlist, predict.corner("tt"), [ITUNE], folder / "predict", osdi=(model.OSDI,))
    transient = model.transient(model.NETLIST, ITUNE, folder / "transient", params=changes, stop=STOP)
    return row, transient


def apart(first, second):
    """Signed difference of two phases in degrees, into [-180, 180)."""
    return (first - second + 180.0) % 360.0 - 180.0


def error(predicted, simulated):
    return 100.0 * (predicted / simulated - 1.0)


def report(label, row, transient):
    print(
        f"\n{label}: f0 predict {row.f0 / 1e6:.4f} MHz, transient {transient.f0 / 1e6:.4f} MHz, "
        f"error {error(row.f0, transient.f0):+.2f} %; vo2 peak predict {row.amplitude:.4f} V, "
        f"transient {transient.amplitude:.4f} V, error {error(row.amplitude, transient.amplitude):+.2f} %; "
        f"gm1 R1 settled {row.scale * row.model.gm1 * row.model.r1:.3f}"
    )
    for index, name in enumerate(model.OUTPUTS):
        print(f"  {name}: predict {row.phases[index]:.2f} deg, transient {transient.phases[name]:.2f} deg")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    done = {}

    def run(tau2):
        if tau2 not in done:
            folder = tmp_path_factory.mktemp(f"tau2_{tau2 * 1e12:.0f}ps")
            done[tau2] = simulate(folder, values(tau2))
            report(f"tau2 {tau2 * 1e9:g} ns", *done[tau2])
        return done[tau2]

    return run


def test_f0_and_phases(runs):
    row, transient = runs(TAUS[0])
    assert row.f0 == pytest.approx(transient.f0, rel=0.02, abs=0)

    # a flipped output turns its projection on the nominal phasor negative
    for index, name in enumerate(model.OUTPUTS):
        predicted = row.phases[index]
        simulated = transient.phases[name]
        assert math.cos(math.radians(predicted - NOMINAL[name])) > 0, name
        assert math.cos(math.radians(simulated - NOMINAL[name])) > 0, name
        assert abs(apart(simulated, NOMINAL[name])) <= 5.0, name
        assert abs(apart(predicted, simulated)) <= 5.0, name


@pytest.mark.parametrize("tau2", TAUS)
def test_f0_with_loop_delay(runs, tau2):
    row, transient = runs(tau2)
    assert row.f0 == pytest.approx(transient.f0, rel=0.03, abs=0)


def test_f0_falls_with_loop_delay(runs):
    (short, short_transient), (long, long_transient) = (runs(tau2) for tau2 in TAUS)
    print(
        f"\nf0 from tau2 {TAUS[0] * 1e9:g} to {TAUS[1] * 1e9:g} ns: "
        f"predict {error(long.f0, short.f0):+.2f} %, transient {error(long_transient.f0, short_transient.f0):+.2f} %"
    )
    assert long_transient.f0 < short_transient.f0
    assert long.f0 < short.f0


def test_vo2_amplitude(runs):
    row, transient = runs(TAUS[0])
    assert row.amplitude == pytest.approx(transient.amplitude, rel=0.10, abs=0)


def test_negative_copy_moves_vo4(tmp_path):
    row, transient = simulate(tmp_path, values(TAUS[0], alpha2=-1.0))
    report("alpha2 -1", row, transient)
    predicted = row.phases[model.OUTPUTS.index("vo4")]
    simulated = transient.phases["vo4"]
    assert abs(apart(simulated, NOMINAL["vo4"])) > 30.0
    assert abs(apart(predicted, NOMINAL["vo4"])) > 30.0
    assert abs(apart(predicted, simulated)) <= 5.0


def test_parameters_read_back(tmp_path):
    # each column of equation (5) against the value the model was given
    given = values(0.5e-9, tau1=0.3e-9, c12=1e-15, rvx=5e6, c1p=0.2e-12, c2p=20e-15)
    netlist = tmp_path / "vdta_osc_model.spice"
    netlist.write_text(substituted(given))
    (row,) = predict.predict(netlist, predict.corner("tt"), [ITUNE], tmp_path / "predict", osdi=(model.OSDI,))
    read = row.model
    print(f"\nread back: tau1 {read.tau1 * 1e12:.1f} ps, tau2 {read.tau2 * 1e12:.1f} ps, c12 {read.c12 * 1e15:.3f} fF, "
          f"r_vx {read.r_vx / 1e6:.3f} MOhm, r1 {read.r1 / 1e3:.2f} kOhm, c1 {read.c1 * 1e12:.4f} pF, "
          f"c2 {read.c2 * 1e15:.2f} fF, gm1 {read.gm1 * 1e6:.4f} uS, gm2 {read.gm2 * 1e6:.2f} uS")

    load = predict.LOAD
    assert read.tau1 == pytest.approx(0.3e-9, rel=0.02, abs=0)
    assert read.tau2 == pytest.approx(0.5e-9, rel=0.02, abs=0)
    assert read.c12 == pytest.approx(1e-15, rel=0.05, abs=0)
    assert read.r_vx == pytest.approx(5e6, rel=0.02, abs=0)
    assert read.r1 == pytest.approx(file_value("r1"), rel=0.01, abs=0)
    assert read.c1 == pytest.approx(file_value("c1") + 0.2e-12 + load, rel=0.01, abs=0)
    assert read.c2 == pytest.approx(file_value("c2") + 20e-15 + load, rel=0.01, abs=0)
    assert read.gm1 == pytest.approx(given["gm1"], rel=0.01, abs=0)
    assert read.gm2 == pytest.approx(file_value("gm2_per_amp") * ITUNE, rel=0.01, abs=0)
    assert read.alpha1 == pytest.approx(1.0, rel=0.02, abs=0)
    assert read.beta1 == pytest.approx(1.0, rel=0.02, abs=0)
