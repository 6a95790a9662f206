"""Every gate kind, just past its limit on each side (must fail) and just inside (must pass).

Kinds: a minimum row, a maximum row, a strict minimum (K > 1), a window over a
frequency band (both edges, inside and outside), a count that must be zero
(DRC), and the LVS verdict and DRC decks of the check step. The misses list
has its own cases in tests/test_misses.py.
"""
from __future__ import annotations

import json

import numpy as np
import pytest

from conftest import ROOT, clean_drc_record, clean_lvs_record, fake_box, fake_mc
from heron import flow
from heron.check import holds, judge, window_worst
from heron.signoff import DRC_DECKS
from heron.figures import ROW_FIELDS
from heron.spec import load_spec

S = load_spec(ROOT / "spec" / "spec.toml")
EPS = 1e-3


@pytest.fixture(autouse=True)
def _no_records(no_reach_records):
    """Fake builds here test the gates: no out-of-reach record turns a planted miss into another state."""


def test_min_row_s21():
    r = S.row("s21_db")                      # S21 >= 15 dB
    assert not judge(r, r.limit - EPS).passed
    assert judge(r, r.limit).passed          # the limit itself holds (>=)
    assert judge(r, r.limit + EPS).passed
    assert not judge(r, None).passed         # no figure never passes


def test_max_row_power_and_nf():
    for name in ("pdc_mw", "nf_db", "s11_db", "wakeup_ns"):
        r = S.row(name)
        assert not judge(r, r.limit + EPS).passed, name
        assert judge(r, r.limit).passed, name
        assert judge(r, r.limit - EPS).passed, name
        assert not judge(r, float("nan")).passed, name


def test_strict_rows_k_and_delta():
    k, d = S.row("k_min"), S.row("delta_max")
    assert not judge(k, 1.0).passed and not judge(k, 1 - EPS).passed and judge(k, 1 + EPS).passed
    assert not judge(d, 1.0).passed and not judge(d, 1 + EPS).passed and judge(d, 1 - EPS).passed


def _on_grid(w, outside: tuple[float, ...] = ()) -> np.ndarray:
    """A window's own linear grid (what the sp and noise benches write), with samples
    outside it added: those are read and ignored."""
    return np.sort(np.concatenate([np.linspace(w.f_low_hz, w.f_high_hz, w.points), outside]))


def _k_curve(dip_at_hz: float, dip: float) -> tuple[np.ndarray, np.ndarray]:
    f = _on_grid(S.stability, (0.05e9, 0.099e9, 20.01e9, 21e9))
    k = np.full_like(f, 3.0)
    k[np.argmin(abs(f - dip_at_hz))] = dip
    return f, k


def _worst(f, y, w, sense):
    return window_worst(f, y, w.f_low_hz, w.f_high_hz, sense, w.points)


@pytest.mark.parametrize("dip_at_hz,inside", [
    (0.1e9, True), (20e9, True), (10e9, True),            # edges belong to the window
    (0.099e9, False), (20.01e9, False),                  # just outside: ignored
])
def test_window_k_over_the_stability_band(dip_at_hz, inside):
    r, w = S.row("k_min"), S.stability
    f, k = _k_curve(dip_at_hz, 1 - EPS)
    worst = _worst(f, k, w, "min")
    assert judge(r, worst).passed is (not inside)
    f, k = _k_curve(dip_at_hz, 1 + EPS)                  # just inside the limit: passes anywhere
    assert judge(r, _worst(f, k, w, "min")).passed


def test_window_band_min_for_s21_and_max_for_nf():
    """A made-up curve: the S21 figure must be the band minimum and NF the band maximum."""
    b = S.band
    f = _on_grid(b, tuple(np.linspace(1e9, 2.5e9, 16)) + tuple(np.linspace(4.91e9, 6e9, 12)))
    s21 = 20 - 3 * np.cos(2 * np.pi * f / 3e9)          # min and max inside the band differ by 6 dB
    inband = (f >= b.f_low_hz) & (f <= b.f_high_hz)
    assert _worst(f, s21, b, "min") == pytest.approx(s21[inband].min())
    assert _worst(f, s21, b, "max") == pytest.approx(s21[inband].max())
    assert _worst(f, s21, b, "min") < _worst(f, s21, b, "max") - 1      # min and max not swapped
    # a dip 0.01 dB under the limit just below the band is not a miss; at the band edge it is
    lim = S.row("s21_db").limit
    y = np.full_like(f, lim + 1)
    y[np.argmin(abs(f - 2.5e9))] = lim - 0.01
    assert judge(S.row("s21_db"), _worst(f, y, b, "min")).passed
    y2 = np.full_like(f, lim + 1)
    y2[np.argmin(abs(f - b.f_low_hz))] = lim - 0.01
    assert not judge(S.row("s21_db"), _worst(f, y2, b, "min")).passed


def test_zero_count_gate():
    assert holds("zero", 0, 0, False)
    assert not holds("zero", 1, 0, False)


def _fake_build(tmp_path, drc_n: int, lvs_ok: bool, tweak: dict | None = None,
                decks: tuple[str, ...] = DRC_DECKS):
    p = flow.BuildPaths(tmp_path, "lna_c")
    p.drc.write_text(json.dumps(clean_drc_record(violations=drc_n, decks=list(decks),
                                                 by_rule={"Ant.b_TopMetal1": drc_n} if drc_n else {})))
    p.lvs.write_text(json.dumps(clean_lvs_record(match=lvs_ok, reasons=[] if lvs_ok else ["net en unmatched"])))
    p.pex.write_text("Xm1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    good = {r.name: (r.limit + 1 if r.kind in ("min", "window_min") else r.limit - 1) for r in S.rows}
    good["iip3_dbm"] = None
    # verified at the typical cell and the named corners' cells (box.json names them)
    box = fake_box(S, [c.cell for c in S.corners], {c.cell: dict(good, **(tweak or {}))["nf_db"] for c in S.corners})
    p.box.write_text(json.dumps(box))
    views = {v: {c: dict(good, **(tweak or {})) for c in box["verify"]} for v in ("schematic", "extracted")}
    p.figures.write_text(json.dumps({"cells": box["verify"], "views": views}))
    fake_mc(S, p)
    return p


def test_check_step_gates_drc_lvs(tmp_path):
    assert flow.check("c", _fake_build(tmp_path, 0, True)).failures == []
    r = flow.check("c", _fake_build(tmp_path, 1, True))      # one antenna item: fails, named
    assert any(f.startswith("DRC: ") and "drc.json: 1 violations: Ant.b_TopMetal1=1" in f for f in r.failures)
    assert any(line.startswith("DRC: FAIL") and "Ant.b_TopMetal1=1" in line for line in r.lines)
    r = flow.check("c", _fake_build(tmp_path, 0, False))     # LVS mismatch: fails
    assert any("LVS" in f for f in r.failures)
    for missing in DRC_DECKS:                                 # zero items from fewer decks: fails
        r = flow.check("c", _fake_build(tmp_path, 0, True, decks=tuple(d for d in DRC_DECKS if d != missing)))
        assert any("field decks" in f and "sign-off needs" in f and missing in f for f in r.failures), missing
    # a binding row not met is printed by the check; the misses list holds it (test_misses.py)
    r = flow.check("c", _fake_build(tmp_path, 0, True, {"nf_db": S.row("nf_db").limit + EPS}))
    assert r.failures == []
    assert any("nf_db" in line and "MISS" in line for line in r.lines)
    assert "NOT MET" in r.summary and "PASS" not in r.summary      # never PASS beside a miss
    assert not any("PASS" in line and "MISS" in line for line in r.lines)
    assert "PASS" in flow.check("c", _fake_build(tmp_path, 0, True)).summary


def test_figures_fields_are_the_spec_rows():
    assert set(ROW_FIELDS) == {r.name for r in S.rows}
