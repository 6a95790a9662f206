"""The misses list: every unbuilt deliverable and every binding figure not met,
held to the committed MISSES.md both ways, with a ratchet on listed figures.

Builds are faked in a temporary folder (figures.json at the corner box's
verification cells, faults.json, mc.json); the inventory is the committed
spec/deliverables.toml, the checks' files (held_by) are the repository's.
"""
from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT, clean_drc_record, clean_lvs_record, fake_box, inventory_without_records
from heron import flow
from heron import misses as ml
from heron.deliverables import MC_RUNS_MAX, MC_RUNS_MIN, UNSEARCHED, load_inventory, status
from heron.spec import load_spec
from heron.units import InputError

S = load_spec(ROOT / "spec" / "spec.toml")
# no out-of-reach record in reach: these fake builds test the list itself (tests/test_attempts.py
# has the records)
INV = inventory_without_records()
#: the verification cells of the builds faked here: the typical cell first, then the named
#: corners' cells (figures.json "cells", as the box names them)
CENTRE = S.box.centre.name
CELLS = [c.cell for c in S.corners]


def _good() -> dict:
    """Every row just comfortably inside its limit."""
    g = {r.name: (r.limit + 1 if r.kind in ("min", "window_min") else r.limit - 1) for r in S.rows}
    g["iip3_dbm"] = None
    return g


def _figures(root: Path, key: str, views=("schematic", "extracted"), tweak: dict | None = None,
             measured=None) -> None:
    """figures.json verified at CELLS; the views hold the cells `measured` (default: all)."""
    d = root / "build" / key
    d.mkdir(parents=True, exist_ok=True)
    names = measured or CELLS
    doc = {"cells": CELLS, "views": {v: {c: dict(_good(), **(tweak or {})) for c in names} for v in views}}
    (d / "figures.json").write_text(json.dumps(doc))


def _status(root: Path):
    return status(INV, S, root, repo=ROOT)


def _keys(entries, block=None):
    return {e.key for e in entries if block is None or e.block == block}


def _roundtrip(tmp_path: Path, entries) -> list:
    f = tmp_path / "MISSES.md"
    f.write_text(ml.markdown(entries, INV))
    return ml.read(f)


# ---- what is listed ------------------------------------------------------------

def test_empty_build_lists_every_deliverable(tmp_path):
    entries, problems = _status(tmp_path)
    assert problems == []
    assert all(e.state == "not built" for e in entries)
    for name in ("lna_a", "lna_b", "lna_c"):
        rows = [e for e in entries if e.block == name and e.item in {r.name for r in S.binding_rows}]
        # no box searched yet: each binding row once per view, at the worst cells still to be found
        assert sorted((e.view, e.item) for e in rows) == sorted(
            (v, r.name) for v in ("schematic", "extracted") for r in S.binding_rows), name
        assert {e.corner for e in rows} == {UNSEARCHED}, name
        items = {e.item for e in entries if e.block == name}
        for label in ("corner box search", "LEF", "Verilog-A model", "datasheet", "DRC", "LVS", "IIP3 two-tone bench",
                      "Monte Carlo 20-60 runs", "post-layout re-simulation", "fault: en_open",
                      "fault: m1_spacing"):
            assert label in items, (name, label)
    a = {e.item for e in entries if e.block == "lna_a"}
    assert {"fault: rf_third", "fault: l2_short", "spirals: layout, LVS, lumped model"} <= a
    assert ("-", "-", "-", "comparison table") in _keys(entries)
    nxt = [e for e in entries if e.section == "next"]
    assert nxt and all(e.block == "ota_tia" for e in nxt)
    assert any("CMFB" in e.item for e in nxt)


def test_measured_rows_replace_unbuilt_ones(tmp_path):
    _figures(tmp_path, "c", views=("schematic",))
    entries, _ = _status(tmp_path)
    c = [e for e in entries if e.block == "lna_c" and e.item == "s21_db"]
    assert {e.view for e in c} == {"extracted"}               # schematic measured and met
    assert all(e.state == "not built" for e in c)
    _figures(tmp_path, "c", tweak={"s21_db": S.row("s21_db").limit - 0.001})
    entries, _ = _status(tmp_path)
    c = [e for e in entries if e.block == "lna_c" and e.item == "s21_db"]
    assert len(c) == 2 * len(CELLS) and all(e.state == "miss" for e in c)
    assert {e.corner for e in c} == set(CELLS)


def test_a_missing_cell_stays_unbuilt(tmp_path):
    _figures(tmp_path, "c", measured=[CENTRE])
    entries, _ = _status(tmp_path)
    left = {(e.view, e.corner) for e in entries if e.block == "lna_c" and e.item == "nf_db"}
    assert left == {(v, c) for v in ("schematic", "extracted") for c in CELLS if c != CENTRE}
    assert all(e.state == "not built" for e in entries if e.block == "lna_c" and e.item == "nf_db")


def test_figures_without_verification_cells_stay_unbuilt(tmp_path):
    """A figures.json that names no cells (run before the box, or cut short) builds no row."""
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    (d / "figures.json").write_text(json.dumps({"views": {"schematic": {"tt": _good()}}}))
    entries, _ = _status(tmp_path)
    c = [e for e in entries if e.block == "lna_c" and e.item in {r.name for r in S.binding_rows}]
    assert len(c) == 2 * len(S.binding_rows) and {(e.corner, e.state) for e in c} == {(UNSEARCHED, "not built")}
    assert ("extracted", "post-layout re-simulation") in {(e.view, e.item) for e in entries if e.block == "lna_c"}


# ---- held to the committed list ---------------------------------------------

def test_roundtrip_passes(tmp_path):
    _figures(tmp_path, "c", tweak={"nf_db": S.row("nf_db").limit + 0.3})
    entries, _ = _status(tmp_path)
    assert ml.compare(entries, _roundtrip(tmp_path, entries), INV, S).failures == []


def test_out_of_date_either_way_fails(tmp_path):
    _figures(tmp_path, "c", tweak={"nf_db": S.row("nf_db").limit + 0.3})
    entries, _ = _status(tmp_path)
    listed = _roundtrip(tmp_path, entries)
    # a new miss not listed
    fewer = [x for x in listed if not (x.key[0] == "lna_c" and x.key[2] == CENTRE and x.key[3] == "nf_db")]
    f = ml.compare(entries, fewer, INV, S).failures
    assert len(f) == 2 and all("not in MISSES.md" in x for x in f)
    # a listed miss now met
    _figures(tmp_path, "c")
    now, _ = _status(tmp_path)
    f = ml.compare(now, listed, INV, S).failures
    assert len(f) == 2 * len(CELLS) and all("now built and met" in x for x in f)
    # an unbuilt item now built (the LEF appears)
    (tmp_path / "build" / "c" / "lna_c.lef").write_text("VERSION 5.8 ;\n")
    later, _ = _status(tmp_path)
    f = ml.compare(later, _roundtrip(tmp_path, now), INV, S).failures
    assert f == [x for x in f if "LEF" in x] and len(f) == 1
    # an unbuilt row now measured as a miss: the state changed
    _figures(tmp_path / "b", "a")
    a_unbuilt, _ = _status(tmp_path / "b")
    _figures(tmp_path / "b", "a", tweak={"s11_db": S.row("s11_db").limit + 1})
    a_miss, _ = _status(tmp_path / "b")
    f = ml.compare(a_miss, _roundtrip(tmp_path, a_unbuilt), INV, S).failures
    assert f and all("not in MISSES.md" in x for x in f)
    _figures(tmp_path / "c", "a", measured=[CENTRE])
    partly, _ = _status(tmp_path / "c")
    f = ml.compare(a_miss, _roundtrip(tmp_path, partly), INV, S).failures
    assert any("listed as not built" in x and "now miss" in x for x in f)


@pytest.mark.parametrize("row,recorded,now,fails", [
    # S21 (a minimum, dB): 0.1 dB lower than recorded fails, 0.01 dB passes, higher passes
    ("s21_db", 1.0, 0.9, True), ("s21_db", 1.0, 0.99, False), ("s21_db", 1.0, 1.1, False),
    # NF (a maximum, dB): 0.1 dB higher fails, 0.01 dB passes
    ("nf_db", 8.0, 8.1, True), ("nf_db", 8.0, 8.01, False), ("nf_db", 8.0, 7.9, False),
    # power (a maximum, mW): 1.5 % higher fails, 0.5 % passes
    ("pdc_mw", 6.4, 6.4 * 1.015, True), ("pdc_mw", 6.4, 6.4 * 1.005, False),
    # wake-up (a maximum, ns): 1.5 % longer fails, 0.5 % passes
    ("wakeup_ns", 110.0, 111.15, True), ("wakeup_ns", 110.0, 110.5, False),
    # K (a strict minimum, no unit): 1.5 % lower fails, 0.5 % passes
    ("k_min", 0.9, 0.9 * 0.985, True), ("k_min", 0.9, 0.9 * 0.995, False),
])
def test_ratchet(tmp_path, row, recorded, now, fails):
    _figures(tmp_path, "c", tweak={row: recorded})
    rec, _ = _status(tmp_path)
    listed = _roundtrip(tmp_path, rec)
    _figures(tmp_path, "c", tweak={row: now})
    got, _ = _status(tmp_path)
    assert {e.key for e in got} == {e.key for e in rec}
    cmp = ml.compare(got, listed, INV, S)
    assert bool(cmp.failures) is fails, cmp.failures
    if fails:
        assert all("worse than the recorded" in f for f in cmp.failures)
    better = (now > recorded) == (S.row(row).kind in ("min", "window_min"))
    if better and abs(now - recorded) > INV.ratchet.tolerance(S.row(row).unit, recorded):
        assert cmp.improved and all("better than the recorded" in x for x in cmp.improved)


def test_ratchet_lost_figure_fails(tmp_path):
    _figures(tmp_path, "c", tweak={"wakeup_ns": 120.0})
    rec, _ = _status(tmp_path)
    listed = _roundtrip(tmp_path, rec)
    _figures(tmp_path, "c", tweak={"wakeup_ns": None})
    got, _ = _status(tmp_path)
    f = ml.compare(got, listed, INV, S).failures
    assert f and all("no figure now" in x for x in f)


def test_recorded_values_keep_enough_digits(tmp_path):
    _figures(tmp_path, "c", tweak={"s21_db": -0.72082237})
    rec, _ = _status(tmp_path)
    vals = [x.value for x in _roundtrip(tmp_path, rec) if x.state == "miss"]
    assert len(vals) == 2 * len(CELLS)
    assert vals == pytest.approx([-0.72082237] * len(vals), abs=1e-5)


def test_a_searched_box_is_built_and_a_box_missing_a_cell_is_a_problem(tmp_path):
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    box = fake_box(S, CELLS)
    (d / "box.json").write_text(json.dumps(box))
    entries, problems = _status(tmp_path)
    assert problems == []
    assert "corner box search" not in {e.item for e in entries if e.block == "lna_c"}
    assert "corner box search" in {e.item for e in entries if e.block == "lna_a"}
    gone = next(c for c in box["figures"] if c not in CELLS)
    del box["figures"][gone]
    (d / "box.json").write_text(json.dumps(box))
    _, problems = _status(tmp_path)
    assert len(problems) == 1 and "lna_c" in problems[0] and gone in problems[0], problems


# ---- built but broken ----------------------------------------------------------

def test_fault_planted_but_not_caught_is_a_problem(tmp_path):
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    (d / "faults.json").write_text(json.dumps([{"fault": "en_open", "caught": True, "evidence": "x"},
                                               {"fault": "m1_spacing", "caught": False, "evidence": "DRC 0"}]))
    entries, problems = _status(tmp_path)
    items = {e.item for e in entries if e.block == "lna_c"}
    assert "fault: en_open" not in items and "fault: m1_spacing" not in items
    assert "fault: pin_swap" in items
    assert problems == [p for p in problems if "m1_spacing" in p and "NOT caught" in p] and len(problems) == 1


@pytest.mark.parametrize("runs,problem", [(MC_RUNS_MIN - 1, True), (MC_RUNS_MIN, False),
                                          (MC_RUNS_MAX, False), (MC_RUNS_MAX + 1, True), (0, True)])
def test_monte_carlo_run_count(tmp_path, runs, problem):
    """One view of every CI kind built with `runs` samples (no sample misses): the other view
    stays unbuilt, and a count outside 20-60 is a problem (tests/test_mc.py has the rest)."""
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    rec = {"runs": runs, "rows": {}}
    (d / "mc.json").write_text(json.dumps(
        {"kinds": {k: {"views": {"schematic": rec}} for k in S.montecarlo.ci_kinds}}))
    entries, problems = status(INV, S, tmp_path, repo=ROOT)
    items = {(e.view, e.item) for e in entries if e.block == "lna_c"}
    assert ("schematic", "Monte Carlo 20-60 runs") not in items
    assert ("extracted", "Monte Carlo 20-60 runs") in items
    assert bool(problems) is problem


def test_built_item_without_its_check_is_a_problem(tmp_path):
    inv = replace(INV, items=tuple(replace(i, held_by="tests/test_nothing_here.py") if i.label == "LEF" else i
                                   for i in INV.items))
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    (d / "lna_c.lef").write_text("VERSION 5.8 ;\n")
    _, problems = status(inv, S, tmp_path, repo=ROOT)
    assert len(problems) == 1 and "test_nothing_here.py" in problems[0] and "lna_c" in problems[0]


@pytest.mark.parametrize("failures,problem", [([], False), (["LVS: coil l1 ..."], True)])
def test_a_built_file_that_records_failures_is_a_problem(tmp_path, failures, problem):
    d = tmp_path / "build" / "a"
    d.mkdir(parents=True)
    (d / "spirals.json").write_text(json.dumps({"failures": failures}))
    entries, problems = _status(tmp_path)
    assert not any(e.item == "spirals: layout, LVS, lumped model" for e in entries)
    assert bool(problems) is problem and (not problem or "coil l1" in problems[0])


# ---- the inventory and the committed list ---------------------------------------

def test_inventory_names_every_planted_fault_of_the_built_blocks():
    for key in flow.BLOCKS:
        b = flow.block(key)
        declared = {f.name for f in b.planted_faults}
        listed = {i.fault for i in INV.items if i.kind == "fault" and key in i.blocks}
        assert declared == listed, key
        assert INV.name(key) == b.name


def test_committed_misses_list_reads_and_names_known_blocks():
    listed = ml.read(ROOT / "MISSES.md")
    names = {n for _, n in INV.blocks} | {"-"}
    assert listed and all(x.key[0] in names for x in listed)
    assert any(x.section == "next" for x in listed)           # the next release is printed


@pytest.mark.parametrize("edit,message", [
    (lambda t: t.replace('kind = "rows"', 'kind = "rowz"', 1), "kind: 'rowz' unknown"),
    (lambda t: t.replace('blocks = ["a", "b", "c"]', 'blocks = ["a", "x"]', 1), "'x' is not in [blocks]"),
    (lambda t: t.replace('views = ["schematic", "extracted"]', 'views = ["layout"]', 1), "'layout'"),
    (lambda t: t.replace('label = "LEF"\n', ''), "missing field 'label'"),
    (lambda t: t.replace('section = "release"', 'section = "later"', 1), "use release or next"),
    (lambda t: t.replace("db = 0.05", "db = 2"), "[ratchet] db"),
    (lambda t: t.replace('fault = "l2_short"\n', ''), "kind fault needs"),
    (lambda t: t.replace('held_by = "tests/test_lef.py"', 'held_by = "tests/test_lef.py"\ncolour = "red"'),
     "unknown field(s) colour"),
])
def test_inventory_errors_name_the_file_and_the_fix(tmp_path, edit, message):
    f = tmp_path / "deliverables.toml"
    f.write_text(edit((ROOT / "spec" / "deliverables.toml").read_text()))
    with pytest.raises(InputError) as e:
        load_inventory(f)
    assert message in str(e.value) and str(f) in str(e.value)


def test_misses_file_errors_name_the_line(tmp_path):
    f = tmp_path / "MISSES.md"
    f.write_text("## First release\n\n| lna_c | tt | s21_db | 1 |\n")
    with pytest.raises(ValueError, match=r"MISSES.md:3: not a misses row"):
        ml.read(f)
    f.write_text("## Later\n")
    with pytest.raises(ValueError, match="unknown heading"):
        ml.read(f)


@pytest.mark.parametrize("drc,lvs,built", [
    ({"violations": 0}, {"match": True}, {"DRC", "LVS"}),
    ({"violations": 1, "by_rule": {"M1.b": 1}}, {"match": True}, {"LVS"}),           # one item: not built
    ({"violations": 44, "by_rule": {"Ant.b_TopMetal1": 44}}, {"match": True}, {"LVS"}),
    ({"violations": 0}, {"match": False, "reasons": ["pin rfin swapped"]}, {"DRC"}),  # a mismatch: not built
    ({"violations": 0, "decks": ["main"]}, {"match": True}, {"LVS"}),                # decks missing: not built
])
def test_drc_and_lvs_count_as_built_only_when_they_pass(tmp_path, drc, lvs, built):
    d = tmp_path / "build" / "c"
    d.mkdir(parents=True)
    (d / "drc.json").write_text(json.dumps(clean_drc_record(**drc)))
    (d / "lvs.json").write_text(json.dumps(clean_lvs_record(**lvs)))
    entries, problems = _status(tmp_path)
    unbuilt = {e.item for e in entries if e.block == "lna_c" and e.state == "not built"}
    assert {"DRC", "LVS"} - unbuilt == built


# A row's worst over its cells, listed and now, when its worst cell moves: the least value
# of a minimum row, the greatest of a maximum row. Each case's cells are unequal and differ
# between the listed build and the next (every key changes), so only the worst over the
# cells can judge it; picking the other end reverses each verdict.
@pytest.mark.parametrize("row,was,now,fails", [
    # S21, a minimum: the least falls 1.0 -> 0.5 (the greatest rises 3.0 -> 3.5)
    ("s21_db", (1.0, 3.0), (0.5, 3.5), True),
    # ... the least rises 1.0 -> 1.5 (the greatest falls 3.0 -> 2.0)
    ("s21_db", (1.0, 3.0), (1.5, 2.0), False),
    # NF, a maximum: the greatest rises 9.0 -> 9.5 (the least falls 8.5 -> 8.0)
    ("nf_db", (8.5, 9.0), (8.0, 9.5), True),
    # ... the greatest falls 9.0 -> 8.8 (the least rises 8.5 -> 8.7)
    ("nf_db", (8.5, 9.0), (8.7, 8.8), False),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_worst_over_its_cells_when_the_worst_cell_moves(row, was, now, fails, reverse):
    from heron.deliverables import Entry
    a, b, c, d = [x.name for x in S.box.vertices()][:4]
    listed = [ml.Listed("release", ("lna_c", "schematic", cell, row), "miss", v) for cell, v in zip((a, b), was)]
    entries = [Entry("release", "lna_c", "schematic", cell, row, "miss", value=v) for cell, v in zip((c, d), now)]
    if reverse:
        listed, entries = listed[::-1], entries[::-1]
    moved = [f for f in ml.compare(entries, listed, INV, S).failures if "the worst over its cells" in f]
    if fails:
        sense = min if S.row(row).sense == "min" else max
        assert len(moved) == 1 and f"is {sense(now):.6g}" in moved[0] and f"recorded {sense(was):.6g}" in moved[0], moved
    else:
        assert moved == []
