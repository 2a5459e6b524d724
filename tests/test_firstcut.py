import math

import pytest

from sizing import firstcut as fc


def test_k_follows_r1_c1_spread():
    k = {name: fc.k_ratio(corner) for name, corner in fc.CORNERS.items()}
    assert k["fast"] < k["tt"] < k["slow"]
    assert k["fast"] / k["tt"] == pytest.approx(0.81, abs=0.005)
    assert k["slow"] / k["tt"] == pytest.approx(1.21, abs=0.005)


def test_k_meets_phase_floor_at_fast_corner():
    assert fc.k_ratio(fc.CORNERS["fast"]) >= 19.1


def test_k_phase_term_just_past_three_degrees():
    assert fc.k_phase_error_deg(19.1) < 3.0
    assert fc.k_phase_error_deg(19.0) > 3.0


def test_k_phase_term_rejects_garbage():
    with pytest.raises(ValueError):
        fc.k_phase_error_deg(0)
    with pytest.raises(ValueError):
        fc.loss_phase_deg(4e6, 0.2e-12, 0)


def test_oscillation_condition_edge():
    assert fc.oscillates(1.0001 / 550e3, 550e3)
    assert not fc.oscillates(0.9999 / 550e3, 550e3)


def test_delay_limited_f0_matches_design_review():
    # ideal runs of the design review: C1 2 pF, R1 600 kOhm, C2 0.25 pF, gm2 for 4 MHz
    gm2 = fc.gm2_for(4e6, 600e3, 2e-12, 0.25e-12)
    expected = {0: 4.00, 0.2e-9: 3.73, 0.5e-9: 3.41, 1e-9: 3.02}
    for tau, f_mhz in expected.items():
        assert fc.f0_delayed(gm2, 600e3, 2e-12, 0.25e-12, tau) / 1e6 == pytest.approx(f_mhz, abs=0.01)


def test_delay_ceiling_never_exceeded():
    cap = fc.f0_delay_cap(600e3, 2e-12, 0.2e-9)
    for gm2 in (1e-4, 1e-3, 1e-2, 1.0):
        assert fc.f0_delayed(gm2, 600e3, 2e-12, 0.25e-12, 0.2e-9) < cap
    with pytest.raises(ValueError):
        fc.gm2_for(1.01 * cap, 600e3, 2e-12, 0.25e-12, 0.2e-9)


def test_c12_ceiling_matches_second_review():
    # 517 kOhm and 2.2 pF at the slow corner with 1 fF give 3.3 MHz
    assert fc.f0_c12_cap(517e3, 2.2e-12, 1e-15) / 1e6 == pytest.approx(3.3, abs=0.05)


def test_pole_and_loss_terms_have_opposite_trends():
    assert fc.pole_phase_deg(4e6, 4e3, 70e-15) < fc.pole_phase_deg(4e6, 8e3, 70e-15)
    assert fc.loss_phase_deg(4e6, 0.2e-12, 20e6) < fc.loss_phase_deg(4e6, 0.2e-12, 5e6)


def test_vo2_limit_is_fundamental_of_square_current():
    assert fc.vo2_limit(0.5e-6, 550e3) == pytest.approx(4 / math.pi * 0.275)


def ideal_figures():
    return {"r_vx": 1e30, "c2_total": 0.2e-12, "tau1": 0.0, "tau2": 0.0, "z_f2": 0.0, "z_f3": 0.0, "c3": 0.0, "c4": 0.0}


def test_phase_steps_close_the_circle():
    steps = fc.phase_steps()
    assert sum(steps) == pytest.approx(360.0)
    assert all(80 < step < 100 for step in steps)


def test_phase_steps_ideal_only_k_remains():
    corner = fc.CORNERS["tt"]
    steps = fc.phase_steps(ideal_figures(), corner)
    error = fc.k_phase_error_deg(fc.k_ratio(corner))
    assert steps[0] == pytest.approx(90.0)
    assert steps[1] == pytest.approx(90.0)
    assert steps[2] == pytest.approx(90.0 + error)
    assert steps[3] == pytest.approx(90.0 - error)


def test_phase_steps_delay_sense():
    figures = ideal_figures()
    figures["tau2"] = 1e-9
    steps = fc.phase_steps(figures, fc.CORNERS["tt"])
    assert steps[0] == pytest.approx(90.0 + 1.44, abs=0.01)  # w tau at 4 MHz is 1.44 degrees
    figures["tau2"], figures["r_vx"] = 0.0, 5e6
    lead = fc.loss_phase_deg(4e6, 0.2e-12, 5e6)
    assert fc.phase_steps(figures, fc.CORNERS["tt"])[0] == pytest.approx(90.0 - lead)


def test_supply_hand_sum():
    assert fc.supply_current(0) == pytest.approx(75.6e-6)
    assert fc.supply_current(12e-6) == pytest.approx(339.6e-6)
    with pytest.raises(ValueError):
        fc.supply_current(-1e-6)
