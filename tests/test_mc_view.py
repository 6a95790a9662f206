"""A Monte Carlo record is of its own view: the check step holds each kind and view's
samples to that view's nominal (figures.json's typical cell) and to the build's netlist
of that view (heron.montecarlo: centring_problems, netlist_problems).

(a) The shared case c-mc-view (block C, commit 814216e, CI's 20 samples of each kind on
    both views): mc_whole.json with the build's figures.json is accepted;
    mc_extracted_is_schematic.json, the record of a copy whose Monte Carlo step ran the
    schematic netlist for both views, is refused for the extracted view of both kinds
    (S11 24.6 sigma off the extracted nominal in the mismatch kind, 6.9 in the process
    kind) and for nothing of the schematic view. The netlist beside the copy's
    extracted sample is one text in all three benches; a record naming it as the
    extracted view's is refused against a build whose extracted netlist is another.
(b) The centring term by hand, on made-up records of both CI kinds and both views:
    each row of each kind and view alone just past CENTRE_SIGMAS on either side fails,
    naming that kind, view and row only; just inside passes; every row at once just
    inside passes.
(c) What cannot be judged fails: one sample, a row with one figure, a nominal without a
    figure, an offset over a zero spread, no samples, a record whose nominal is not
    figures.json's, figures.json without the view.
(d) The netlist term: each kind and view alone naming the other view's netlist fails,
    naming it; a record naming no netlist and a build without the view's netlist fail.
(e) The check step on a made-up build: whole, it passes; without mc.json, without one
    kind and view, with the extracted view's records taken from the schematic's (the
    case's fault on this build), or with one row's samples moved off, it fails, naming
    the file, kind, view and row.
(f) The printed line names the largest offset of a kind and view, with its row, on
    unequal offsets in both orders.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from heron import flow
from heron import montecarlo as mc
from heron.figures import Figures
from heron.spec import load_spec
from test_single_item import _build, spec_figures  # noqa: F401 (fixture)

S = load_spec(ROOT / "spec" / "spec.toml")
CASE = ROOT.parent / "shared" / "cases" / "c-mc-view"
TT = S.box.centre.name
KINDS = S.montecarlo.ci_kinds
#: 20 standardised draws: mean 0 and sample sigma 1, exactly up to rounding
Z = np.linspace(-1.0, 1.0, 20)
Z = (Z - Z.mean()) / Z.std(ddof=1)
#: just past and just inside the centring bound
PAST, INSIDE = mc.CENTRE_SIGMAS * 1.001, mc.CENTRE_SIGMAS * 0.999


def _case(name: str) -> dict:
    assert CASE.is_dir(), f"{CASE} missing: copy the shared folder beside the project (CI does)"
    return json.loads((CASE / name).read_text())


# ---- (a) the case ------------------------------------------------------------------

def test_case_whole_record_is_accepted():
    assert mc.centring_problems(S, _case("mc_whole.json"), _case("figures.json")) == []


def test_case_extracted_samples_of_the_schematic_are_refused_naming_the_extracted_view():
    bad = mc.centring_problems(S, _case("mc_extracted_is_schematic.json"), _case("figures.json"))
    assert bad, "the copy's record was accepted"
    assert all(" extracted " in x for x in bad), bad
    assert not [x for x in bad if " schematic " in x], bad
    for kind in KINDS:
        s11 = [x for x in bad if x.startswith(f"Monte Carlo {kind} extracted s11_db:")]
        assert len(s11) == 1, (kind, bad)
        assert "from the extracted view's nominal -10.75" in s11[0], s11[0]
    assert "24.6 sigma" in next(x for x in bad if x.startswith("Monte Carlo mismatch extracted s11_db"))
    assert "6.87 sigma" in next(x for x in bad if x.startswith("Monte Carlo process extracted s11_db"))


def test_case_run_folder_netlist_is_refused_as_the_extracted_views():
    folder = CASE / "run_extracted_s0001"
    texts = {(folder / b / "lna_c.pex.spice").read_text() for b in ("sp", "noise", "op")}
    assert len(texts) == 1, "the sample's three benches ran different netlists"
    ran = texts.pop()
    rec = {"netlist": mc.netlist_record("lna_c.pex.spice", ran)}
    doc = {"kinds": {"mismatch": {"views": {"extracted": rec}}}}
    build = folder / "sp" / "lna_c.pex.spice"       # the very text: accepted
    assert mc.netlist_problems(doc, {"extracted": build}) == []
    bad = mc.netlist_problems(doc, {"extracted": CASE / "README.md"})     # any other text: refused
    assert len(bad) == 1 and bad[0].startswith("Monte Carlo mismatch extracted: its samples ran lna_c.pex"), bad


# ---- made-up records ---------------------------------------------------------------

def _nominal(view: str) -> Figures:
    """A typical cell meeting every row, other in each view."""
    base = {r.name: (r.limit + 1 if r.kind in ("min", "window_min") else r.limit - 1) for r in S.rows}
    base["ioff_ua"] = 0.004
    if view == "extracted":
        base = dict(base, s11_db=base["s11_db"] + 0.5, s21_db=base["s21_db"] - 0.3)
    return Figures.from_dict(base)


def _sigma(row: str, view: str) -> float:
    return 0.01 * abs(_nominal(view).value(row)) + 1e-4


def _record(view: str, moved: dict[str, float] | None = None, n: int = 20) -> dict:
    """One kind and view: n samples, each row's mean at the nominal plus moved[row] of its sigma."""
    nom = _nominal(view)
    z = Z if n == 20 else np.zeros(1) if n == 1 else np.linspace(-1, 1, n) / np.linspace(-1, 1, n).std(ddof=1)
    samples = []
    for i in range(n):
        f = nom.as_dict()
        for row in mc.MC_ROWS:
            sig = _sigma(row, view)
            f[row] = nom.value(row) + (moved or {}).get(row, 0.0) * sig + sig * z[i]
        samples.append(mc.McSample(1 + i, Figures.from_dict(f)))
    return mc.view_record(S, mc.mc_corner(S, S.montecarlo.kind(KINDS[0])), tuple(samples), nom, {})


def _doc(moved: dict[tuple[str, str], dict[str, float]] | None = None) -> dict:
    moved = moved or {}
    return {"kinds": {k: {"views": {v: _record(v, moved.get((k, v))) for v in flow.VIEWS}} for k in KINDS}}


def _figs() -> dict:
    return {"cells": [TT], "views": {v: {TT: _nominal(v).as_dict()} for v in flow.VIEWS}}


# ---- (b) the centring term ---------------------------------------------------------

def test_centred_records_pass():
    assert mc.centring_problems(S, _doc(), _figs()) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_every_row_just_inside_at_once_passes(sign):
    moved = {(k, v): {r: sign * INSIDE for r in mc.MC_ROWS} for k in KINDS for v in flow.VIEWS}
    assert mc.centring_problems(S, _doc(moved), _figs()) == []


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("view", flow.VIEWS)
@pytest.mark.parametrize("row", mc.MC_ROWS)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_one_row_of_one_kind_and_view_just_past_fails_alone(kind, view, row, sign):
    bad = mc.centring_problems(S, _doc({(kind, view): {row: sign * PAST}}), _figs())
    assert len(bad) == 1 and bad[0].startswith(f"Monte Carlo {kind} {view} {row}: the samples' mean"), bad
    assert f"{PAST:.3g} sigma" in bad[0] and f"the {view} view's nominal" in bad[0], bad[0]
    assert mc.centring_problems(S, _doc({(kind, view): {row: sign * INSIDE}}), _figs()) == []


# ---- (c) what cannot be judged -----------------------------------------------------

def _one_record(rec: dict, kind: str = "mismatch", view: str = "extracted") -> dict:
    doc = _doc()
    doc["kinds"][kind]["views"][view] = rec
    return doc


def test_one_sample_cannot_be_judged():
    bad = mc.centring_problems(S, _one_record(_record("extracted", n=1)), _figs())
    assert len(bad) == len(mc.MC_ROWS), bad
    assert all("cannot say" in x and "fewer than two of its 1 samples have a finite figure" in x for x in bad), bad


def test_a_row_with_one_figure_cannot_be_judged():
    rec = _record("extracted")
    for s in rec["samples"][1:]:
        s["figures"]["nf_db"] = None
    bad = mc.centring_problems(S, _one_record(rec), _figs())
    assert len(bad) == 1 and bad[0].startswith("Monte Carlo mismatch extracted nf_db: cannot say"), bad


@pytest.mark.parametrize("value", [None, float("nan")])
def test_a_nominal_without_a_figure_cannot_be_judged(value):
    figs = _figs()
    figs["views"]["schematic"][TT]["k_min"] = value
    doc = _doc()
    for k in KINDS:
        doc["kinds"][k]["views"]["schematic"]["nominal"]["k_min"] = value
    # as the files carry them: through JSON (a NaN is written as NaN and read back)
    figs, doc = json.loads(json.dumps(figs)), json.loads(json.dumps(doc))
    # the record's nominal is figures.json's own dict, so that only the row is judged here (two NaNs
    # read from two files compare unequal, which the nominal term refuses as well)
    for k in KINDS:
        doc["kinds"][k]["views"]["schematic"]["nominal"] = figs["views"]["schematic"][TT]
    bad = mc.centring_problems(S, doc, figs)
    assert sorted(bad) == sorted(f"Monte Carlo {k} schematic k_min: cannot say whether the samples centre on "
                                 f"the schematic view's nominal: the nominal has no finite figure ({value})"
                                 for k in KINDS)


def test_an_offset_over_a_zero_spread_fails_and_none_passes():
    nom = _nominal("extracted")
    same = tuple(mc.McSample(i, nom) for i in range(1, 21))
    rec = mc.view_record(S, S.box.centre, same, nom, {})
    assert mc.centring_problems(S, _one_record(rec), _figs()) == []
    for s in rec["samples"]:
        s["figures"]["s11_db"] += 1e-6
    bad = mc.centring_problems(S, _one_record(rec), _figs())
    assert len(bad) == 1 and "s11_db" in bad[0] and "inf sigma" in bad[0], bad


def test_no_samples_cannot_be_judged():
    rec = _record("extracted")
    del rec["samples"]
    bad = mc.centring_problems(S, _one_record(rec), _figs())
    assert len(bad) == len(mc.MC_ROWS) and all("fewer than two of its 0 samples" in x for x in bad), bad


def test_a_record_whose_nominal_is_not_figures_jsons_fails():
    rec = _record("extracted")
    rec["nominal"] = _nominal("schematic").as_dict()
    bad = mc.centring_problems(S, _one_record(rec, "process"), _figs())
    assert len(bad) == 1 and bad[0].startswith("Monte Carlo process extracted: the record's nominal is not"), bad


def test_figures_without_the_view_fails():
    figs = _figs()
    del figs["views"]["extracted"]
    bad = mc.centring_problems(S, _doc(), figs)
    assert sorted(bad) == sorted(
        f"Monte Carlo {k} extracted: figures.json has no typical cell ({TT}) of the extracted view to hold the "
        f"samples to; run the sim step, then the Monte Carlo" for k in KINDS)


# ---- (d) the netlist term ----------------------------------------------------------

def _netlists(tmp_path: Path) -> dict[str, Path]:
    out = {"schematic": tmp_path / "lna_c.spice", "extracted": tmp_path / "lna_c.pex.spice"}
    out["schematic"].write_text("* schematic\nXm1 a b c d sg13_lv_nmos w=2u l=0.13u\n")
    out["extracted"].write_text("* extracted\nXm1 a b c d sg13_lv_nmos w=2u l=0.13u\nC1 a 0 1f\n")
    return out


def _named(nets: dict[str, Path], swap: tuple[str, str] | None = None) -> dict:
    doc = _doc()
    for k in KINDS:
        for v in flow.VIEWS:
            ran = nets[{"schematic": "extracted", "extracted": "schematic"}[v] if (k, v) == swap else v]
            doc["kinds"][k]["views"][v]["netlist"] = mc.netlist_record(ran.name, ran.read_text())
    return doc


def test_each_view_naming_its_own_netlist_passes(tmp_path):
    nets = _netlists(tmp_path)
    assert mc.netlist_problems(_named(nets), nets) == []


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("view", flow.VIEWS)
def test_one_kind_and_view_naming_the_other_views_netlist_fails_alone(tmp_path, kind, view):
    nets = _netlists(tmp_path)
    bad = mc.netlist_problems(_named(nets, (kind, view)), nets)
    other = nets["extracted" if view == "schematic" else "schematic"].name
    assert len(bad) == 1 and bad[0].startswith(f"Monte Carlo {kind} {view}: its samples ran {other} "), bad
    assert f"not this build's {view} netlist {nets[view].name}" in bad[0], bad[0]


def test_a_record_naming_no_netlist_fails(tmp_path):
    nets = _netlists(tmp_path)
    doc = _named(nets)
    doc["kinds"]["process"]["views"]["schematic"]["netlist"] = None
    bad = mc.netlist_problems(doc, nets)
    assert len(bad) == 1 and bad[0].startswith("Monte Carlo process schematic: the record names no netlist"), bad


def test_a_build_without_the_views_netlist_fails(tmp_path):
    nets = _netlists(tmp_path)
    doc = _named(nets)
    nets["extracted"].unlink()
    bad = mc.netlist_problems(doc, nets)
    assert sorted(bad) == sorted(f"Monte Carlo {k} extracted: this build has no extracted netlist "
                                 f"({nets['extracted']}) to hold the samples to" for k in KINDS)


# ---- (e) the check step ------------------------------------------------------------

def _mc_failures(r) -> list[str]:
    return [f for f in r.failures if "mc.json" in f]


def test_the_check_step_passes_a_whole_record(tmp_path, spec_figures):
    p = _build(tmp_path)
    r = flow.check("c", p)
    assert r.failures == [], r.failures
    assert sum("samples' mean from the nominal: at most" in x for x in r.lines) == len(KINDS) * len(flow.VIEWS)


def test_the_check_step_fails_without_mc_json(tmp_path, spec_figures):
    p = _build(tmp_path)
    p.mc.unlink()
    r = flow.check("c", p)
    assert r.failures == [f"{p.mc} missing: the Monte Carlo is part of the check; run `python -m heron mc c`"]
    assert "FAIL" in r.summary


def test_the_check_step_fails_without_one_kind_and_view(tmp_path, spec_figures):
    p = _build(tmp_path)
    doc = json.loads(p.mc.read_text())
    del doc["kinds"]["process"]["views"]["extracted"]
    p.mc.write_text(json.dumps(doc))
    bad = _mc_failures(flow.check("c", p))
    assert len(bad) == 1 and "lacks the Monte Carlo of process extracted" in bad[0], bad


def test_the_check_step_fails_the_extracted_view_run_on_the_schematic_netlist(tmp_path, spec_figures):
    """The case's fault on a made-up build: the extracted records are the schematic's (the
    samples and the netlist they ran). The fake build's two views read alike, so the
    netlist term alone catches it here."""
    p = _build(tmp_path)
    doc = json.loads(p.mc.read_text())
    for k in KINDS:
        sch = doc["kinds"][k]["views"]["schematic"]
        doc["kinds"][k]["views"]["extracted"] = dict(sch, nominal=doc["kinds"][k]["views"]["extracted"]["nominal"])
    p.mc.write_text(json.dumps(doc))
    bad = _mc_failures(flow.check("c", p))
    assert sorted(x.split(":")[0] for x in bad) == sorted(f"Monte Carlo {k} extracted" for k in KINDS), bad
    assert all(f"its samples ran {p.spice.name}" in x and f"extracted netlist {p.pex.name}" in x for x in bad), bad


def test_the_check_step_fails_one_row_moved_off(tmp_path, spec_figures):
    p = _build(tmp_path)
    doc = json.loads(p.mc.read_text())
    for s in doc["kinds"]["mismatch"]["views"]["extracted"]["samples"]:
        s["figures"]["s11_db"] += 1.0
    p.mc.write_text(json.dumps(doc))
    bad = _mc_failures(flow.check("c", p))
    assert len(bad) == 1 and bad[0].startswith("Monte Carlo mismatch extracted s11_db: the samples' mean"), bad


# ---- (f) the printed line ----------------------------------------------------------

@pytest.mark.parametrize("far,near", [("s11_db", "nf_db"), ("nf_db", "s11_db")])
def test_the_printed_line_names_the_largest_offset(far, near):
    doc = {"kinds": {"mismatch": {"views": {"extracted": _record("extracted", {far: 2.0, near: -0.5})}}}}
    line = next(x for x in mc.summary_lines(S, doc) if "samples' mean from the nominal" in x)
    assert f"at most 2.00 sigma ({far})" in line, line
