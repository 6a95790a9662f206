"""A bench output that does not cover its window gives no figure (the row fails its gate).

(a) The case `c-cut-outputs` (the shared cases folder, which CI copies beside the
    project): block C's sp, noise and op outputs, extracted view, typical cell, as
    the build wrote them, whole and with one file cut or repeated, read by the
    figure reader the sim step and the Monte Carlo use (heron.figures.measure_corner)
    and by the box search's (heron.box.measure_cell). Whole: the figures an
    independent bench reproduced (S21 -1.257 dB, NF 7.902 dB, S11 -10.755 dB,
    K 1.714, |Delta| 0.8628). Every cut: the rows of the cut file have no figure,
    the refusal names the file and what is missing, the gate fails, and the rows of
    the other files read as whole. The enable-step output: whole 35.93 ns (an
    independent bench run to 1 us read 36.03 ns); cut at 90 ns, refused.
(b) The coverage gate by hand on each side and kind: a window's grid exactly
    (passes), without its low edge, its high edge or one inside point, with a
    frequency the grid lacks, a row repeated, two rows swapped, a point off the grid
    just inside and just past the tolerance, a NaN at one point.
(c) The enable step's output: cut one step before the bench's end, without its
    first row, with rows cut out of its middle, with a row repeated; a spec whose
    bench ends before the enable + the row's limit + the final window.
(d) A garbled file, an op file of two rows: refused, naming the file.
(e) The flow: a refusal in figures.json or mc.json fails the check step and the
    misses list's check, naming view, cell (or seed), row and file.
"""
from __future__ import annotations

import json
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from heron import box as bx
from heron import flow
from heron.check import WindowError, judge, window_coverage, window_worst
from heron.figures import SMALL_SIGNAL, measure_corner
from heron.measure import read_op, read_wakeup, tran_coverage, wakeup_end_s
from heron.montecarlo import McSample, sample_refusals, view_record
from heron.ngspice import SimError, read_wrdata
from heron.spec import load_spec
from test_crosscheck_dc_wakeup import _write_tran
from test_single_item import CELLS, GOOD, SPEC, _build, spec_figures  # noqa: F401 (fixture)

S = load_spec(ROOT / "spec" / "spec.toml")
CASE = ROOT.parent / "shared" / "cases" / "c-cut-outputs"
TT = S.box.cell("tt-rtyp-ctyp-27C-1.2V")

WHOLE = {"s21_db": -1.257, "nf_db": 7.902, "s11_db": -10.755, "k_min": 1.714, "delta_max": 0.8628}
BAND_ROWS = ("s21_db", "s11_db", "s22_db", "s12_db")
STAB_ROWS = ("k_min", "delta_max")
#: folder -> (the file cut, the rows it carries, words the refusal must hold)
CUTS = {
    "band_one_row": ("sp/band.txt", BAND_ROWS, ["lacks 23 of the window's 24 frequencies", "2.515"]),
    "band_first_half": ("sp/band.txt", BAND_ROWS, ["lacks 12 of the window's 24 frequencies", "3.75935"]),
    "stability_to_10ghz": ("sp/stability.txt", STAB_ROWS, ["lacks 200 of the window's 400 frequencies",
                                                            "10.0749"]),
    "stability_half_repeated": ("sp/stability.txt", STAB_ROWS, ["do not rise", "row 201"]),
    "noise_without_last_row": ("noise/noise.txt", ("nf_db",), ["lacks 1 of the window's 24 frequencies",
                                                                "(4.9 GHz)"]),
}


def _case() -> Path:
    assert CASE.is_dir(), f"{CASE} missing: copy the shared folder beside the project (CI does)"
    return CASE


def _measure(folder: Path):
    return measure_corner(folder, S, TT, None, SMALL_SIGNAL)


# ---- (a) the case ----------------------------------------------------------------

def test_case_whole_reads_the_independent_figures():
    m = _measure(_case() / "whole")
    assert m.refused == {}
    for row, v in WHOLE.items():
        assert m.figures.value(row) == pytest.approx(v, abs=5e-4), row


@pytest.mark.parametrize("name", sorted(CUTS))
def test_case_cut_output_is_refused(name):
    path, rows, words = CUTS[name]
    whole = _measure(_case() / "whole").figures
    m = _measure(_case() / name)
    assert set(m.refused) == set(rows), m.refused
    for row in rows:
        assert m.figures.value(row) is None, row
        why = m.refused[row]
        assert str(_case() / name / path) in why and all(w in why for w in words), why
        assert not judge(S.row(row), m.figures.value(row)).passed      # no figure fails its gate
    for row in set(WHOLE) - set(rows):                                   # the other files read as whole
        assert m.figures.value(row) == pytest.approx(whole.value(row), abs=1e-12), row


@pytest.mark.parametrize("name", sorted(CUTS))
def test_case_cut_output_is_refused_by_the_box_search(name, monkeypatch):
    """The box search reads NF from sp's band.txt (not the noise bench's): a cut band.txt
    leaves NF without a figure too, a cut noise.txt is not the search's input. Its op
    proxy is not in the case."""
    path, rows, _ = CUTS[name]
    monkeypatch.setattr(bx, "read_op_raw", lambda p: {})
    monkeypatch.setattr(bx, "wake_proxy_s", lambda *a: 0.0)
    r = bx.measure_cell(_case() / name, S, TT, (), ())
    want = {"sp/band.txt": set(rows) | {"nf_db"}, "noise/noise.txt": set()}.get(path, set(rows))
    assert set(r.refused) == want, r.refused
    assert all(r.figures.value(x) is None for x in want)
    doc = bx.to_json("lna_c", S, "all", (TT,), {TT.name: r})
    refusals = [x for x in bx.problems(S, doc, "box.json") if "output refused" in x]
    assert len(refusals) == len(want) and all(path in x for x in refusals), refusals


def test_case_wakeup_whole_and_cut():
    whole = read_wakeup(_case() / "wakeup_whole" / "wakeup", S, 1.14)
    assert whole.refused == "" and whole.wakeup_s == pytest.approx(35.93e-9, abs=0.01e-9)
    assert abs(whole.wakeup_s - 36.03e-9) < 0.5e-9           # the independent 1 us bench
    cut = read_wakeup(_case() / "wakeup_to_90ns" / "wakeup", S, 1.14)
    assert cut.wakeup_s is None
    assert "wakeup_to_90ns/wakeup/tran.txt" in cut.refused and "ends at 89.995 ns, before 160 ns" in cut.refused


# ---- (b) the coverage gate ---------------------------------------------------------

def _grid(w) -> np.ndarray:
    return np.linspace(w.f_low_hz, w.f_high_hz, w.points)


@pytest.mark.parametrize("wname", ["band", "stability"])
def test_coverage_each_side_and_kind(wname):
    w = getattr(S, wname)
    g = _grid(w)
    step = g[1] - g[0]
    y = np.linspace(1.0, 2.0, len(g))

    def cov(f):
        return window_coverage(f, w.f_low_hz, w.f_high_hz, w.points)
    assert cov(g) == ""                                                   # the grid: covers
    outside = np.concatenate([[w.f_low_hz * 0.9], g, [w.f_high_hz * 1.1]])
    assert cov(outside) == ""                                             # samples outside: ignored
    assert "lacks 1" in cov(g[1:]) and f"{g[0] / 1e9:.6g}" in cov(g[1:])          # low edge
    assert "lacks 1" in cov(g[:-1]) and f"{g[-1] / 1e9:.6g}" in cov(g[:-1])       # high edge
    mid = len(g) // 2
    assert "lacks 1" in cov(np.delete(g, mid)) and f"{g[mid] / 1e9:.6g}" in cov(np.delete(g, mid))
    extra = np.sort(np.append(g, g[mid] + step / 2))
    assert "has 1 frequencies the window's grid does not" in cov(extra)
    assert "repeated" in cov(np.insert(g, mid, g[mid]))
    swapped = g.copy()
    swapped[[mid, mid + 1]] = swapped[[mid + 1, mid]]
    assert "out of order" in cov(swapped)
    inside, past = g.copy(), g.copy()
    inside[mid] += 0.9e-4 * step                                          # wrdata's digits: still the point
    past[mid] += 1.1e-4 * step                                            # another frequency
    assert cov(inside) == "" and "lacks 1" in cov(past)
    # the reduction refuses each, and reads the grid's worst both ways
    assert window_worst(g, y, w.f_low_hz, w.f_high_hz, "min", w.points) == 1.0
    assert window_worst(g[::-1][::-1], y[::-1], w.f_low_hz, w.f_high_hz, "min", w.points) == 1.0
    assert window_worst(g, y, w.f_low_hz, w.f_high_hz, "max", w.points) == 2.0
    assert window_worst(g, y[::-1], w.f_low_hz, w.f_high_hz, "max", w.points) == 2.0
    for f, yy in ((g[1:], y[1:]), (g[:-1], y[:-1]), (np.delete(g, mid), np.delete(y, mid)),
                  (np.insert(g, mid, g[mid]), np.insert(y, mid, y[mid]))):
        with pytest.raises(WindowError):
            window_worst(f, yy, w.f_low_hz, w.f_high_hz, "min", w.points)
    nan = y.copy()
    nan[mid] = np.nan
    with pytest.raises(WindowError, match="no finite value"):
        window_worst(g, nan, w.f_low_hz, w.f_high_hz, "max", w.points)
    with pytest.raises(WindowError, match="no sample"):
        window_worst(g + 100e9, y, w.f_low_hz, w.f_high_hz, "max", w.points)
    # without the grid's count, both edges are still required
    with pytest.raises(WindowError, match="edge"):
        window_worst(g[:-1], y[:-1], w.f_low_hz, w.f_high_hz, "max")


# ---- (c) the enable step ---------------------------------------------------------

def _tran(tmp_path: Path, keep) -> Path:
    """A synthetic enable step (gain rises 50 ns after the edge) with the rows `keep` selects."""
    src = _write_tran(tmp_path / "whole", S.wakeup.t_enable_s, 50e-9)
    lines = (src / "tran.txt").read_text().splitlines()
    out = tmp_path / "cut"
    out.mkdir(exist_ok=True)
    (out / "tran.txt").write_text("\n".join([lines[0]] + keep(lines[1:])) + "\n")
    return out


def test_wakeup_coverage_each_side(tmp_path):
    vdd = S.box.centre.vdd_v
    whole = read_wakeup(_tran(tmp_path, lambda r: r), S, vdd)
    assert whole.refused == "" and whole.wakeup_s == pytest.approx(50e-9, abs=2e-9)
    for keep, words in ((lambda r: r[:-1], "ends at 159.99 ns, before 160 ns"),   # one step short of the end
                        (lambda r: r[1:], "starts at 0.01 ns"),                  # first row gone
                        (lambda r: r[:5000] + r[5003:], "a gap of 0.04 ns"),     # rows cut out
                        (lambda r: r[:5000] + [r[4999]] + r[5000:], "does not rise")):
        got = read_wakeup(_tran(tmp_path, keep), S, vdd)
        assert got.wakeup_s is None and words in got.refused and "cut/tran.txt" in got.refused, got.refused


def test_wakeup_bench_shorter_than_the_row_is_refused():
    """A bench that stops at 140 ns ends before the enable's half-supply crossing (10 ns +
    0.1 ns / 2) + limit 100 + final window 40 ns (the spec loader refuses such a t_stop; a
    Spec built past it is held at read time too)."""
    short = replace(S, wakeup=replace(S.wakeup, t_stop_s=140e-9))
    assert (S.wakeup.t_enable_s, S.wakeup.t_rise_s, S.wakeup.final_window_s) == pytest.approx((10e-9, 0.1e-9, 40e-9))
    assert wakeup_end_s(short) == pytest.approx(150.05e-9) and wakeup_end_s(S) == pytest.approx(S.wakeup.t_stop_s)
    t = np.arange(0, 150e-9 + 1e-12, S.wakeup.t_step_s)
    assert "before 150.05 ns" in tran_coverage(t, short)
    t = np.arange(0, 150.05e-9 + 1e-12, S.wakeup.t_step_s)
    assert tran_coverage(t, short) == ""


# ---- (d) garbled files -------------------------------------------------------------

def test_garbled_and_doubled_files_are_refused(tmp_path):
    f = tmp_path / "band.txt"
    f.write_text(" frequency  NF\n 2.5e9 1.0\n 2.6e9\n")
    with pytest.raises(SimError, match="band.txt: a row that is not 2 numbers"):
        read_wrdata(f)
    f.write_text(" frequency  NF\n")
    with pytest.raises(SimError, match="no data row"):
        read_wrdata(f)
    op = tmp_path / "op"
    shutil.copytree(_case() / "whole" / "op", op)
    assert read_op(op, 1.2).idd_on_a > 0
    lines = (op / "op_on.txt").read_text().splitlines()
    (op / "op_on.txt").write_text("\n".join(lines + lines[1:]) + "\n")
    with pytest.raises(SimError, match="op_on.txt: 2 row"):
        read_op(op, 1.2)


# ---- (e) the flow ------------------------------------------------------------------

def test_refused_output_fails_the_check_and_the_misses_list(tmp_path, spec_figures):
    p = _build(tmp_path)
    assert flow.check("c", p).failures == []
    assert flow.misses_status(tmp_path)[1] == []
    doc = json.loads(p.figures.read_text())
    cell = CELLS[1]
    why = "runs/extracted/x/sp/stability.txt: does not cover 0.1-20 GHz (400 points): lacks 200"
    doc["views"]["extracted"][cell]["k_min"] = None
    doc["refused"] = {"extracted": {cell: {"k_min": why}}}
    p.figures.write_text(json.dumps(doc))
    r = flow.check("c", p)
    assert any(f.startswith(f"extracted / {cell} k_min: bench output refused") and why in f for f in r.failures)
    assert any("output refused" in x and why in x for x in r.lines)
    problems = flow.misses_status(tmp_path)[1]
    assert any("extracted" in x and cell in x and "k_min" in x and why in x for x in problems), problems


def test_refused_sample_is_recorded_and_fails(tmp_path, spec_figures):
    from heron.figures import Figures
    ok = Figures.from_dict(GOOD)
    why = "mc/mismatch/extracted/s0003/noise/noise.txt: lacks 1"
    samples = (McSample(1, ok), McSample(2, ok), McSample(3, replace(ok, nf_db=None), {"nf_db": why}))
    rec = view_record(SPEC, SPEC.box.centre, samples, ok, {})
    assert sample_refusals(rec) == [f"seed 3 nf_db: {why}"]
    p = _build(tmp_path)
    kinds = {k: {"sort": "", "why": "", "views": {v: rec for v in flow.VIEWS}} for k in SPEC.montecarlo.ci_kinds}
    p.mc.write_text(json.dumps({"block": "lna_c", "kinds": kinds}))
    r = flow.check("c", p)
    assert any("seed 3 nf_db" in f and why in f for f in r.failures), r.failures
    assert any("seed 3 nf_db" in x for x in flow.misses_status(tmp_path)[1])


def test_spiral_twoport_cut_is_refused(tmp_path):
    """The spirals' two-port comparison (extracted against schematic, point by point) reads
    the same kind of output: a window cut short in both views would compare a part of it."""
    from types import SimpleNamespace

    from heron import spirals
    from heron.spiral_benches import TWOPORT_F_HIGH_HZ, TWOPORT_F_LOW_HZ, TWOPORT_POINTS
    probe = SimpleNamespace(ports=("p1", "p2", "vss"), sections=(("p1", "p2"),))
    f = np.linspace(TWOPORT_F_LOW_HZ, TWOPORT_F_HIGH_HZ, TWOPORT_POINTS)
    names = ["frequency"] + [f"S_{i}_{j}" for i in (1, 2) for j in (1, 2) for _ in (0, 1)]

    def write(ff):
        cols = [ff] + [np.full_like(ff, 0.1)] * 8
        np.savetxt(tmp_path / "sp.txt", np.column_stack(cols), fmt=" %.8e",
                   header="".join(f" {n:<15}" for n in names), comments="")
    write(f)
    assert spirals.twoports(probe, tmp_path)[0].s.shape == (TWOPORT_POINTS, 2, 2)
    write(f[:-1])
    with pytest.raises(SimError, match="sp.txt: does not cover 0.1-20 GHz .* lacks 1"):
        spirals.twoports(probe, tmp_path)
