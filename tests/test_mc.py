"""The fixed-seed Monte Carlo: repeatable draws, real spread, the nominal sections
reproducing the nominal figures, the statistics and the misses they give.

(a) real ngspice runs of block C's schematic at the typical cell of the corner
    box with the mismatch sections: the same seed twice gives identical figures,
    two seeds different ones; the nominal sections through the same code
    reproduce the typical cell of build/c/figures.json.
(b) build/c/mc.json (CI's short run, written by `make all`): the spec's sample
    count and seeds for every CI kind and both views, each sample's folder with
    its seed in conditions.json and in its decks, sigma of S21 and of the power
    above zero, each row's span over the verification cells of figures.json, each
    kind and view naming the build's netlist of that view and centring on its
    nominal (tests/test_mc_view.py holds both terms on each side), and
    within one sample sp's NF equal to the noise bench's (both benches saw the
    same draw).
(c) heron.montecarlo.row_stats on samples made up here: mean, sigma, the worst
    sample on the failing side of each row (the minimum of S21, the maximum of
    NF), the count of samples that fail, and a miss only where the nominal meets
    the row; one sample just past a limit among twenty, each side, is named.
(d) the misses list takes a Monte Carlo miss with its worst sample, in the view and
    kind that has it (tests/test_misses.py holds the run count to 20-60).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from heron import flow
from heron import montecarlo as mc
from heron.deliverables import load_inventory, status
from heron.figures import Figures
from heron.measure import nf_from_noise, read_sp
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
INV = load_inventory(ROOT / "spec" / "deliverables.toml")
MISMATCH = SPEC.montecarlo.kind("mismatch")
EPS = 1e-3


def _built() -> dict:
    p = flow.paths("c").mc
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make all` before the tests")
    return json.loads(p.read_text())


def _figures() -> dict:
    p = flow.paths("c").figures
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make all` before the tests")
    doc = json.loads(p.read_text())
    assert doc.get("cells"), f"{p} names no verification cells (written before the corner box): re-run `make all`"
    return doc


def _nominal(view: str = "schematic") -> Figures:
    """The typical cell's figures of build/c/figures.json."""
    return Figures.from_dict(flow.typical(_figures(), SPEC, view))


# ---- (a) real runs ---------------------------------------------------------------

@pytest.fixture(scope="module")
def samples(kit, tmp_path_factory):
    """Seeds 7, 7 again (another folder) and 8 of the mismatch kind, and the nominal sections."""
    b = flow.block("c")
    root = tmp_path_factory.mktemp("mc")
    corner = mc.mc_corner(SPEC, MISMATCH)
    net = b.spice()
    a = mc.run_samples(b.name, "schematic", net, SPEC, corner, "mismatch", (7, 8), root / "a")
    again = mc.run_samples(b.name, "schematic", net, SPEC, corner, "mismatch", (7,), root / "b")
    nominal = mc.run_samples(b.name, "schematic", net, SPEC, SPEC.box.centre, "nominal", (7,), root / "n")
    return {"7": a[0], "8": a[1], "7 again": again[0], "nominal": nominal[0], "root": root}


def test_the_same_seed_gives_identical_figures(samples):
    assert samples["7"].figures == samples["7 again"].figures


def test_two_seeds_give_different_figures(samples):
    f7, f8 = samples["7"].figures, samples["8"].figures
    for row in ("s21_db", "nf_db", "s11_db", "pdc_mw"):
        assert f7.value(row) != f8.value(row), row


def test_the_nominal_sections_reproduce_the_nominal_figures(samples):
    """The typical cell's own sections through the Monte Carlo's code (a seed, its own
    folders) give the typical cell of figures.json: the draw is the only difference."""
    got, want = samples["nominal"].figures, _nominal("schematic")
    for row in mc.MC_ROWS:
        assert got.value(row) == pytest.approx(want.value(row), rel=1e-6, abs=1e-9), row


def test_a_mismatch_deck_names_its_sections_and_seed(samples):
    folder = mc.sample_folder(samples["root"] / "a", "mismatch", "schematic", 8)
    for bench in ("sp", "noise", "op"):
        deck = (folder / bench / "deck.sp").read_text()
        assert ".option seed=8\n" in deck
        for lib in (MISMATCH.mos, MISMATCH.res, MISMATCH.cap):
            assert f" {lib}\n" in deck, (bench, lib)
        cond = json.loads((folder / bench / "conditions.json").read_text())
        assert cond["seed"] == 8 and cond["mc_kind"] == "mismatch"
        assert cond["corner"]["mos"] == MISMATCH.mos


# ---- (b) CI's run ------------------------------------------------------------------

def test_mc_json_holds_the_specs_run():
    doc, figs = _built(), _figures()
    n, s0 = SPEC.montecarlo.samples, SPEC.montecarlo.seed_base
    assert doc["seed_base"] == s0
    assert doc["corner"] == SPEC.box.centre.name, "the Monte Carlo's nominal is the box's typical cell"
    assert set(doc["kinds"]) == set(SPEC.montecarlo.ci_kinds)
    for kname, k in doc["kinds"].items():
        kind = SPEC.montecarlo.kind(kname)
        assert set(k["views"]) == set(flow.VIEWS)
        for view, rec in k["views"].items():
            assert rec["runs"] == n == len(rec["samples"]), (kname, view)
            assert rec["seeds"] == list(range(s0, s0 + n))
            assert rec["sections"] == {"mos": kind.mos, "res": kind.res, "cap": kind.cap}
            tt = SPEC.box.centre
            assert (rec["temp_c"], rec["vdd_v"]) == (tt.temp_c, tt.vdd_v)
            assert rec["nominal"] == _nominal(view).as_dict()
            # each row's span over the verification cells of the same view
            cells = [Figures.from_dict(figs["views"][view][c]) for c in figs["cells"]]
            for row, span in rec["corner_span"].items():
                vals = [f.value(row) for f in cells]
                want = None if any(v is None for v in vals) else [min(vals), max(vals)]
                assert span == (want if want is None else pytest.approx(want, abs=1e-12)), (kname, view, row)
            for row in ("s21_db", "pdc_mw"):
                assert rec["rows"][row]["sigma"] > 0, (kname, view, row)
            # the summary is the samples' own statistics
            s21 = np.array([x["figures"]["s21_db"] for x in rec["samples"]])
            assert rec["rows"]["s21_db"]["mean"] == pytest.approx(s21.mean())
            assert rec["rows"]["s21_db"]["worst"] == pytest.approx(s21.min())
    # each kind and view ran its own view's netlist and centres on its own nominal
    p = flow.paths("c")
    assert mc.netlist_problems(doc, {"schematic": p.spice, "extracted": p.pex}) == []
    assert mc.centring_problems(SPEC, doc, figs) == []


def test_each_sample_folder_records_its_seed():
    doc = _built()
    root = flow.paths("c").mc.with_suffix("")
    for kname, k in doc["kinds"].items():
        for view, rec in k["views"].items():
            for seed in rec["seeds"]:
                for bench in ("sp", "noise", "op"):
                    f = mc.sample_folder(root, kname, view, seed) / bench
                    assert json.loads((f / "conditions.json").read_text())["seed"] == seed
                    assert f".option seed={seed}\n" in (f / "deck.sp").read_text()


def test_a_samples_benches_see_the_same_draw():
    """sp's NF and the noise bench's NF (27 C, noiseless load) agree within 0.01 dB in
    each of three samples, while the samples' NF spread is wider than that."""
    doc = _built()
    root = flow.paths("c").mc.with_suffix("")
    rec = doc["kinds"]["mismatch"]["views"]["schematic"]
    tt = SPEC.box.centre
    nfs = []
    for seed in rec["seeds"][:3]:
        f = mc.sample_folder(root, "mismatch", "schematic", seed)
        band, _stab, nf_sp = read_sp(f / "sp")
        nf_t, _ = nf_from_noise(f / "noise", tt.temp_c, SPEC.z0_ohm)
        assert np.max(np.abs(nf_sp.y - nf_t.y)) < 0.01, seed
        nfs.append(nf_t.y)
    assert np.max(np.abs(nfs[0] - nfs[1])) > 0.01 or np.max(np.abs(nfs[0] - nfs[2])) > 0.01


# ---- (c) statistics ----------------------------------------------------------------

def _fig(**kw) -> Figures:
    base = {r.name: (r.limit + 1 if r.kind in ("min", "window_min") else r.limit - 1) for r in SPEC.rows}
    base.update(kw)
    return Figures.from_dict(base)


def _samples(values: dict[str, list[float]]) -> tuple[mc.McSample, ...]:
    n = len(next(iter(values.values())))
    return tuple(mc.McSample(100 + i, _fig(**{k: v[i] for k, v in values.items()})) for i in range(n))


def test_stats_mean_sigma_worst_and_fails():
    s21 = [20.0, 21.0, 22.0, 23.0]
    nf = [3.0, 3.5, 2.0, 2.5]
    st = {x.row: x for x in mc.row_stats(SPEC, _samples({"s21_db": s21, "nf_db": nf}), _fig())}
    assert st["s21_db"].mean == pytest.approx(21.5)
    assert st["s21_db"].sigma == pytest.approx(np.std(s21, ddof=1))
    assert (st["s21_db"].worst, st["s21_db"].worst_seed) == (20.0, 100)     # a minimum row: the lowest
    assert (st["nf_db"].worst, st["nf_db"].worst_seed) == (3.5, 101)        # a maximum row: the highest
    assert st["s21_db"].fails == 0 and not st["s21_db"].miss


def _one_past(row: str, value: float) -> dict:
    """Twenty samples well inside every limit but one, sample 107, at `value` on `row`."""
    r = SPEC.row(row)
    inside = r.limit + 1 if r.kind in ("min", "window_min") else r.limit - 1
    vals = [inside] * 20
    vals[7] = value
    return {row: vals}


def _edge_cases():
    out = []
    for row in ("s21_db", "nf_db", "s11_db", "pdc_mw", "k_min", "delta_max"):
        r = SPEC.row(row)
        sign = -1 if r.kind in ("min", "window_min") else 1
        past = r.limit + sign * EPS
        inside = r.limit - sign * EPS
        out += [(row, past, True), (row, inside, False)]
        if r.strict:
            out.append((row, r.limit, True))            # K = 1 and |Delta| = 1 fail
    return out


@pytest.mark.parametrize("row,value,missed", _edge_cases(), ids=lambda x: str(x))
def test_one_sample_past_a_limit_among_twenty_is_a_miss(row, value, missed):
    st = {x.row: x for x in mc.row_stats(SPEC, _samples(_one_past(row, value)), _fig())}[row]
    assert st.miss is missed and st.fails == (1 if missed else 0)
    if missed:
        assert (st.worst, st.worst_seed) == (value, 107)


def test_a_row_the_nominal_misses_is_not_a_monte_carlo_miss():
    r = SPEC.row("nf_db")
    st = {x.row: x for x in mc.row_stats(SPEC, _samples(_one_past("nf_db", r.limit + 1)),
                                         _fig(nf_db=r.limit + 0.5))}["nf_db"]
    assert st.fails == 1 and not st.nominal_passes and not st.miss


def test_a_sample_without_a_figure_fails():
    st = {x.row: x for x in mc.row_stats(SPEC, _samples({"s21_db": [20.0, None, 21.0]}), _fig())}["s21_db"]
    assert st.fails == 1 and st.miss and st.mean == pytest.approx(20.5)


# ---- (d) the misses list -------------------------------------------------------------

def _fake_build(root: Path, runs: int, miss_row: str | None = None) -> None:
    """figures.json with every row inside at the named corners' cells, and mc.json of `runs`
    samples of every CI kind."""
    d = root / "build" / "c"
    d.mkdir(parents=True, exist_ok=True)
    good = _fig().as_dict()
    cells = [c.cell for c in SPEC.corners]
    (d / "figures.json").write_text(json.dumps(
        {"cells": cells, "views": {v: {c: good for c in cells} for v in flow.VIEWS}}))
    vals = _one_past(miss_row, SPEC.row(miss_row).limit + 0.5 * (1 if SPEC.row(miss_row).kind.endswith("max") else -1)) \
        if miss_row else {"s21_db": [SPEC.row("s21_db").limit + 1] * 20}
    vals = {k: (v * ((runs // len(v)) + 1))[:runs] for k, v in vals.items()}
    corner = mc.mc_corner(SPEC, MISMATCH)
    rec = mc.view_record(SPEC, corner, _samples(vals), _fig())
    doc = {"kinds": {k: {"views": {v: rec for v in flow.VIEWS}} for k in SPEC.montecarlo.ci_kinds}}
    (d / "mc.json").write_text(json.dumps(doc))


def _c_entries(root: Path):
    entries, problems = status(INV, SPEC, root, repo=ROOT)
    return [e for e in entries if e.block == "lna_c"], problems


def test_a_monte_carlo_miss_is_listed_with_its_worst_sample(tmp_path):
    _fake_build(tmp_path, 20, miss_row="s11_db")
    entries, problems = _c_entries(tmp_path)
    mcm = [e for e in entries if e.corner.startswith("mc_")]
    assert problems == []
    assert {(e.view, e.corner, e.item, e.state) for e in mcm} == {
        (v, f"mc_{k}", "s11_db", "miss") for v in flow.VIEWS for k in SPEC.montecarlo.ci_kinds}
    assert all(e.value == pytest.approx(SPEC.row("s11_db").limit + 0.5) for e in mcm)
    assert not any(e.item == "Monte Carlo 20-60 runs" for e in entries)     # built


def test_no_miss_no_entry(tmp_path):
    _fake_build(tmp_path, 20)
    entries, problems = _c_entries(tmp_path)
    assert problems == [] and not [e for e in entries if e.corner.startswith("mc_")]


def test_a_missing_kind_or_view_is_not_built(tmp_path):
    _fake_build(tmp_path, 20)
    p = tmp_path / "build" / "c" / "mc.json"
    doc = json.loads(p.read_text())
    for k in doc["kinds"].values():
        del k["views"]["extracted"]
    p.write_text(json.dumps(doc))
    entries, _ = _c_entries(tmp_path)
    assert [(e.view, e.state) for e in entries if e.item == "Monte Carlo 20-60 runs"] == [("extracted", "not built")]


def test_a_miss_in_one_view_of_one_kind_is_listed_there_only(tmp_path):
    """One sample of one kind misses S11 on the extracted view only: one entry, named by
    view and kind; the same sample just inside the limit gives none."""
    r = SPEC.row("s11_db")
    for value, listed in ((r.limit + EPS, True), (r.limit - EPS, False)):
        _fake_build(tmp_path, 20)
        p = tmp_path / "build" / "c" / "mc.json"
        doc = json.loads(p.read_text())
        kind = SPEC.montecarlo.ci_kinds[-1]
        bad = mc.view_record(SPEC, mc.mc_corner(SPEC, SPEC.montecarlo.kind(kind)),
                             _samples(_one_past("s11_db", value)), _fig())
        doc["kinds"][kind]["views"]["extracted"] = bad
        p.write_text(json.dumps(doc))
        entries, problems = _c_entries(tmp_path)
        got = [(e.view, e.corner, e.item, e.value) for e in entries if e.corner.startswith("mc_")]
        assert problems == []
        assert got == ([("extracted", f"mc_{kind}", "s11_db", value)] if listed else []), got


# ---- (e) the count CI's Monte Carlo record holds ----------------------------------

@pytest.mark.parametrize("argv,runs", [
    (["--samples", "19"], None), (["--samples", "61"], None), (["--samples", "5"], None),
    (["--samples", "20"], 20), (["--samples", "60"], 60), ([], SPEC.montecarlo.samples),
    (["--samples", "5", "--out", "OUT"], 5), (["--samples", "61", "--out", "OUT"], 61)])
def test_cis_monte_carlo_record_holds_the_specifications_count(monkeypatch, tmp_path, capsys, argv, runs):
    """`heron mc c --samples N` into mc.json (CI's record, which the misses list holds to
    20-60) is refused outside the specification's 20 to 60; --out (make mc) writes any count."""
    from heron import __main__ as cli
    got = []
    monkeypatch.setattr(flow, "montecarlo", lambda b, s, p, n, names, dest, *a, **k: got.append((n, dest)) or
                        {"kinds": {}})
    argv = [str(tmp_path / "x.json") if a == "OUT" else a for a in argv]
    rc = cli.main(["mc", "c", *argv])
    err = capsys.readouterr().err
    if runs is None:
        assert rc == 2 and got == [], err
        assert "--samples" in err and "20 to 60" in err and "--out" in err, err
    else:
        assert rc == 0 and [n for n, _ in got] == [runs], err


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_corner_span_is_lowest_then_highest(order):
    """[lowest, highest] of a row over unequal cells, whatever order the cells come in;
    a cell without the row's figure leaves no span."""
    from heron.figures import ROW_FIELDS
    vals = (-3.456, 0.2, 1.443)
    cells = {f"cell{i}": Figures(**dict(dict.fromkeys(ROW_FIELDS), s21_db=vals[i], pdc_mw=10 * vals[i]))
             for i in order}
    assert mc.corner_span(cells, "s21_db") == [-3.456, 1.443]
    assert mc.corner_span(cells, "pdc_mw") == [-34.56, 14.43]
    assert mc.corner_span(cells, "nf_db") is None
    assert mc.corner_span({}, "s21_db") is None
