"""The first milestone: the hand analysis as code, its decision, and the fixed table.

* C's hand estimate against C's simulated schematic figures at typical (S21 and
  NF within 2 dB, S11 within 3 dB, power within 20 %); a hand model with its
  transconductances halved falls outside, so a factor of 2 is caught;
* the committed report (docs/hand_analysis.md) and sizing files
  (spec/sizing_a.toml, spec/sizing_b.toml) are what the code writes now;
* the spec's limits are the decision's, and the milestone's record holds them;
* the decision rules, each just inside and just past its edge, on made-up
  estimates (no simulator).
"""
from __future__ import annotations

import re
from dataclasses import replace

import pytest

from conftest import ROOT
from heron import equations, flow
from heron.blocks import lna_a, lna_b
from heron.equations import Estimate, HandDesign, HandFigures, circuit_c, estimate_c
from heron.gmid import load_tables
from heron.milestone import WAKEUP_HAND_FACTOR, c_sim_figures, decide, run
from heron.sizing import load_sizing
from heron.smallsignal import Vccs
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TABLES_FILE = ROOT / "build" / "gmid" / "tables.json"
FIGURES_C = ROOT / "build" / "c" / "figures.json"
TOL_DB = {"s21_db": 2.0, "nf_db": 2.0, "s11_db": 3.0}
TOL_POWER = 0.20


def _tables():
    if not TABLES_FILE.is_file():
        pytest.fail(f"{TABLES_FILE.relative_to(ROOT)} missing: run `make gmid` (make test does)")
    return load_tables(TABLES_FILE)


def _c_sim() -> dict:
    sim = c_sim_figures(FIGURES_C)
    if sim is None:
        pytest.fail(f"{FIGURES_C.relative_to(ROOT)} missing: run `make all` first")
    return sim


def _agree(hand: HandFigures, sim: dict) -> dict[str, bool]:
    out = {r: abs(hand.value(r) - sim[r]) <= t for r, t in TOL_DB.items()}
    out["pdc_mw"] = abs(hand.pdc_mw / sim["pdc_mw"] - 1) <= TOL_POWER
    return out


def test_c_hand_estimate_against_simulation(kit):
    tables, sim = _tables(), _c_sim()
    sizing = dict(flow.block("c").sizing.sizes)
    hand = [e for e in estimate_c(sizing, tables, SPEC) if e.corner == "tt"][0].figures
    ok = _agree(hand, sim)
    assert all(ok.values()), {r: (hand.value(r), sim[r]) for r in ok}
    # a hand model off by a factor of 2: both transconductances halved
    ckt, pdc, wake, _ = circuit_c(sizing, tables, SPEC.corner("tt"))
    half = replace(ckt, elements=tuple(replace(e, gm_s=e.gm_s / 2, gamma_gm_s=e.gamma_gm_s / 2)
                                       if isinstance(e, Vccs) else e for e in ckt.elements))
    bad = equations._figures(half, SPEC, pdc, wake)
    assert not all(_agree(bad, sim).values()), bad
    # and a power read twice
    assert not _agree(replace(hand, pdc_mw=2 * hand.pdc_mw), sim)["pdc_mw"]


@pytest.fixture(scope="module")
def hand_run():
    sizing = dict(flow.block("c").sizing.sizes)
    return run(SPEC, _tables(), sizing, _c_sim(), SPEC.milestone.date)


_NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _same_text(a: str, b: str, rel: float = 0.02, abs_: float = 0.06) -> list[str]:
    """Lines that differ beyond rounding: words must match, numbers agree within rel or abs_."""
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return [f"{len(la)} lines against {len(lb)}"]
    bad = []
    for x, y in zip(la, lb):
        if _NUM.sub("#", x) != _NUM.sub("#", y):
            bad.append(f"{x!r} != {y!r}")
            continue
        for p, q in zip(_NUM.findall(x), _NUM.findall(y)):
            fp, fq = float(p), float(q)
            if abs(fp - fq) > max(abs_, rel * max(abs(fp), abs(fq))):
                bad.append(f"{x!r} != {y!r}")
                break
    return bad


def test_committed_report_and_sizing_files_are_what_the_code_writes(kit, hand_run):
    diff = _same_text(hand_run.report, (ROOT / "docs" / "hand_analysis.md").read_text())
    assert not diff, "docs/hand_analysis.md is not what `python -m heron hand` writes (make milestone):\n" \
                     + "\n".join(diff[:10])
    for name, text in hand_run.sizing_files:
        diff = _same_text(text, (ROOT / "spec" / name).read_text())
        assert not diff, f"spec/{name} differs from the hand analysis's:\n" + "\n".join(diff[:10])


def test_spec_limits_are_the_decision(kit, hand_run):
    for d in hand_run.decisions:
        row = SPEC.row(d.row)
        assert row.limit == pytest.approx(d.limit_after), (d.row, row.limit, d.limit_after)
        assert (d.verdict == "confirmed") == (row.limit == row.brief), d.row
        assert (row.revision_reason.strip() != "") == (d.verdict != "confirmed"), d.row
    # the record in the spec names the report and holds the limits in force
    ms = dict(SPEC.milestone.limits)
    assert SPEC.milestone.report == "docs/hand_analysis.md"
    assert f"fixed on {SPEC.milestone.date}" in hand_run.report
    for r in SPEC.rows:
        assert ms[r.name].split()[0] == f"{r.limit:g}", r.name


def test_sizing_files_load_as_blocks_a_and_b():
    a = load_sizing(ROOT / "spec" / "sizing_a.toml", block=lna_a.NAME, devices=lna_a.DEVICE_KINDS)
    b = load_sizing(ROOT / "spec" / "sizing_b.toml", block=lna_b.NAME, devices=lna_b.DEVICE_KINDS)
    assert {n for n, _ in a.sizes} == set(lna_a.DEVICE_KINDS)
    assert {n for n, _ in b.sizes} == set(lna_b.DEVICE_KINDS)
    assert {type(a[n]).__name__ for n in ("l1", "l2", "l3")} == {"SpiralSize"}


# ---- decision rules on made-up estimates -----------------------------------------------

def _design(block: str, **worst) -> HandDesign:
    """A design whose every corner reads the same figures (typical = worst)."""
    base = dict(s21_db=16.0, nf_db=3.0, s11_db=-12.0, pdc_mw=5.0, wakeup_ns=20.0, k_min=2.0,
                delta_max=0.5, s22_db=-10.0, s12_db=-30.0)
    base.update(worst)
    f = HandFigures(**base)
    return HandDesign(block, block, (), tuple(Estimate(c.name, f, ()) for c in SPEC.corners), ())


def _decide(**worst_a) -> dict:
    bad = dict(s21_db=0.0, nf_db=9.0, s11_db=-5.0, k_min=0.5)     # B and C hold none of these
    ds = (_design("lna_a", **worst_a), _design("lna_b", **bad), _design("lna_c", **bad))
    return {d.row: d for d in decide(SPEC, ds)}


@pytest.mark.parametrize("row,inside,past,new_past", [
    ("s21_db", 15.0, 14.99, 14.5),      # a minimum: held at 15, loosened to the next 0.5 dB below
    ("nf_db", 4.0, 4.01, 4.5),          # a maximum: held at 4, loosened to the next 0.5 dB above
    ("s11_db", -10.0, -9.99, -9.5),
    ("k_min", 1.0001, 1.0, 0.9),        # strict: K = 1 is not K > 1
])
def test_a_row_held_is_confirmed_and_one_just_missed_is_loosened(row, inside, past, new_past):
    d = _decide(**{row: inside})[row]
    assert (d.verdict, d.limit_after) == ("confirmed", SPEC.row(row).brief)
    d = _decide(**{row: past})[row]
    assert d.verdict == "loosened" and d.limit_after == pytest.approx(new_past)


def test_a_loosening_stops_at_a_factor_of_2():
    d = _decide(s21_db=8.0)["s21_db"]
    assert d.limit_after == 9.0 and "the most a revision may" in d.reason
    d = _decide(s21_db=9.0)["s21_db"]
    assert d.limit_after == 9.0 and "rounded" in d.reason
    ds = tuple(_design(b, pdc_mw=20.0) for b in ("lna_a", "lna_b", "lna_c"))
    assert {x.row: x for x in decide(SPEC, ds)}["pdc_mw"].limit_after == 12.0   # 2x, not 20 mW


def test_a_design_over_the_power_row_holds_nothing():
    d = _decide(pdc_mw=6.01)
    assert d["s21_db"].verdict == "loosened"          # A's 16 dB does not count: it spends 6.01 mW
    assert _decide(pdc_mw=6.0)["s21_db"].verdict == "confirmed"


def test_wakeup_tightens_by_the_hand_factor_and_at_most_2x():
    lim = SPEC.row("wakeup_ns").brief
    # worst estimate 27 ns in every topology: 2 x 27 = 54 -> 60 ns
    ds = tuple(_design(b, wakeup_ns=27.0) for b in ("lna_a", "lna_b", "lna_c"))
    d = {x.row: x for x in decide(SPEC, ds)}["wakeup_ns"]
    assert (d.verdict, d.limit_after) == ("tightened", 60.0)
    # 10 ns: twice is 20, but a revision stops at half the brief's figure
    ds = tuple(_design(b, wakeup_ns=10.0) for b in ("lna_a", "lna_b", "lna_c"))
    assert {x.row: x for x in decide(SPEC, ds)}["wakeup_ns"].limit_after == lim / 2
    # an estimate whose double reaches the limit leaves it where it is
    ds = tuple(_design(b, wakeup_ns=lim / WAKEUP_HAND_FACTOR - 0.5) for b in ("lna_a", "lna_b", "lna_c"))
    assert {x.row: x for x in decide(SPEC, ds)}["wakeup_ns"].verdict == "confirmed"
    # one slow topology holds the others back
    ds = (_design("lna_a", wakeup_ns=48.0),) + tuple(_design(b, wakeup_ns=10.0) for b in ("lna_b", "lna_c"))
    assert {x.row: x for x in decide(SPEC, ds)}["wakeup_ns"].verdict == "confirmed"
