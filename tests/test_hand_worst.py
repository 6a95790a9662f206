"""The hand analysis's worst, least and greatest values on unequal made-up inputs, in both orders.

The report (docs/hand_analysis.md) states its estimates as "band worst (S21 minimum, NF and S11
maximum), typical / worst corner (which)"; the stability window gives K its minimum and |Delta|
its maximum; the wake-up estimate runs the slowest bias time constant; the grid keeps, of the
choices that hold the rest, the one with the least worst receiver NF. Each place that reduces
values so is held here on inputs laid out one way and then the other, so that a minimum taken
for a maximum (or the other way round) fails a test whatever the committed report holds:

* the shared case c-hand-worst (band curves, a topology's corners, the wake-up's time
  constants, the design grid), through the functions the report is made with
  (heron.equations.estimate_figures, heron.milestone.worst_corner and distances,
  heron.equations.wakeup_s, grid_point and pick_grid);
* the hand model's own reduction (heron.equations._figures) on a made-up active two-port whose
  seven curves are unequal over their windows, against numpy's least or greatest of the same
  solved curves;
* every field of a grid point, and the reduction's refusals (no value, a value not finite, a
  sense that is neither "min" nor "max", a band curve that misses an edge of its window).
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, refuses_garbled_case
from heron import equations
from heron.check import WindowError, worst, worst_item
from heron.equations import (CURVE_ROWS, SETTLE_TAUS, ChoicesA, Estimate, GridPoint, HandDesign, HandFigures,
                             band_estimate, estimate_figures, grid_point, pick_grid, system_nf_db, wakeup_s)
from heron.milestone import distances, worst_corner
from heron.smallsignal import Cap, Circuit, Res, Vccs
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
CASE = ROOT.parent / "shared" / "cases" / "c-hand-worst"

# Figures that hold every row with room: the background of a made-up estimate.
BASE = dict(s21_db=16.0, nf_db=3.0, s11_db=-12.0, pdc_mw=5.0, wakeup_ns=20.0, k_min=2.0, delta_max=0.5,
            s22_db=-10.0, s12_db=-30.0)

# The keys each kind of entry of the case holds (a grid entry is one of two kinds).
_KEYS = {
    "band": [{"row", "f_ghz", "y", "expect"}],
    "corners": [{"row", "values", "expect_corner", "expect"}],
    "wakeup": [{"taus_ns", "expect_settling_ns_per_settle_tau"}],
    "grid": [{"worst_rx_nf_db", "holds_rest", "expect_index"}, {"s21_over_corners_db", "expect_worst_s21_db"}],
}


def _nums(x) -> bool:
    return isinstance(x, list) and bool(x) and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                  for v in x)


def _case(path: Path = CASE / "cases.toml") -> dict[str, list[dict]]:
    """The case's entries by kind, each checked for its keys and types (a garbled file fails)."""
    assert path.is_file(), f"{path} missing: the shared case lies beside the tree"
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise AssertionError(f"{path}: not TOML: {err}") from err
    assert set(data) == set(_KEYS), f"{path}: sections {sorted(data)}, want {sorted(_KEYS)}"
    for kind, entries in data.items():
        assert entries, f"{path}: no [[{kind}]] entry"
        for i, e in enumerate(entries):
            where = f"{path} [[{kind}]] {i + 1}"
            assert set(e) in _KEYS[kind], f"{where}: keys {sorted(e)}, want one of {[sorted(k) for k in _KEYS[kind]]}"
            for k in ("expect", "expect_settling_ns_per_settle_tau", "expect_worst_s21_db"):
                assert k not in e or _nums([e[k]]), f"{where}: {k} must be a number"
            if kind == "band":
                assert e["row"] in CURVE_ROWS, f"{where}: row {e['row']!r} is not a curve of the hand model"
                assert _nums(e["f_ghz"]) and _nums(e["y"]) and len(e["f_ghz"]) == len(e["y"]), \
                    f"{where}: f_ghz and y must be lists of numbers of one length"
            if kind == "corners":
                assert e["row"] in BASE, f"{where}: row {e['row']!r} is not a figure of the hand estimate"
                assert isinstance(e["values"], dict) and "tt" in e["values"] and _nums(list(e["values"].values())), \
                    f"{where}: values must map corners (tt among them) to numbers"
                assert e["expect_corner"] in e["values"], f"{where}: expect_corner is not one of its corners"
            if kind == "wakeup":
                assert _nums(e["taus_ns"]), f"{where}: taus_ns must be a list of numbers"
            if kind == "grid" and "holds_rest" in e:
                assert _nums(e["worst_rx_nf_db"]) and len(e["holds_rest"]) == len(e["worst_rx_nf_db"]) \
                    and all(isinstance(h, bool) for h in e["holds_rest"]), \
                    f"{where}: worst_rx_nf_db numbers and holds_rest booleans, one per point"
                assert isinstance(e["expect_index"], int) and not isinstance(e["expect_index"], bool), \
                    f"{where}: expect_index must be an integer"
            if kind == "grid" and "s21_over_corners_db" in e:
                assert _nums(e["s21_over_corners_db"]), f"{where}: s21_over_corners_db must be a list of numbers"
    return data


# Each garble adds one bad entry (or renames a kind) so that it garbles any text of the case.
def _add(kind: str, body: str):
    return lambda t: f"{t}\n[[{kind}]]\n{body}\n"


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t + "\n[[band]\n",                                              # not TOML
    lambda t: re.sub(r"^\[\[wakeup\]\]", "[[wake]]", t, flags=re.M),           # a kind renamed
    _add("corners", 'row = "s21_db"\nvalues = { tt = 1.0, ss_hot = 2.0 }\ncorner = "tt"\nexpect = 1.0'),
    _add("band", 'row = "pdc_mw"\nf_ghz = [2.515, 4.9]\ny = [1.0, 2.0]\nexpect = 1.0'),
    _add("band", 'row = "s21_db"\nf_ghz = [2.515, 4.9]\ny = [1.0]\nexpect = 1.0'),
    _add("band", 'row = "s21_db"\nf_ghz = [2.515, 4.9]\ny = [1.0, 2.0]\nexpect = "1.0"'),
    _add("grid", "worst_rx_nf_db = [7.0, 8.0]\nholds_rest = [1, 1]\nexpect_index = 0"),
    _add("wakeup", "taus_ns = []\nexpect_settling_ns_per_settle_tau = 1.0"),
])
def test_a_garbled_or_missing_case_is_refused(tmp_path, garble):
    refuses_garbled_case(_case, CASE / "cases.toml", tmp_path, garble)


# The case, read and checked once for every test below (a bad file fails at collection).
CASE_DATA = _case()


def _flat_curves() -> dict:
    """Every curve of the hand model flat at its BASE value over its row's window."""
    out = {}
    for n in CURVE_ROWS:
        w = SPEC.window(SPEC.row(n).over)
        out[n] = (np.array([w.f_low_hz, w.f_high_hz]), np.array([BASE[n], BASE[n]]))
    return out


def _design(per_corner: dict[str, dict[str, float]], block: str = "lna_a") -> HandDesign:
    """A topology whose estimate at each corner is BASE with that corner's figures changed."""
    ests = tuple(Estimate(c, HandFigures(**{**BASE, **v}), ()) for c, v in per_corner.items())
    return HandDesign(block, block, (), ests, ())


# ---- the shared case -------------------------------------------------------------------

@pytest.mark.parametrize("i", range(len(CASE_DATA["band"])))
def test_case_band_curve_to_its_estimate(i):
    e = CASE_DATA["band"][i]
    f_hz, y = np.array(e["f_ghz"]) * 1e9, np.array(e["y"], float)
    got = estimate_figures(SPEC, {**_flat_curves(), e["row"]: (f_hz, y)}, 5e-3, 20e-9).value(e["row"])
    assert got == pytest.approx(e["expect"], abs=1e-9), (e, got)
    assert band_estimate(SPEC, e["row"], f_hz, y) == pytest.approx(e["expect"], abs=1e-9)


@pytest.mark.parametrize("i", range(len(CASE_DATA["corners"])))
def test_case_corners_to_the_worst_corner(i):
    e = CASE_DATA["corners"][i]
    row = SPEC.row(e["row"])
    d = _design({c: {e["row"]: v} for c, v in e["values"].items()})
    tt, w, corner = worst_corner(d, row)
    assert (corner, w, tt) == (e["expect_corner"], pytest.approx(e["expect"]), pytest.approx(e["values"]["tt"]))
    # and as the report's distance table takes it
    p = next(x for x in distances(SPEC, (d,)) if x.row == e["row"]).per_block[0]
    assert (p.worst_corner, p.worst) == (e["expect_corner"], pytest.approx(e["expect"]))


@pytest.mark.parametrize("i", range(len(CASE_DATA["wakeup"])))
def test_case_wakeup_settles_on_the_slowest_time_constant(i):
    e = CASE_DATA["wakeup"][i]
    taus_s = [t * 1e-9 for t in e["taus_ns"]]
    got_ns = wakeup_s([], taus_s) * 1e9 / SETTLE_TAUS
    assert got_ns == pytest.approx(e["expect_settling_ns_per_settle_tau"]), (e, got_ns)
    # the slew steps add to it and do not move it
    step_s = 2e-12 * 0.6 / 1e-4
    assert wakeup_s([(2e-12, 0.6, 1e-4)], taus_s) == pytest.approx(step_s + SETTLE_TAUS * got_ns * 1e-9)


def _point(rx: float, ok: bool) -> GridPoint:
    return GridPoint(ChoicesA(), 16.0, 3.0, -12.0, 2.0, 5.0, rx, ok)


@pytest.mark.parametrize("i", range(len(CASE_DATA["grid"])))
def test_case_grid(i):
    e = CASE_DATA["grid"][i]
    if "holds_rest" in e:
        pts = [_point(rx, ok) for rx, ok in zip(e["worst_rx_nf_db"], e["holds_rest"])]
        assert pick_grid(pts) == e["expect_index"], e
    else:
        figs = [HandFigures(**{**BASE, "s21_db": v}) for v in e["s21_over_corners_db"]]
        assert grid_point(SPEC, ChoicesA(), figs).worst_s21_db == pytest.approx(e["expect_worst_s21_db"]), e


# ---- the hand model's own reduction ----------------------------------------------------

def _active_two_port() -> Circuit:
    """A made-up gain stage (a shunt input resistor, a coupling cap, a transconductor with Cgd
    and an RC load): every curve of it moves over its window, some worst at the low edge, some
    at the high edge, |Delta| inside."""
    return Circuit((Res("rfin", "0", 120.0), Cap("rfin", "g", 2e-12), Res("g", "0", 400.0),
                    Cap("g", "rfout", 30e-15), Vccs("rfout", "0", "g", "0", 0.04, 0.04),
                    Res("rfout", "0", 250.0), Cap("rfout", "0", 0.3e-12)), "rfin", "rfout", 300.0)


def test_the_hand_models_figures_are_each_curves_worst_end():
    c = _active_two_port()
    b, st = SPEC.band, SPEC.stability
    fb = np.linspace(b.f_low_hz, b.f_high_hz, b.points)
    fs = np.linspace(st.f_low_hz, st.f_high_hz, st.points)
    rb, rs = c.solve(fb, SPEC.z0_ohm), c.solve(fs, SPEC.z0_ohm, noise=False)
    k, d = rs.k_delta()
    curves = {"s21_db": rb.db(2, 1), "nf_db": rb.nf_db, "s11_db": rb.db(1, 1), "s22_db": rb.db(2, 2),
              "s12_db": rb.db(1, 2), "k_min": k, "delta_max": d}
    # the report's definitions, written out: S21 and K the least, the rest the greatest
    want = {n: float(np.min(y) if n in ("s21_db", "k_min") else np.max(y)) for n, y in curves.items()}
    other = {n: float(np.max(y) if n in ("s21_db", "k_min") else np.min(y)) for n, y in curves.items()}
    got = equations._figures(c, SPEC, 2e-3, 10e-9)
    for n in CURVE_ROWS:
        assert abs(want[n] - other[n]) > 0.05, f"{n}: the made-up curve is too flat to tell min from max"
        assert got.value(n) == pytest.approx(want[n], abs=1e-12), (n, got.value(n), want[n], other[n])
    assert (got.pdc_mw, got.wakeup_ns) == (pytest.approx(2.0), pytest.approx(10.0))


@pytest.mark.parametrize("row", CURVE_ROWS)
def test_each_curve_is_reduced_the_same_way_round_both_orders(row):
    w = SPEC.window(SPEC.row(row).over)
    f = np.linspace(w.f_low_hz, w.f_high_hz, 3)
    lo_first, hi_first = np.array([1.0, 3.0, 2.0]), np.array([3.0, 2.0, 1.0])
    want = 1.0 if row in ("s21_db", "k_min") else 3.0
    for y in (lo_first, hi_first):
        assert estimate_figures(SPEC, {**_flat_curves(), row: (f, y)}, 5e-3, 20e-9).value(row) == want


def test_a_band_curve_that_misses_an_edge_or_holds_nan_is_refused():
    f = np.linspace(SPEC.band.f_low_hz, SPEC.band.f_high_hz, 3)
    with pytest.raises(WindowError):
        band_estimate(SPEC, "s21_db", f[:-1], [10.0, 12.0])
    with pytest.raises(WindowError):
        band_estimate(SPEC, "nf_db", f, [3.0, float("nan"), 4.0])
    with pytest.raises(ValueError, match="one of each"):
        estimate_figures(SPEC, {n: v for n, v in _flat_curves().items() if n != "k_min"}, 5e-3, 20e-9)


# ---- every field of a grid point, and the choice -----------------------------------------

@pytest.mark.parametrize("field,row,values,want", [
    ("worst_s21_db", "s21_db", (15.8, 10.2, 12.9), 10.2),
    ("worst_nf_db", "nf_db", (3.1, 4.4, 2.9), 4.4),
    ("worst_s11_db", "s11_db", (-14.0, -11.0, -16.0), -11.0),
    ("min_k", "k_min", (2.4, 1.3, 1.9), 1.3),
    ("max_pdc_mw", "pdc_mw", (4.6, 5.7, 5.1), 5.7),
])
def test_grid_point_takes_each_figure_at_its_worst_corner_both_orders(field, row, values, want):
    for vals in (values, tuple(reversed(values)), values[1:] + values[:1]):
        figs = [HandFigures(**{**BASE, row: v}) for v in vals]
        assert getattr(grid_point(SPEC, ChoicesA(), figs), field) == pytest.approx(want), (field, vals)


def test_grid_point_receiver_nf_is_its_greatest_over_corners_both_orders():
    pairs = [(2.0, 16.0), (3.0, 16.0), (2.5, 11.0)]     # (NF, S21) per corner
    rx = [system_nf_db(n, g) for n, g in pairs]
    assert max(rx) - min(rx) > 0.1
    for order in (pairs, pairs[::-1]):
        figs = [HandFigures(**{**BASE, "nf_db": n, "s21_db": g}) for n, g in order]
        assert grid_point(SPEC, ChoicesA(), figs).worst_rx_nf_db == pytest.approx(max(rx))


@pytest.mark.parametrize("row,past", [("s11_db", -9.99), ("k_min", 1.0), ("delta_max", 1.0), ("pdc_mw", 6.01)])
def test_grid_point_holds_the_rest_only_when_every_corner_does(row, past):
    good = HandFigures(**BASE)
    bad = HandFigures(**{**BASE, row: past})
    assert grid_point(SPEC, ChoicesA(), [good, good, good]).holds_rest
    for figs in ([bad, good, good], [good, good, bad]):
        assert not grid_point(SPEC, ChoicesA(), figs).holds_rest, (row, figs)


def test_pick_grid_keeps_the_least_receiver_nf_among_those_that_hold_both_orders():
    assert pick_grid([_point(8.26, True), _point(7.37, True), _point(9.10, True)]) == 1
    assert pick_grid([_point(9.10, True), _point(7.37, True), _point(8.26, True)]) == 1
    assert pick_grid([_point(7.37, False), _point(9.10, True), _point(8.26, True)]) == 2
    assert pick_grid([_point(8.26, True), _point(9.10, True), _point(7.37, False)]) == 0
    with pytest.raises(ValueError, match="no choice"):
        pick_grid([_point(7.0, False), _point(8.0, False)])


# ---- the reduction itself --------------------------------------------------------------

def test_worst_by_sense_both_orders():
    for vals in ([1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 3.0]):
        assert (worst("min", vals), worst("max", vals)) == (1.0, 3.0)
    assert worst_item("min", [(2.0, "tt"), (1.0, "ss_hot"), (3.0, "ff_cold")]) == (1.0, "ss_hot")
    assert worst_item("max", [(2.0, "tt"), (1.0, "ss_hot"), (3.0, "ff_cold")]) == (3.0, "ff_cold")
    assert worst_item("max", [(3.0, "ff_cold"), (1.0, "ss_hot"), (2.0, "tt")]) == (3.0, "ff_cold")


@pytest.mark.parametrize("sense,vals", [("min", []), ("max", [1.0, float("nan")]), ("max", [float("inf"), 1.0]),
                                        ("worst", [1.0, 2.0]), ("", [1.0, 2.0])])
def test_worst_refuses_what_has_no_worst(sense, vals):
    with pytest.raises(ValueError):
        worst(sense, vals)


def test_wakeup_without_a_time_constant_is_refused():
    with pytest.raises(ValueError, match="no bias time constant"):
        wakeup_s([(1e-12, 0.5, 1e-4)], [])


# ---- the power budget: the greatest power over the corners lands at p_margin of the row ----

@pytest.mark.parametrize("size,inner,choices", [("size_a", "_size_a", equations.ChoicesA()),
                                                 ("size_b", "_size_b", equations.ChoicesB())])
@pytest.mark.parametrize("ratios", [(1.0, 0.8, 1.25), (1.25, 1.0, 0.8), (0.8, 1.25, 1.0)])
def test_power_budget_scales_on_the_greatest_corner_power(monkeypatch, size, inner, choices, ratios):
    """A made-up sizing whose power is the budget times a fixed ratio per corner: the budget the
    design ends on puts the greatest of them (1.25) at p_margin of the power row, in any order."""
    budgets = []

    def fake(spec, tables, ch, *rest):
        budget_w = rest[-1]
        budgets.append(budget_w)
        return _design({c.name: {"pdc_mw": budget_w * 1e3 * r} for c, r in zip(SPEC.corners, ratios)})
    monkeypatch.setattr(equations, inner, fake)
    getattr(equations, size)(SPEC, None, choices)
    want_w = SPEC.row("pdc_mw").limit * 1e-3 * choices.p_margin / max(ratios)
    assert budgets[-1] == pytest.approx(want_w, rel=1e-9), (budgets, want_w)
