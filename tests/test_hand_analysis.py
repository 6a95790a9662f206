"""The first milestone's report: the hand analysis as code against the specification's table.

* C's hand estimate against C's schematic simulated here at each named corner (tt, ss_hot,
  ff_cold; S21, NF and S11 within 0.5 dB, power within 7 %, the README's words); a hand
  model with its transconductances halved falls outside, so a factor of 2 is caught;
* the committed report (docs/hand_analysis.md) and sizing files
  (spec/sizing_a.toml, spec/sizing_b.toml) are what the code writes now;
* the report states every binding row at the specification's figure and each
  topology's distance to it, with the right sign on each side of the figure, on
  made-up estimates (no simulator); the wake-up design target is a target, never
  a limit.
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
from heron.milestone import WAKEUP_HAND_FACTOR, c_sim_figures, distances, run, wakeup_target_ns
from heron.sizing import load_sizing
from heron.smallsignal import Vccs
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TABLES_FILE = ROOT / "build" / "gmid" / "tables.json"
FIGURES_C = ROOT / "build" / "c" / "figures.json"
# the README: "within 0.5 dB (S21, NF, S11) and 7 % (power) at each of tt, ss_hot and ff_cold"
TOL_DB = {"s21_db": 0.5, "nf_db": 0.5, "s11_db": 0.5}
TOL_POWER = 0.07


def _tables():
    if not TABLES_FILE.is_file():
        pytest.fail(f"{TABLES_FILE.relative_to(ROOT)} missing: run `make gmid` (make test does)")
    return load_tables(TABLES_FILE)


def _c_sim() -> dict:
    sim = c_sim_figures(FIGURES_C, SPEC)
    if sim is None:
        pytest.fail(f"{FIGURES_C.relative_to(ROOT)} missing: run `make all` first")
    return sim


def _agree(hand: HandFigures, sim: dict) -> dict[str, bool]:
    out = {r: abs(hand.value(r) - sim[r]) <= t for r, t in TOL_DB.items()}
    out["pdc_mw"] = abs(hand.pdc_mw / sim["pdc_mw"] - 1) <= TOL_POWER
    return out


@pytest.fixture(scope="module")
def c_sim_corners(kit, tmp_path_factory) -> dict[str, dict]:
    """C's schematic simulated (sp, noise, op) at every named corner of the spec file."""
    from heron.simulate import simulate_view
    # the README names these three: a corner added or renamed wants its sentence read again
    assert [c.name for c in SPEC.corners] == ["tt", "ss_hot", "ff_cold"]
    b = flow.block("c")
    got = simulate_view(b.name, "schematic", b.spice(), SPEC, tmp_path_factory.mktemp("hand_vs_sim"),
                        tuple(SPEC.corners), which=("sp", "noise", "op"))
    return {c: {r: m.figures.value(r) for r in (*TOL_DB, "pdc_mw")} for c, m in got.items()}


@pytest.mark.parametrize("corner", [c.name for c in SPEC.corners])
def test_c_hand_estimate_against_simulation(c_sim_corners, corner):
    tables, sim = _tables(), c_sim_corners[corner]
    if corner == "tt":      # the flow's own typical run reads what this one does
        assert all(abs(sim[r] - _c_sim()[r]) < 1e-3 for r in sim), (sim, _c_sim())
    sizing = dict(flow.block("c").sizing.sizes)
    hand = [e for e in estimate_c(sizing, tables, SPEC) if e.corner == corner][0].figures
    ok = _agree(hand, sim)
    assert all(ok.values()), {r: (hand.value(r), sim[r]) for r in ok}
    # a hand model off by a factor of 2: both transconductances halved
    ckt, pdc, wake, _ = circuit_c(sizing, tables, SPEC.corner(corner))
    half = replace(ckt, elements=tuple(replace(e, gm_s=e.gm_s / 2, gamma_gm_s=e.gamma_gm_s / 2)
                                       if isinstance(e, Vccs) else e for e in ckt.elements))
    bad = equations._figures(half, SPEC, pdc, wake)
    assert not all(_agree(bad, sim).values()), bad
    # and a power read twice, or half
    for k in (2, 0.5):
        assert not _agree(replace(hand, pdc_mw=k * hand.pdc_mw), sim)["pdc_mw"]
    print(f"{corner}: " + ", ".join(f"{r} hand {hand.value(r):.3f} sim {sim[r]:.3f}" for r in sim))


@pytest.fixture(scope="module")
def hand_run():
    sizing = dict(flow.block("c").sizing.sizes)
    return run(SPEC, _tables(), sizing, _c_sim())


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


def test_report_states_the_specifications_table(kit, hand_run):
    figures = {"s21_db": ">= 15 dB", "nf_db": "<= 4 dB", "s11_db": "<= -10 dB", "pdc_mw": "<= 6 mW",
               "wakeup_ns": "<= 100 ns", "k_min": "> 1", "delta_max": "< 1"}
    for row, gate in figures.items():
        assert f"| {row} | {gate} |" in hand_run.report, row
    assert [d.row for d in hand_run.distances] == list(figures)
    for d in hand_run.distances:
        assert d.figure == SPEC.row(d.row).limit
    assert "Wake-up design target (not a limit)" in hand_run.report
    assert "loosen" not in hand_run.report and "revis" not in hand_run.report


def test_sizing_files_load_as_blocks_a_and_b():
    a = load_sizing(ROOT / "spec" / "sizing_a.toml", block=lna_a.NAME, devices=lna_a.DEVICE_KINDS)
    b = load_sizing(ROOT / "spec" / "sizing_b.toml", block=lna_b.NAME, devices=lna_b.DEVICE_KINDS)
    assert {n for n, _ in a.sizes} == set(lna_a.DEVICE_KINDS)
    assert {n for n, _ in b.sizes} == set(lna_b.DEVICE_KINDS)
    assert {type(a[n]).__name__ for n in ("l1", "l2", "l3")} == {"SpiralSize"}


# ---- distances on made-up estimates ---------------------------------------------------

def _design(block: str, **worst) -> HandDesign:
    """A design whose every corner reads the same figures (typical = worst)."""
    base = dict(s21_db=16.0, nf_db=3.0, s11_db=-12.0, pdc_mw=5.0, wakeup_ns=20.0, k_min=2.0,
                delta_max=0.5, s22_db=-10.0, s12_db=-30.0)
    base.update(worst)
    f = HandFigures(**base)
    return HandDesign(block, block, (), tuple(Estimate(c.name, f, ()) for c in SPEC.corners), ())


def _dist(**worst_a) -> dict:
    ds = (_design("lna_a", **worst_a), _design("lna_b"), _design("lna_c"))
    return {d.row: {p.block: p for p in d.per_block} for d in distances(SPEC, ds)}


@pytest.mark.parametrize("row,inside,past", [
    ("s21_db", 15.0, 14.99),       # a minimum: held at 15, short just below
    ("nf_db", 4.0, 4.01),          # a maximum: held at 4, short just above
    ("s11_db", -10.0, -9.99),
    ("pdc_mw", 6.0, 6.01),
    ("wakeup_ns", 100.0, 100.1),
    ("k_min", 1.0001, 1.0),        # strict: K = 1 is not K > 1
    ("delta_max", 0.9999, 1.0),
])
def test_distance_has_the_sign_of_the_gate(row, inside, past):
    p = _dist(**{row: inside})[row]["lna_a"]
    assert p.holds and p.margin_worst >= 0
    p = _dist(**{row: past})[row]["lna_a"]
    assert not p.holds and p.margin_worst <= 0
    assert p.margin_worst == pytest.approx(-abs(past - SPEC.row(row).limit))


def test_a_design_over_the_power_row_holds_nothing():
    assert not _dist(pdc_mw=6.01)["s21_db"]["lna_a"].holds      # 16 dB does not count at 6.01 mW
    assert _dist(pdc_mw=6.0)["s21_db"]["lna_a"].holds


def test_wakeup_target_is_the_hand_factor_over_the_worst_estimate():
    ds = (_design("lna_a", wakeup_ns=27.0), _design("lna_b", wakeup_ns=10.0), _design("lna_c", wakeup_ns=12.0))
    w, target = wakeup_target_ns(distances(SPEC, ds))
    assert (w, target) == (27.0, 60.0) and WAKEUP_HAND_FACTOR == 2.0
    assert SPEC.row("wakeup_ns").limit == 100.0      # the target moves no limit
