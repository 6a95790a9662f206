"""The two-tone IIP3 bench: its spectrum, its extrapolation and self-check, the bench
on an amplifier whose IIP3 and P1dB are known in closed form, and block C's IIP3
against P1dB + 9.6 dB from a single-tone power sweep of the same view.

(a) heron.measure.line_powers_dbm on waveforms written here: each line's power
    exactly, and a refusal when the samples are off the grid or the waveform short.
(b) heron.measure.iip3_from_points on a cubic worked here in numbers: the IIP3
    of the closed form; and the self-check (tones 1 +- 0.2, IM3 3 +- 0.5 dB/dB
    between every two powers): one slope just past each edge of each window, on
    one pair of powers while the rest hold, refuses the figure; just inside passes.
(c) the real decks (heron.benches.twotone_deck, tone_deck) on a memoryless cubic
    amplifier (tests/cases/cubic_amp.spice): IIP3 within 0.2 dB of 1.249 dBm,
    P1dB within 0.2 dB of -8.386 dBm (a swapped power definition, EMF for
    available, is 6 dB off; a voltage for a power, 3 dB on IIP3).
(d) block C (build/c/figures.json): IIP3 at every verification cell of the
    corner box in both views, the two-tone record beside it; and against P1dB +
    9.6 dB from a single-tone sweep of the same view within 3 dB (a factor of 2
    in amplitude, 6 dB, fails): every verification cell of the schematic, the
    typical cell of the extraction.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from heron import benches, flow, ngspice
from heron.check import FUND_SLOPE_DB_PER_DB, IM3_SLOPE_DB_PER_DB
from heron.measure import (SimError, TwoTonePoint, iip3_from_points, line_powers_dbm, p1db_dbm,
                           read_tone, read_twotone)
from heron.simulate import BenchConditions, netlist_file, run_parallel
from heron.spec import Corner, load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TT = SPEC.twotone
Z0 = SPEC.z0_ohm
JOBS = 2                        # parallel ngspice runs, one thread each
CUBIC_A1, CUBIC_A3 = 4.0, -40.0  # tests/cases/cubic_amp.spice
EPS = 1e-3


def _dbm(amp_v: float) -> float:
    return 10 * math.log10(amp_v ** 2 / (2 * Z0) / 1e-3)


# ---- (a) the spectrum ------------------------------------------------------------

def test_line_powers_read_each_line_exactly():
    t = np.arange(0, TT.t_stop_s + TT.t_step_s / 2, TT.t_step_s)
    lines = {TT.f1_hz: 0.1, TT.f2_hz: 0.05, TT.im3_low_hz: 1e-5, TT.im3_high_hz: 3e-6}
    v = 0.3 + sum(a * np.sin(2 * np.pi * f * t + 0.7 * k) for k, (f, a) in enumerate(lines.items()))
    got = line_powers_dbm(t, v, TT.t_settle_s, TT.window_s, TT.t_step_s, tuple(lines), Z0)
    assert got == pytest.approx([_dbm(a) for a in lines.values()], abs=1e-6)
    # a power is A^2 / (2 z0): 0.1 V into 50 ohm is -10 dBm
    assert got[0] == pytest.approx(-10.0, abs=1e-6)


def test_line_powers_on_the_simulators_own_time_points():
    """Steps as ngspice takes them (short first steps, then t_step half a step off the
    grid): the interpolation reads each line within 0.001 dB, where linear loses 0.2 dB."""
    h = TT.t_step_s
    t = np.concatenate(([0, h / 10, h / 4], h / 2 + h * np.arange(0, round(TT.t_stop_s / h) + 1)))
    v = 0.1 * np.sin(2 * np.pi * TT.f1_hz * t) + 0.05 * np.sin(2 * np.pi * TT.f2_hz * t)
    got = line_powers_dbm(t, v, TT.t_settle_s, TT.window_s, TT.t_step_s, (TT.f1_hz, TT.f2_hz), Z0)
    assert got == pytest.approx([_dbm(0.1), _dbm(0.05)], abs=1e-3)
    grid = TT.t_settle_s + TT.t_step_s * np.arange(round(TT.window_s / TT.t_step_s))
    lin = np.fft.rfft(np.interp(grid, t, v)) / len(grid)
    assert _dbm(0.1) - _dbm(2 * abs(lin[round(TT.f1_hz * TT.window_s)])) > 0.15


def test_line_powers_refuse_a_waveform_too_coarse_or_short():
    t = np.arange(0, TT.t_stop_s + TT.t_step_s / 2, TT.t_step_s)
    v = np.sin(2 * np.pi * TT.f1_hz * t)
    with pytest.raises(SimError, match="exceed"):
        line_powers_dbm(t[::2], v[::2], TT.t_settle_s, TT.window_s, TT.t_step_s, (TT.f1_hz,), Z0)
    with pytest.raises(SimError, match="lengthen"):
        line_powers_dbm(t[: len(t) // 2], v[: len(t) // 2], TT.t_settle_s, TT.window_s, TT.t_step_s,
                        (TT.f1_hz,), Z0)
    with pytest.raises(ValueError, match="whole number of cycles"):
        line_powers_dbm(t, v, TT.t_settle_s, TT.window_s, TT.t_step_s, (TT.f1_hz + 1e6,), Z0)



@pytest.mark.parametrize("where", ["first", "middle", "last"])
def test_line_powers_refuse_one_step_too_long_among_short_ones(where):
    """The step the refusal judges is the longest over the window: one sample dropped (one
    step of 2 t_step) among steps of t_step and shorter (the simulator's own, short steps
    first) is refused, wherever it falls in the window; the same waveform whole is read."""
    h = TT.t_step_s
    t = np.concatenate(([0, h / 10, h / 4], h / 2 + h * np.arange(0, round(TT.t_stop_s / h) + 1)))
    v = 0.1 * np.sin(2 * np.pi * TT.f1_hz * t)
    inside = np.flatnonzero((t > TT.t_settle_s + h) & (t < TT.t_settle_s + TT.window_s - h))
    k = {"first": inside[0], "middle": inside[len(inside) // 2], "last": inside[-1]}[where]
    line_powers_dbm(t, v, TT.t_settle_s, TT.window_s, h, (TT.f1_hz,), Z0)
    with pytest.raises(SimError, match="exceed"):
        line_powers_dbm(np.delete(t, k), np.delete(v, k), TT.t_settle_s, TT.window_s, h, (TT.f1_hz,), Z0)

# ---- (b) extrapolation and self-check --------------------------------------------

def _cubic_points(a1: float, a3: float, powers=TT.powers_dbm) -> tuple[TwoTonePoint, ...]:
    """Two tones through v_out = a1 v + a3 v^3, the input amplitude A each (power A^2/(2 z0)),
    as waveforms: each line measured from their spectrum."""
    t = np.arange(0, TT.t_stop_s + TT.t_step_s / 2, TT.t_step_s)
    out = []
    for p in powers:
        a = math.sqrt(2 * Z0 * 1e-3 * 10 ** (p / 10))
        x = a * (np.sin(2 * np.pi * TT.f1_hz * t) + np.sin(2 * np.pi * TT.f2_hz * t))
        y = a1 * x + a3 * x ** 3
        lp = line_powers_dbm(t, y, TT.t_settle_s, TT.window_s, TT.t_step_s,
                             (TT.f1_hz, TT.f2_hz, TT.im3_low_hz, TT.im3_high_hz), Z0)
        out.append(TwoTonePoint(p, lp[0:2], lp[2:4]))
    return tuple(out)


def test_iip3_of_a_cubic_is_the_closed_form():
    a1, a3 = 4.0, -40.0
    want = _dbm(math.sqrt(4 / 3 * abs(a1 / a3)))             # 1.249 dBm
    assert want == pytest.approx(1.249, abs=1e-3)
    r = iip3_from_points(_cubic_points(a1, a3))
    assert r.refused == ""
    assert r.iip3_dbm == pytest.approx(want, abs=0.02)
    for pair in r.im3_slopes:
        assert pair == pytest.approx((3.0, 3.0), abs=0.01)
    # ten times the cubic term: IIP3 10 dB lower (a factor of 2 would be 3 dB). The top power
    # is then 16 dB below IIP3, where the tones are already 0.7 dB compressed: the
    # extrapolation reads 0.15 dB low, the method's own error at the edge of its window
    assert iip3_from_points(_cubic_points(a1, 10 * a3)).iip3_dbm == pytest.approx(want - 10, abs=0.2)


def _points_with_slopes(fund: tuple[float, float, float, float], im3: tuple[float, float, float, float]):
    """Three powers 5 dB apart; slopes of (f1, f2, low IM3, high IM3) between the first two are
    exact (1, 1, 3, 3); between the last two they are the given ones."""
    p = (-35.0, -30.0, -25.0)
    f0, i0 = -30.0, -120.0
    pts = [TwoTonePoint(p[0], (f0, f0), (i0, i0)),
           TwoTonePoint(p[1], (f0 + 5, f0 + 5), (i0 + 15, i0 + 15))]
    pts.append(TwoTonePoint(p[2], (f0 + 5 + 5 * fund[0], f0 + 5 + 5 * fund[1]),
                            (i0 + 15 + 5 * im3[0], i0 + 15 + 5 * im3[1])))
    return tuple(pts)


_CASES = []
for term, idx, (lo, hi) in (("tone f1", 0, FUND_SLOPE_DB_PER_DB), ("tone f2", 1, FUND_SLOPE_DB_PER_DB),
                            ("IM3 2f1-f2", 2, IM3_SLOPE_DB_PER_DB), ("IM3 2f2-f1", 3, IM3_SLOPE_DB_PER_DB)):
    for edge in (lo, hi):
        sign = -1 if edge == lo else 1
        _CASES.append((term, idx, edge + sign * EPS, False))   # just past the edge: refused
        _CASES.append((term, idx, edge - sign * EPS, True))    # just inside: accepted


@pytest.mark.parametrize("term,idx,slope,accepted", _CASES,
                         ids=[f"{c[0]}={c[2]:.3f}" for c in _CASES])
def test_one_slope_past_its_window_refuses_the_figure(term, idx, slope, accepted):
    s = [1.0, 1.0, 3.0, 3.0]
    s[idx] = slope
    r = iip3_from_points(_points_with_slopes(tuple(s[:2]), tuple(s[2:])))
    if accepted:
        assert r.refused == "" and r.iip3_dbm is not None, r.refused
    else:
        assert r.iip3_dbm is None
        assert term in r.refused and "between -30 and -25 dBm" in r.refused, r.refused
        assert "between -35 and -30" not in r.refused          # the pair that holds is not named


def test_iip3_reports_the_worse_product():
    pts = _points_with_slopes((1, 1), (3, 3))
    worse_high = tuple(TwoTonePoint(q.power_dbm, q.fund_dbm, (q.im3_dbm[0], q.im3_dbm[1] + 2)) for q in pts)
    r = iip3_from_points(worse_high)
    assert r.iip3_side_dbm[0] - r.iip3_side_dbm[1] == pytest.approx(1.0)   # 2 dB more IM3: 1 dB less IIP3
    assert r.iip3_dbm == min(r.iip3_side_dbm)



@pytest.mark.parametrize("swap", [False, True])
def test_twotone_line_prints_the_larger_of_each_pair_and_each_slope_range(swap):
    """The two-tone line of the printed check: per power the larger tone and the larger IM3
    product, per pair of powers the least and the greatest slope; the two of each pair
    unequal, laid one way and then the other."""
    def pair(a, b):
        return [b, a] if swap else [a, b]
    rec = {"points": [{"power_dbm": -35.0, "fund_dbm": pair(-36.0, -35.2), "im3_dbm": pair(-117.0, -116.4)},
                      {"power_dbm": -30.0, "fund_dbm": pair(-31.1, -30.3), "im3_dbm": pair(-101.2, -102.6)}],
           "fund_slopes": [pair(0.97, 1.11)], "im3_slopes": [pair(3.21, 2.84)],
           "iip3_side_dbm": pair(5.5, 4.25), "iip3_dbm": 4.25, "refused": ""}
    lo, hi = rec["iip3_side_dbm"]
    assert flow.twotone_line(rec) == (
        "at -35/-30 dBm in: larger tone -35.2/-30.3 dBm, larger IM3 -116.4/-101.2 dBm out; slopes "
        f"(least-greatest) tones 0.97-1.11, IM3 2.84-3.21 dB/dB; IIP3 4.25 dBm (low side {lo:.2f}, high side {hi:.2f})")

def test_p1db_of_a_curve_worked_here():
    p = np.arange(-30.0, 1.0, 2.0)
    gain = np.where(p < -10, 10.0, 10.0 - 0.1 * (p + 10))            # 1 dB down at p = 0
    assert p1db_dbm(p, p + gain) == pytest.approx(0.0)
    assert p1db_dbm(p, p + 10.0) is None                               # never compresses


# ---- (c) the decks on a known amplifier ------------------------------------------

def _run(root: Path, block: str, view: str, net: str, corner: Corner, decks: list) -> None:
    nf = netlist_file(block, view)

    def one(d):
        cond = BenchConditions(block, view, d.name, corner, Z0)
        ngspice.run(ngspice.prepare(root / d.name, d.text, {nf: net}, cond), d.outputs)
    run_parallel(one, decks, JOBS)


def test_decks_on_a_cubic_amplifier(kit, tmp_path):
    net = (CASES / "cubic_amp.spice").read_text()
    tt = SPEC.box.centre
    setup = benches.BenchSetup("cubic_amp", "schematic", netlist_file("cubic_amp", "schematic"), tt, Z0)
    sweep = np.arange(-30.0, -3.9, 2.0)
    decks = [benches.twotone_deck(setup, TT, p) for p in TT.powers_dbm]
    decks += [benches.tone_deck(setup, TT, TT.f2_hz, p) for p in sweep]
    _run(tmp_path, "cubic_amp", "schematic", net, tt, decks)
    r = read_twotone(tmp_path, SPEC)
    iip3_want = _dbm(math.sqrt(4 / 3 * abs(CUBIC_A1 / CUBIC_A3)))
    print(f"cubic: IIP3 {r.iip3_dbm} dBm (closed form {iip3_want:.3f}), slopes {r.im3_slopes}")
    assert r.refused == ""
    assert r.iip3_dbm == pytest.approx(iip3_want, abs=0.2)
    # the small-signal gain: S21 = a1 / 2, i.e. 6 dB from available input to load power
    assert r.points[0].fund_dbm[0] - r.points[0].power_dbm == pytest.approx(20 * math.log10(CUBIC_A1 / 2), abs=0.01)
    pout = np.array([read_tone(tmp_path / d.name, TT, TT.f2_hz, Z0) for d in decks[len(TT.powers_dbm):]])
    p1 = p1db_dbm(sweep, pout)
    p1_want = _dbm(math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(CUBIC_A1 / CUBIC_A3)))
    print(f"cubic: P1dB {p1} dBm (closed form {p1_want:.3f})")
    assert p1_want == pytest.approx(-8.386, abs=1e-3)
    assert p1 == pytest.approx(p1_want, abs=0.2)
    assert r.iip3_dbm - p1 == pytest.approx(9.64, abs=0.3)


# ---- (d) block C -------------------------------------------------------------------

def _figures() -> dict:
    p = flow.paths("c").figures
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make all` before the tests")
    doc = json.loads(p.read_text())
    assert doc.get("cells"), f"{p} names no verification cells (written before the corner box): re-run `make all`"
    return doc


def test_c_has_iip3_at_every_cell_of_both_views():
    doc = _figures()
    assert doc["cells"][0] == SPEC.box.centre.name
    for view in flow.VIEWS:
        assert list(doc["twotone"][view]) == doc["cells"], view
        for c in doc["cells"]:
            f = doc["views"][view][c]
            t = doc["twotone"][view][c]
            assert f["iip3_dbm"] is not None, (view, c, t["refused"])
            assert f["iip3_dbm"] == t["iip3_dbm"] == min(t["iip3_side_dbm"]), (view, c)
            assert [q["power_dbm"] for q in t["points"]] == list(TT.powers_dbm)
            for pair in t["im3_slopes"]:
                assert all(IM3_SLOPE_DB_PER_DB[0] <= x <= IM3_SLOPE_DB_PER_DB[1] for x in pair)
            for pair in t["fund_slopes"]:
                assert all(FUND_SLOPE_DB_PER_DB[0] <= x <= FUND_SLOPE_DB_PER_DB[1] for x in pair)


P1DB_STEP_DB = 2.0       # the compression curve is smooth: 2 dB steps interpolate within 0.1 dB
IIP3_P1DB_DB = 9.6       # a memoryless cubic: 9.64 dB
CROSS_TOL_DB = 3.0


def _iip3_and_p1db(root: Path, doc: dict, view: str, cell: str) -> tuple[float, float | None]:
    """(IIP3 of figures.json at (view, cell), P1dB of a single-tone sweep of the same view there;
    None: no 1 dB compression within the sweep)."""
    iip3 = doc["views"][view][cell]["iip3_dbm"]
    b, p = flow.block("c"), flow.paths("c")
    net = (p.spice if view == "schematic" else p.pex).read_text()
    c = SPEC.box.cell(cell)
    setup = benches.BenchSetup(b.name, view, netlist_file(b.name, view), c, Z0)
    # small-signal reference at the bench's lowest power, then from 16 to 4 dB below IIP3:
    # a P1dB within 3 dB of IIP3 - 9.6 dB lies inside; one further off reads outside the
    # sweep's span or as none, and fails
    sweep = np.concatenate(([TT.powers_dbm[0]], np.arange(round(iip3) - 16.0, round(iip3) - 3.9, P1DB_STEP_DB)))
    assert len(set(sweep)) == len(sweep)
    decks = [benches.tone_deck(setup, TT, TT.f2_hz, q) for q in sweep]
    _run(root, b.name, view, net, c, decks)
    pout = np.array([read_tone(root / d.name, TT, TT.f2_hz, Z0) for d in decks])
    p1 = p1db_dbm(sweep, pout)
    print(f"{view} {SPEC.cell_label(cell)}: IIP3 {iip3:.2f} dBm, P1dB {p1} dBm, gain {np.round(pout - sweep, 2)}")
    return iip3, p1


@pytest.mark.parametrize("view", flow.VIEWS)
def test_c_iip3_against_p1db_of_the_same_view(kit, tmp_path, view):
    """Every verification cell of the schematic; the typical cell of the extraction (a run of
    the extracted netlist costs about 50 s)."""
    doc = _figures()
    cells = doc["cells"] if view == "schematic" else [SPEC.box.centre.name]
    got = {c: _iip3_and_p1db(tmp_path / c, doc, view, c) for c in cells}
    assert all(p1 is not None for _, p1 in got.values()), \
        f"no 1 dB compression within the sweep at {[c for c, (_, p1) in got.items() if p1 is None]}"
    off = {c: x for c, x in got.items() if abs(x[0] - (x[1] + IIP3_P1DB_DB)) > CROSS_TOL_DB}
    assert all(abs(iip3 - (p1 + IIP3_P1DB_DB)) <= CROSS_TOL_DB for iip3, p1 in got.values()), \
        (f"{view}: IIP3 and P1dB + {IIP3_P1DB_DB} dB disagree by more than {CROSS_TOL_DB} dB at {off} "
         f"(cell: (IIP3, P1dB) dBm); look at the two-tone bench (heron/benches.py) and its reader")


def test_the_bench_is_built_only_with_a_figure_at_every_cell(tmp_path):
    """The misses list counts the two-tone bench of a view built when every verification cell
    has its IIP3; one cell refused (no figure) leaves that view's bench unbuilt, the other built."""
    from heron.deliverables import load_inventory, status
    inv = load_inventory(ROOT / "spec" / "deliverables.toml")
    good = {r.name: (r.limit + 1 if r.kind in ("min", "window_min") else r.limit - 1) for r in SPEC.rows}
    cells = [c.cell for c in SPEC.corners]
    doc = {"cells": cells, "views": {v: {c: dict(good) for c in cells} for v in flow.VIEWS}}
    doc["views"]["extracted"][SPEC.corner("ff_cold").cell]["iip3_dbm"] = None
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    (d / "figures.json").write_text(json.dumps(doc))
    entries, _ = status(inv, SPEC, tmp_path, repo=ROOT)
    unbuilt = {e.view for e in entries if e.block == "lna_c" and e.item == "IIP3 two-tone bench"}
    assert unbuilt == {"extracted"}
