"""The figures of build/c/figures.json against a second reading of the build's own runs,
and the two-tone record against a cubic worked in closed form.

The other cross-checks hold each bench's output against another bench or a formula
(tests/test_crosscheck_sparams.py: sp against two .ac runs and scikit-rf; ...). What
they leave open is the step from a run's output to the number figures.json reports:
the S-parameter a row takes, the sense of its window (the band minimum of S21, the
band maximum of S11), the window itself, the temperature NF is referred to, where a
wake-up time counts from. Here, at every verification cell of the corner box
(figures.json "cells") in both views (make test builds before pytest):

(a) S21, S11, S22, S12, K and |Delta|: sp's output read with numpy alone into a
    scikit-rf Network; S21 is the band minimum of its s_db[:, 1, 0], S11, S22 and S12
    the band maxima of theirs, K the minimum of Network.stability and |Delta| the
    maximum of |det S| over 0.1-20 GHz; within 1e-6 (dB for the S rows). Somewhere in
    the build each wrong answer (the other sense of the window, the transposed
    S-parameter) is more than 100 times the tolerance away.
(b) NF: the noise run's input-referred noise over 4 k T z0 at the cell's
    temperature, referred to 290 K by hand (F290 = 1 + (F - 1) T / 290), its band
    maximum; within 1e-6 dB. The band minimum, and the figure left at the circuit
    temperature, are each further off somewhere in the build.
(c) wake-up: the transient's output demodulated at the tone on the simulator's own
    time points over a one-cycle trailing window (the flow's reader: a four-cycle
    sliding DFT on a resampled grid), the time from the enable's half-supply crossing
    until the envelope stays within the spec's settle band of its final value;
    within 2 ns (a factor of 2 is 20 ns or more, counting from t = 0 is 10 ns).
(d) DC power: op's figure against the wake-up transient's supply power over its final
    window (another analysis of the same bias), within 2 %.
(e) the two-tone record: two tones through v = a1 x + a3 x^3 give lines of amplitude
    a1 A + 9/4 a3 A^3 (tones) and 3/4 a3 A^3 (IM3): heron.measure's points, slopes,
    sides and IIP3 within 1e-6 of the closed form, and the figure refused exactly when
    a closed-form slope leaves its window (a cubic compressing, and one expanding,
    past the tones' 0.8-1.2 dB/dB).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import ROOT
from heron import flow
from heron.check import FUND_SLOPE_DB_PER_DB, IM3_SLOPE_DB_PER_DB
from heron.measure import TwoTonePoint, iip3_from_points, line_powers_dbm
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
K_B = 1.380649e-23          # J/K (SI, exact)
T_REF_K = 290.0             # the noise figure's reference temperature
EDGE_HZ = 1.0               # a sample within 1 Hz of a window's edge is inside it
DB_TOL = 1e-6
WAKE_TOL_S = 2e-9
POWER_REL = 0.02


def _built() -> tuple[flow.BuildPaths, dict]:
    p = flow.paths("c")
    if not p.figures.is_file():
        pytest.fail(f"{p.figures} missing: run `make all` before the tests")
    doc = json.loads(p.figures.read_text())
    assert doc.get("cells"), f"{p.figures} names no verification cells (written before the corner box): " \
                             f"re-run `make all`"
    return p, doc


def _records():
    """(view, cell, figures, run folder) of every verification cell of both views."""
    p, doc = _built()
    for view, cells in doc["views"].items():
        assert list(cells) == doc["cells"], (view, list(cells), doc["cells"])
        for cname, figs in cells.items():
            yield view, SPEC.box.cell(cname), figs, p.runs / view / cname


def _n_records() -> int:
    """Both views at every verification cell: what each check must have read."""
    return 2 * len(_built()[1]["cells"])


def _read(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file read here: a name twice in a row is a complex vector (real, imaginary)."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    out, i = {}, 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            out[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[names[i]] = data[:, i]
            i += 1
    return out


def _network(path: Path) -> skrf.Network:
    d = _read(path)
    f = np.real(d["frequency"])
    s = np.stack([np.stack([d["S_1_1"], d["S_1_2"]], axis=1), np.stack([d["S_2_1"], d["S_2_2"]], axis=1)], axis=1)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=SPEC.z0_ohm)


def _inside(f: np.ndarray, w) -> np.ndarray:
    sel = (f >= w.f_low_hz - EDGE_HZ) & (f <= w.f_high_hz + EDGE_HZ)
    assert sel.sum() == w.points, "the run does not sample the spec's window"
    return sel


def test_sparameter_rows_k_and_delta_by_scikit_rf():
    spread: dict[str, list[float]] = {}
    n = 0
    for view, c, figs, run in _records():
        band = _network(run / "sp" / "band.txt")
        stab = _network(run / "sp" / "stability.txt")
        b = _inside(band.f, SPEC.band)
        w = _inside(stab.f, SPEC.stability)
        db = band.s_db[b]
        k = stab.stability[w]
        det = np.abs(np.linalg.det(stab.s[w]))
        want = {"s21_db": db[:, 1, 0].min(), "s11_db": db[:, 0, 0].max(), "s22_db": db[:, 1, 1].max(),
                "s12_db": db[:, 0, 1].max(), "k_min": k.min(), "delta_max": det.max()}
        wrong = {"s21_db": (db[:, 1, 0].max(), db[:, 0, 1].min()), "s11_db": (db[:, 0, 0].min(), db[:, 1, 1].max()),
                 "s22_db": (db[:, 1, 1].min(), db[:, 0, 0].max()), "s12_db": (db[:, 0, 1].min(), db[:, 1, 0].max()),
                 "k_min": (k.max(),), "delta_max": (det.min(),)}
        for row, v in want.items():
            assert figs[row] == pytest.approx(v, abs=DB_TOL), (view, c.name, row, figs[row], v)
            for i, x in enumerate(wrong[row]):
                spread.setdefault(f"{row}/{i}", []).append(abs(x - figs[row]))
        n += 1
    assert n == _n_records()
    for what, d in spread.items():
        assert max(d) > 100 * DB_TOL, f"{what}: the wrong answer is never told apart"


def test_nf_from_the_noise_run_referred_to_290_k_by_hand():
    off = {"min": [], "own temperature": []}
    for view, c, figs, run in _records():
        d = _read(run / "noise" / "noise.txt")
        f = np.real(d["frequency"])
        t_k = c.temp_c + 273.15
        f_t = np.real(d["inoise_spectrum"]) ** 2 / (4 * K_B * t_k * SPEC.z0_ohm)
        nf290 = 10 * np.log10(1 + (f_t - 1) * t_k / T_REF_K)[_inside(f, SPEC.band)]
        assert figs["nf_db"] == pytest.approx(nf290.max(), abs=DB_TOL), (view, c.name)
        off["min"].append(abs(nf290.min() - figs["nf_db"]))
        off["own temperature"].append(abs(10 * np.log10(f_t[_inside(f, SPEC.band)]).max() - figs["nf_db"]))
    for what, d in off.items():
        assert max(d) > 100 * DB_TOL, what


def _wakeup_iq(run: Path, vdd: float) -> tuple[float, float]:
    """(wake-up time, supply power over the final window) of a wakeup run, read here."""
    w = SPEC.wakeup
    d = _read(run / "wakeup" / "tran.txt")
    t, v, en, idd = (np.real(d[k]) for k in ("time", "v(rfout)", "v(en)", "idd"))
    period = 1 / w.tone_hz
    # I/Q at the tone, integrated on the simulator's own points (trapezoids)
    z = v * np.exp(-2j * np.pi * w.tone_hz * t)
    cum = np.concatenate(([0], np.cumsum((z[1:] + z[:-1]) / 2 * np.diff(t))))
    tq = np.arange(t[0] + period, t[-1], period / 16)
    amp = 2 * np.abs(np.interp(tq, t, cum.real) + 1j * np.interp(tq, t, cum.imag)
                     - np.interp(tq - period, t, cum.real) - 1j * np.interp(tq - period, t, cum.imag)) / period
    g = 20 * np.log10(amp)
    final = g[tq >= tq[-1] - w.final_window_s].mean()
    k = np.nonzero((en[:-1] < vdd / 2) & (en[1:] >= vdd / 2))[0][0]
    t_half = np.interp(vdd / 2, en[k:k + 2], t[k:k + 2])
    outside = np.nonzero((tq - period / 2 >= t_half) & (np.abs(g - final) > w.settle_db))[0]
    t_wake = (tq[outside[-1]] if len(outside) else t_half) - t_half
    last = t >= t[-1] - w.final_window_s
    p = vdd * np.trapezoid(idd[last], t[last]) / (t[last][-1] - t[last][0])
    return float(t_wake), float(p)


def test_wakeup_and_power_from_the_transient_by_iq_demodulation():
    n = 0
    for view, c, figs, run in _records():
        t_wake, p_final = _wakeup_iq(run, c.vdd_v)
        print(f"{view} {SPEC.cell_label(c.name)}: wake-up {t_wake * 1e9:.2f} ns here, {figs['wakeup_ns']:.2f} ns reported; "
              f"power {p_final * 1e3:.4f} mW over the final window, {figs['pdc_mw']:.4f} mW reported")
        assert figs["wakeup_ns"] is not None, (view, c.name)
        assert abs(figs["wakeup_ns"] * 1e-9 - t_wake) <= WAKE_TOL_S, (view, c.name, figs["wakeup_ns"], t_wake)
        assert t_wake > 0 and p_final > 0
        assert figs["pdc_mw"] * 1e-3 == pytest.approx(p_final, rel=POWER_REL), (view, c.name)
        n += 1
    assert n == _n_records()


# ---- (e) the two-tone record against a closed-form cubic ---------------------------

TT = SPEC.twotone
Z0 = SPEC.z0_ohm
A1 = 4.0
# tones' slopes between the bench's powers: about 1.0, 0.93 (accepted), 0.69 and 1.23 (refused)
A3 = (-40.0, -1000.0, -4000.0, 4000.0)


def _dbm(amp_v: float) -> float:
    return 10 * math.log10(amp_v ** 2 / (2 * Z0) / 1e-3)


def _amp(p_dbm: float) -> float:
    return math.sqrt(2 * Z0 * 1e-3 * 10 ** (p_dbm / 10))


def _measured(a3: float) -> tuple[TwoTonePoint, ...]:
    t = np.arange(0, TT.t_stop_s + TT.t_step_s / 2, TT.t_step_s)
    out = []
    for p in TT.powers_dbm:
        x = _amp(p) * (np.sin(2 * np.pi * TT.f1_hz * t) + np.sin(2 * np.pi * TT.f2_hz * t))
        lp = line_powers_dbm(t, A1 * x + a3 * x ** 3, TT.t_settle_s, TT.window_s, TT.t_step_s,
                             (TT.f1_hz, TT.f2_hz, TT.im3_low_hz, TT.im3_high_hz), Z0)
        out.append(TwoTonePoint(p, lp[0:2], lp[2:4]))
    return tuple(out)


@pytest.mark.parametrize("a3", A3)
def test_twotone_record_of_a_cubic_in_closed_form(a3):
    powers = TT.powers_dbm
    fund = [_dbm(abs(A1 * _amp(p) + 9 / 4 * a3 * _amp(p) ** 3)) for p in powers]
    im3 = [_dbm(abs(3 / 4 * a3 * _amp(p) ** 3)) for p in powers]
    r = iip3_from_points(_measured(a3))
    assert [q.power_dbm for q in r.points] == list(powers)
    for q, fd, im in zip(r.points, fund, im3):
        assert q.fund_dbm == pytest.approx((fd, fd), abs=DB_TOL)
        assert q.im3_dbm == pytest.approx((im, im), abs=DB_TOL)
    fs = [(b - a) / (pb - pa) for a, b, pa, pb in zip(fund, fund[1:], powers, powers[1:])]
    ims = [(b - a) / (pb - pa) for a, b, pa, pb in zip(im3, im3[1:], powers, powers[1:])]
    assert [x for pair in r.fund_slopes for x in pair] == pytest.approx([x for x in fs for _ in (0, 1)], abs=DB_TOL)
    assert [x for pair in r.im3_slopes for x in pair] == pytest.approx([x for x in ims for _ in (0, 1)], abs=DB_TOL)
    side = float(np.mean([p + (fd - im) / 2 for p, fd, im in zip(powers, fund, im3)]))
    assert r.iip3_side_dbm == pytest.approx((side, side), abs=DB_TOL)
    ok = all(FUND_SLOPE_DB_PER_DB[0] <= x <= FUND_SLOPE_DB_PER_DB[1] for x in fs) and \
        all(IM3_SLOPE_DB_PER_DB[0] <= x <= IM3_SLOPE_DB_PER_DB[1] for x in ims)
    if ok:
        assert r.refused == "" and r.iip3_dbm == pytest.approx(side, abs=DB_TOL)
    else:
        assert r.iip3_dbm is None
        assert "tone f1 slope" in r.refused and "tone f2 slope" in r.refused, r.refused
    assert ok is (a3 in (-40.0, -1000.0))
