"""The candidate's tune deck against the first cut's."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(name):
    """Deck lines without comments, blank lines, the title and the transient lines."""
    lines = (ROOT / "benches" / name).read_text().splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith("*") and not line.startswith("tran ")]


def stops(name):
    text = (ROOT / "benches" / name).read_text()
    return [float(value) * 1e-6 for value in re.findall(r"^tran \S+ (\S+)u uic$", text, flags=re.M)]


def test_decks_differ_only_in_their_windows():
    assert body("tune.sp") == body("tune_loop.sp")


def test_candidate_windows_exceed_the_first_cuts():
    first, candidate = stops("tune.sp"), stops("tune_loop.sp")
    assert len(first) == len(candidate) == 2
    # the candidate's loop settles up to 191 us after enable (doc/amplitude-loop.md, range over itune)
    assert min(candidate) >= 250e-6 > max(first)


def test_variant_selects_the_deck():
    config = tomllib.loads((ROOT / "signoff" / "vdta_osc.toml").read_text())
    (tune,) = [bench for bench in config["bench"] if bench["name"] == "tune"]
    for variant, deck in (("", "tune.sp"), ("_loop", "tune_loop.sp")):
        assert tune["deck"].replace("$variant", variant) == f"benches/{deck}"
        assert (ROOT / "design" / config["library"]["schematic"].replace("design/", "").replace(
            "{cell}", "vdta_osc").replace("$variant", variant)).exists()
