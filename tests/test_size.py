import json
import math
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from sizing import predict, size

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CANDIDATE = CASES / "size_candidate.spice"
TOP = 8e6


def model(tau1=0.05e-9, tau2=0.02e-9, c12=0.1e-15):
    r1, c1, c2 = 200e3, 6.6e-12, 170e-15
    gm2 = (2 * math.pi * TOP) ** 2 * r1 * c1 * c2
    return predict.Model(gm1=1 / r1, alpha1=1.0, tau1=tau1, gm2=gm2, beta1=1.0, tau2=tau2, r1=r1, c1=c1, c2=c2,
                         r_vx=math.inf, c12=c12, frequency=TOP)


def end(residual=0.03e-9, c12=0.2e-15, r1=202e3, c1=6.6e-12, c2=170e-15, boost=1.5, **changes):
    """Figures of one itune end, with gm2 at boost times its ideal value at the top of the range."""
    gm2 = boost * (2 * math.pi * TOP) ** 2 * r1 * c1 * c2
    figures = dict(itune=12e-6, f0=8.1e6, gm1_r1=0.8, tau1=residual - 0.5e-9, tau2=0.5e-9, tau_z=0.6e-9, c12=c12,
                   r1=r1, c1=c1, c2=c2, gm2=gm2, floor=0.2, ceiling=2.0, fault=4.5, reach=2.4)
    figures.update(changes)
    return size.End(**figures)


# first-order forms against predict's roots

def test_first_order_holds_to_the_roots():
    loop = model()
    scale = predict.settled_scale(loop)
    settled = scale * loop.gm1 * loop.r1
    f0 = predict.growth(loop, scale).imag / (2 * math.pi)
    gm1_r1, frequency = size.first_order(loop.tau1 + loop.tau2, loop.c12, loop.r1, loop.c1, loop.c2, loop.gm2)
    assert gm1_r1 == pytest.approx(settled, rel=0.03)
    assert frequency == pytest.approx(f0, rel=0.03)

    # the tolerance tells a doubled residual and a coupling of the wrong sign apart
    doubled = size.first_order(2 * (loop.tau1 + loop.tau2), loop.c12, loop.r1, loop.c1, loop.c2, loop.gm2)
    turned = size.first_order(loop.tau1 + loop.tau2, -loop.c12, loop.r1, loop.c1, loop.c2, loop.gm2)
    for wrong in (doubled, turned):
        assert wrong[0] != pytest.approx(settled, rel=0.03)
        assert wrong[1] != pytest.approx(f0, rel=0.03)


# joint budget of residual and C12

def budget(top):
    return size.budget_line(TOP, top.r1, top.c1, top.c2, top.gm2)


@pytest.mark.parametrize("share", [0.5, 1.0, 0.0])
def test_balance_refuses_just_outside(share):
    rho, residual_max, c12_max = budget(end())
    assert rho == pytest.approx(1.5)
    for factor, failures in ((0.99, 0), (1.01, 1)):
        top = end(residual=share * factor * residual_max, c12=(1 - share) * factor * c12_max)
        found = size.balance_failures({"slow at 85 C": top}, TOP)
        assert len(found) == failures
    assert "slow at 85 C" in found[0].text


def test_node2_loss_counts_as_lead():
    # a residual just outside the budget comes back inside with a node 2 loss worth a little more lead
    rho, residual_max, _ = budget(end())
    outside = end(residual=1.01 * residual_max, c12=0.0)
    assert size.balance_failures({"slow at 85 C": outside}, TOP)
    lead = 0.02 * residual_max
    r_vx = 1 / ((2 * math.pi * TOP) ** 2 * outside.c2 * lead)
    assert size.node2_lead(TOP, outside.c2, r_vx) == pytest.approx(lead)
    assert not size.balance_failures({"slow at 85 C": replace(outside, r_vx=r_vx)}, TOP)
    assert size.node2_lead(TOP, outside.c2, math.inf) == 0.0


def test_balance_matches_the_architecture_example():
    # 0.03 ns with 0.2 fF reaches 8.1 MHz at the slow corner, 0.1 ns with 0.3 fF does not reach 8 MHz
    assert size.margin(TOP, 0.03e-9, 0.2e-15, 202e3, 6.6e-12, 170e-15, end().gm2) > 0
    assert size.margin(TOP, 0.1e-9, 0.3e-15, 202e3, 6.6e-12, 170e-15, end().gm2) < 0


# k window

def fast_window():
    top = end(residual=0.02e-9, c12=0.1e-15, r1=162e3, c1=5.9e-12, c2=153e-15)
    return top, size.k_window(3.0, 0.05, 0.02, top, TOP)


def test_k_window_at_the_fast_corner():
    top, (k_min, k_max) = fast_window()
    assert k_min == pytest.approx(1 / math.tan(math.radians(3.0 - 0.07 - size.MISMATCH_RESERVE_DEG)))
    assert k_min < k_max
    r1 = k_max / (2 * math.pi * size.TONE * top.c1)
    assert size.margin(TOP, top.residual, top.c12, r1, top.c1, top.c2, top.gm2) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("edge, factor, failures", [
    (0, 1.001, 0), (0, 0.999, 1), (1, 0.999, 0), (1, 1.001, 1),
])
def test_k_refused_just_outside(edge, factor, failures):
    _, window = fast_window()
    tone = size.Tone(itune=1.6e-6, f0=4e6, k=factor * window[edge], r1=160e3, amplitude=0.27, peaks=(0.01,) * 4,
                     k_term=2.0, node2=0.0, node3=0.05, node4=0.1, copy_delay=0.02, x_delay=0.1, worst_step=2.4,
                     k_min=window[0], k_max=window[1])
    assert len(size.k_failures({"fast": tone})) == failures


# loop range and the R1 fault

@pytest.mark.parametrize("factor, failures", [(0.999, 0), (1.001, 1)])
def test_settled_gain_against_the_ceiling(factor, failures):
    assert len(size.range_failures({"tt at 0 C": end(gm1_r1=factor * 2.0, ceiling=2.0)})) == failures


@pytest.mark.parametrize("factor, failures", [(1.001, 0), (0.999, 1)])
def test_settled_gain_against_the_floor(factor, failures):
    assert len(size.range_failures({"tt at 0 C": end(gm1_r1=factor * 0.2, floor=0.2)})) == failures


@pytest.mark.parametrize("factor, failures", [(0.999, 0), (1.0, 1), (1.001, 1)])
def test_reach_against_the_fault_limit(factor, failures):
    assert len(size.fault_failures({"slow at 85 C": end(reach=factor * 4.5, fault=4.5)})) == failures


def test_a_figure_that_is_not_a_number_is_refused():
    assert size.range_failures({"tt at 0 C": end(gm1_r1=math.nan)})
    assert size.fault_failures({"tt at 0 C": end(fault=math.nan)})
    assert size.balance_failures({"tt at 0 C": end(residual=math.nan)}, TOP)


def test_fault_limit_is_near_ten_times_the_settled_gain():
    loop = model(tau1=0.0, tau2=0.0, c12=0.0)
    assert size.fault_limit(loop) == pytest.approx(10.0, rel=1e-3)


# worst of several

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin(order):
    failures = [size.Failure(-0.05, "small"), size.Failure(-0.2, "large")][::order]
    assert size.worst(failures).text == "large"

    tops = {"tt at 0 C": end(residual=0.15e-9), "fast at 85 C": end(residual=0.3e-9)}
    tops = dict(list(tops.items())[::order])
    with pytest.raises(size.SizeError, match=r"fast at 85 C.*\(1 more failures\)"):
        size.refuse([size.balance_failures(tops, TOP), []])


# netlist

def test_drawn_passives():
    passives = size.drawn(CANDIDATE, size.elements(CANDIDATE))
    assert (passives.r1.w, passives.r1.l, passives.segments) == (0.5, 36.0, 10)
    assert (passives.c1.w, passives.c2.l, passives.r3.l) == (63.2, 7.0, 7.5)
    assert (passives.lead.w, passives.lead.l) == (5.2, 5.2)


def test_copy_without_the_lead(tmp_path):
    copy = size.without_lead(CANDIDATE, tmp_path)
    found = size.elements(copy)
    assert not set(size.LEAD) & set(found)
    assert "XRPT" in found and "XC1" in found
    assert "w=5.2u" not in copy.read_text()
    # XCMT carries a continuation line in the case, which goes with it
    assert len(copy.read_text().splitlines()) == len(CANDIDATE.read_text().splitlines()) - len(size.LEAD) - 1


@pytest.mark.parametrize("change", ["drop", "twice"])
def test_copy_without_the_lead_needs_each_once(tmp_path, change):
    lines = CANDIDATE.read_text().splitlines()
    lead = [line for line in lines if line.startswith("XCMT")]
    if change == "drop":
        lines = [line for line in lines if not line.startswith("XCMT")]
    else:
        lines = lines[:-1] + lead + lines[-1:]
    netlist = tmp_path / "cell.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(size.SizeError, match="exactly one line"):
        size.without_lead(netlist, tmp_path / "copy")


def test_snapshot_keeps_includes_reachable(tmp_path):
    source = tmp_path / "cell"
    source.mkdir()
    (source / "cell.spice").write_text('* a cell\n.include "parts.spice"\n.lib /abs/models.lib tt\n')
    copy = size.snapshot(source / "cell.spice", tmp_path / "work")
    lines = copy.read_text().splitlines()
    assert lines[1] == f'.include "{source / "parts.spice"}"'
    assert lines[2] == ".lib /abs/models.lib tt"


# 4 MHz search

def levelling(itune):
    """f0 of the loop candidate at the fast corner, which levels off towards the top of the range."""
    return 5.006e6 * (itune / (itune + 0.819e-6)) ** 0.589


def rows_of(frequency, visited=None):
    def evaluate(itune):
        if visited is not None:
            visited.append(itune)
        return predict.Row(itune, None, None, 0j, 1.0, frequency(itune), 0.3)
    return evaluate


def test_power_law_lands_first():
    visited = []
    evaluate = rows_of(lambda itune: 4e6 * (itune / 3e-6) ** 0.4, visited)
    row = size.search(evaluate, [evaluate(itune) for itune in (0.2e-6, 12e-6)])
    assert row.itune == pytest.approx(3e-6) and visited[2:] == [row.itune]


def test_search_where_f0_levels_off():
    evaluate = rows_of(levelling)
    row = size.search(evaluate, [evaluate(itune) for itune in (0.2e-6, 12e-6)])
    assert row.f0 == pytest.approx(4e6, rel=size.TONE_TOLERANCE)


def test_search_refuses_outside_the_range_or_when_short_of_rows():
    evaluate = rows_of(levelling)
    with pytest.raises(size.SizeError, match="does not hold 4 MHz"):
        size.search(evaluate, [evaluate(itune) for itune in (0.2e-6, 0.5e-6)])
    with pytest.raises(size.SizeError, match="after 1 rows"):
        size.search(evaluate, [evaluate(itune) for itune in (0.2e-6, 12e-6)], limit=1)


# command line

def sizing(*argv):
    return subprocess.run([sys.executable, "-m", "sizing", "size", *argv], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("netlist, limits, words", [
    ("no_such.spice", None, "no such netlist"),
    ("size_without_c1.spice", None, "no XC1"),
    ("size_without_lead.spice", None, "no XCPT"),
    ("size_garbled_value.spice", None, "do not parse"),
    ("size_uneven_r1.spice", None, "not all drawn alike"),
    ("size_without_loop.spice", None, "no amplitude loop"),
    ("size_candidate.spice", "no_such.limits.toml", "no_such.limits.toml"),
    ("size_candidate.spice", "size_garbled.limits.toml", "size_garbled.limits.toml"),
    ("size_candidate.spice", "size_no_slow.limits.toml", "corner 'slow'"),
])
@pytest.mark.parametrize("existing", [None, "kept\n"])
def test_bad_input_fails_in_one_line(tmp_path, netlist, limits, words, existing):
    out = tmp_path / "sizes.toml"
    if existing is not None:
        out.write_text(existing)
    extra = ["--limits", str(CASES / limits)] if limits else []
    done = sizing(str(CASES / netlist), *extra, "--out", str(out), "--folder", str(tmp_path / "work"))
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert words in done.stderr
    if existing is None:
        assert not out.exists()
    else:
        assert out.read_text() == existing
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".")] == []


# sizing file

def tone(k):
    return size.Tone(itune=3e-6, f0=4.02e6, k=k, r1=200e3, amplitude=0.27, peaks=(0.0095, 0.27, 0.26, 0.011),
                     k_term=math.degrees(math.atan(1 / k)), node2=0.1, node3=0.2, node4=0.3, copy_delay=0.05,
                     x_delay=0.15, worst_step=2.2)


def measured():
    points = {}
    for name in size.CORNERS:
        for temp in (0.0, 85.0):
            low = end(itune=0.2e-6, f0=1.4e6, gm1_r1=0.9)
            points[(name, temp)] = {"low": low, "high": end(residual=0.01e-9 * (1 + temp / 85))}
    return points, {"tt": tone(28.2), "slow": tone(30.0), "fast": tone(26.0)}


def synthetic(path="design/vdta_osc_loop.spice"):
    points, tones = measured()
    return size.Sizing(
        netlist=path, itune_low=0.2e-6, itune_high=12e-6, frequency=TOP, phase_limit=3.0,
        passives=size.drawn(CANDIDATE, size.elements(CANDIDATE)), r1_length=35.8, r1=199e3, lead_side=(6.1, 6.1),
        lead_tau=0.6e-9, lead_target=0.83e-9, budget_point=("slow", 85.0), agc_target=0.27, tones=tones, points=points)


SPECIFICATION = size.Specification(corners={}, temps=(0.0, 85.0), frequency=TOP, phase_limit=3.0)


def test_derived_sizes():
    points, tones = measured()
    passives = size.drawn(CANDIDATE, size.elements(CANDIDATE))
    failures, sizing = size.derive("x.spice", SPECIFICATION, passives, (0.2e-6, 12e-6), points, tones)
    assert not any(failures)
    assert sizing.r1_length == pytest.approx(round(36 * 28 / 28.2 / size.GRID) * size.GRID)
    lead = points[("slow", 85.0)]["high"]
    stretch = math.sqrt((lead.effective(TOP) + lead.tau_z) / lead.tau_z)
    assert sizing.lead_side[0] == pytest.approx(round(5.2 * stretch / size.GRID) * size.GRID)
    assert sizing.tones["fast"].k_min == pytest.approx(1 / math.tan(math.radians(3.0 - 0.25 - size.MISMATCH_RESERVE_DEG)))
    assert sizing.agc_target == 0.27


def test_derive_refuses_a_k_outside_its_window():
    points, tones = measured()
    tones["fast"] = tone(23.9)
    passives = size.drawn(CANDIDATE, size.elements(CANDIDATE))
    failures, _ = size.derive("x.spice", SPECIFICATION, passives, (0.2e-6, 12e-6), points, tones)
    with pytest.raises(size.SizeError, match="k at 4 MHz at fast is 23.9"):
        size.refuse(failures)


def test_sizing_file_reads_back():
    sizing = synthetic()
    content = size.text(sizing)
    first = content.splitlines()[0]
    assert first.startswith("# generated by python -m sizing size design/vdta_osc_loop.spice;")
    table = tomllib.loads(content)

    assert table["k_target"] == size.K_TARGET
    assert table["loop_ceiling_gm1_r1"] == pytest.approx(2.0)
    assert table["passives"]["r1_segments"] == 10
    assert table["passives"]["r1_l_um"] == pytest.approx(35.8)
    assert table["lead"]["elements"] == list(size.LEAD)
    assert table["budget"]["gm2_ratio"] == pytest.approx(1.5, rel=1e-5)
    # the hottest point carries the largest residual here
    assert table["budget"]["worst_point"] in ("tt at 85 C", "slow at 85 C", "fast at 85 C")
    assert set(table["corner"]) == set(size.CORNERS)
    point = table["corner"]["slow"]["t85"]
    assert point["high_margin"] == pytest.approx(sizing.margins()[("slow", 85.0)], rel=1e-5)
    assert point["low_f0_mhz"] == pytest.approx(1.4)
    assert "low_margin" not in point
    assert table["corner"]["fast"]["mismatch_left_deg"] == pytest.approx(0.8)
    assert all(isinstance(value, float) for value in table["corner"]["tt"].values() if not isinstance(value, dict))


def test_sizing_file_writes_infinite_figures():
    sizing = synthetic()
    sizing.tones["fast"] = replace(sizing.tones["fast"], k_max=math.inf)
    assert tomllib.loads(size.text(sizing))["corner"]["fast"]["k_max"] == math.inf


def test_first_order_at_a_point_of_the_candidate():
    # predict's settled model of the candidate at fast, 85 C and 12 uA (tests/cases/make_candidate_point.py)
    found = json.loads((CASES / "candidate_point.json").read_text())
    loop = predict.Model(**found["model"])
    scale = predict.settled_scale(loop)
    f0 = predict.growth(loop, scale).imag / (2 * math.pi)
    assert f0 == pytest.approx(found["f0"], rel=1e-6)
    settled = scale * loop.alpha1 * loop.gm1 * loop.r1

    res = loop.tau1 + loop.tau2 - size.node2_lead(f0, loop.c2, loop.r_vx)
    gm1_r1, frequency = size.first_order(res, loop.c12, loop.r1, loop.c1, loop.c2, loop.beta1 * loop.gm2)
    assert gm1_r1 == pytest.approx(settled, rel=0.03)
    assert frequency == pytest.approx(f0, rel=0.03)

    # without node 2's lead the forms miss by far more than the tolerance
    plain = size.first_order(loop.tau1 + loop.tau2, loop.c12, loop.r1, loop.c1, loop.c2, loop.beta1 * loop.gm2)
    assert plain[0] != pytest.approx(settled, rel=0.03)
    assert plain[1] != pytest.approx(f0, rel=0.03)


def test_itune_for_4mhz_from_the_sizing_file(tmp_path):
    found = size.itune_for_4mhz()
    table = tomllib.loads(size.SIZES.read_text())
    assert found == {name: pytest.approx(1e-6 * table["corner"][name]["itune_4mhz_ua"]) for name in size.CORNERS}

    for name, text in (("missing", None), ("garbled", "[corner.tt]\nitune_4mhz_ua = \n"),
                       ("short", "[corner.tt]\nitune_4mhz_ua = 0.9\n[corner.slow]\nitune_4mhz_ua = 1.3\n")):
        path = tmp_path / f"{name}.toml"
        if text is not None:
            path.write_text(text)
        with pytest.raises(size.SizeError, match="itune_4mhz_ua"):
            size.itune_for_4mhz(path)
