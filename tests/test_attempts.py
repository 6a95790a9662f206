"""Out of reach: a row is marked so only by a record that holds against its attempts.

The record's gates, each just past and just inside: fewer than three attempts,
an analysis missing or without numbers, a best figure that is not the best of
the attempts (by value, and by the attempt named), an attempt that meets the row
at every cell of the corner box's search, an attempt that breaks a held row at
one cell, an attempt missing a cell (or its enable step's cell). Made-up figures
over the cells of spec [box] search (no simulator); the committed records are
held to CI's simulation of their attempts in test_committed_records_hold.
"""
from __future__ import annotations

import json
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from heron import attempts as at
from heron import flow
from heron.deliverables import out_of_reach
from heron.figures import Figures, ROW_FIELDS
from heron.spec import load_spec
from heron.units import InputError

S = load_spec(ROOT / "spec" / "spec.toml")
INV = flow.inventory()
TOL = INV.ratchet.tolerance
REACH = CASES / "reach"
#: the cells an attempt is simulated at (spec [box] search), the typical first
CELLS = [c.name for c in S.box.searched()]
CENTRE = S.box.centre.name
SS_HOT = S.corner("ss_hot").cell        # gain's worst cell in these made-up figures
FF_COLD = S.corner("ff_cold").cell
#: a vertex that is none of the named corners: the box holds every cell, not only those
OTHER = next(c for c in CELLS if c != CENTRE and not S.alias(c))


def _fig(**kw) -> Figures:
    base = dict.fromkeys(ROW_FIELDS)
    base.update(s21_db=5.0, nf_db=6.0, s11_db=-12.0, pdc_mw=5.0, wakeup_ns=30.0, k_min=1.5, delta_max=0.9)
    base.update(kw)
    return Figures(**base)


def _attempt(make, wakeup_cell: str = SS_HOT) -> at.AttemptFigures:
    """One attempt over every searched cell: make(cell) -> Figures."""
    return at.AttemptFigures({c: make(c) for c in CELLS}, wakeup_cell)


def _results(gain_worst: float = 9.0, tweak: dict | None = None) -> dict[str, at.AttemptFigures]:
    """Three attempts at every searched cell; gain's worst cell (ss_hot's) reads gain_worst."""
    out = {}
    for a, s21 in (("gain", 10.0), ("nf", 6.0), ("balanced", 7.0)):
        out[a] = _attempt(lambda c, s21=s21: _fig(s21_db=s21))
    out["gain"].cells[SS_HOT] = _fig(s21_db=gain_worst)
    for (a, c), f in (tweak or {}).items():
        out[a].cells[c] = f
    return out


def _check(case: str, results=None) -> list[str]:
    return at.check(at.load_record(REACH / case, S), results or _results(), S, TOL)


def test_a_good_record_holds():
    assert _check("good.toml") == []


@pytest.mark.parametrize("case,words", [
    ("two_attempts.toml", ["s21_db", "2 attempt(s) count (gain, nf)", "3 recorded attempts"]),
    ("no_analysis.toml", ["s21_db", "analysis is missing"]),
    ("analysis_without_numbers.toml", ["s21_db", "no numbers"]),
    ("best_not_best.toml", ["s21_db", "best = 8 dB", "is 9 dB (gain"]),
    ("best_from_other_attempt.toml", ["s21_db", "(nf)", "(gain, its worst cell)"]),
])
def test_a_broken_record_fails_naming_row_and_fix(case, words):
    bad = _check(case)
    assert bad, case
    text = " ".join(bad)
    for w in words:
        assert w in text, (w, text)


def test_best_within_the_ratchet_holds_and_just_past_fails():
    # recorded 9 dB: the attempts' best at 9.04 dB holds (the ratchet's 0.05 dB), at 9.06 dB it does not
    assert _check("good.toml", _results(9.04)) == []
    assert any("best = 9 dB" in x for x in _check("good.toml", _results(9.06)))
    # the best is the attempt's worst cell, not its typical (gain reads 10 dB elsewhere)
    assert _check("good.toml", _results(9.0)) == []
    assert at.worst(S, "s21_db", _results(9.0)["gain"]) == (SS_HOT, 9.0)
    assert at.best_of(S, "s21_db", _results(9.0)) == ("gain", 9.0)


def test_the_worst_cell_is_found_wherever_it_sits_in_the_box():
    """A row's worst is taken over every searched cell (a vertex no named corner names
    included); the enable step's row is read at its own cell only."""
    r = _results()
    r["gain"].cells[OTHER] = _fig(s21_db=8.5)
    assert at.worst(S, "s21_db", r["gain"]) == (OTHER, 8.5)
    assert at.best_of(S, "s21_db", r) == ("gain", 8.5)
    assert any("best = 9 dB" in x and "is 8.5 dB (gain" in x for x in _check("good.toml", r))
    r["gain"].cells[CENTRE] = _fig(s21_db=10.0, wakeup_ns=500.0)     # not the enable step's cell: not read
    assert at.worst(S, "wakeup_ns", r["gain"]) == (SS_HOT, 30.0)
    r["gain"].cells[SS_HOT] = _fig(s21_db=9.0, wakeup_ns=None)       # no wake-up figure: no worst
    assert at.worst(S, "wakeup_ns", r["gain"]) is None


def test_an_attempt_that_meets_the_row_everywhere_means_it_is_not_out_of_reach():
    r = _results()
    r["nf"] = _attempt(lambda c: _fig(s21_db=15.0))                      # 15 dB at every cell: met
    bad = _check("good.toml", r)
    assert any("attempt nf meets s21_db at every cell" in x for x in bad), bad
    for cell in (CENTRE, OTHER):                                         # one cell just short: a miss
        r["nf"] = _attempt(lambda c: _fig(s21_db=14.99 if c == cell else 15.0))
        assert not any("meets s21_db" in x for x in _check("good.toml", r)), cell


@pytest.mark.parametrize("cell", [FF_COLD, OTHER])
@pytest.mark.parametrize("pdc,fails", [(6.01, True), (6.0, False)])
def test_an_attempt_breaking_a_held_row_at_one_cell_fails(pdc, fails, cell):
    r = _results(tweak={("balanced", cell): _fig(s21_db=7.0, pdc_mw=pdc)})
    bad = _check("good.toml", r)
    named = [x for x in bad if "pdc_mw" in x and f" at {cell} " in x and "balanced" in x]
    assert bool(named) is fails, bad
    assert len(bad) == fails, bad                          # that one break, nothing else


@pytest.mark.parametrize("cell", [SS_HOT, OTHER])
def test_an_attempt_missing_a_cell_fails(cell):
    r = _results()
    del r["balanced"].cells[cell]
    assert any("attempt balanced: not simulated at every cell" in x for x in _check("good.toml", r))


def test_an_attempt_without_its_enable_step_cell_fails():
    """The enable step's cell must be among the attempt's figures (its wake-up is read there)."""
    r = _results()
    r["balanced"] = replace(r["balanced"], wakeup_cell="tt-rtyp-ctyp-85C-1.2V")    # not a searched cell
    assert "tt-rtyp-ctyp-85C-1.2V" not in CELLS
    assert any("attempt balanced: not simulated at every cell" in x for x in _check("good.toml", r))


def test_attempts_json_round_trips_cells_and_the_enable_step_cell():
    r = _results()
    rec = at.load_record(REACH / "good.toml", S)
    doc = json.loads(json.dumps(at.results_to_json(rec, r)))
    assert set(doc["attempts"]) == {"gain", "nf", "balanced"}
    assert all(set(d) == {"wakeup_cell", "cells"} and list(d["cells"]) == CELLS for d in doc["attempts"].values())
    assert at.results_from_json(doc) == r


def test_a_malformed_record_stops_with_file_and_fix(tmp_path):
    good = (REACH / "good.toml").read_text()
    for find, repl, words in (
            ('name = "s21_db"', 'name = "s22_db"', ["s22_db", "not a binding row"]),
            ('held = ["pdc_mw"]', 'held = ["power"]', ["held", "power"]),
            ('best = "9 dB"', 'best = "9 mW"', ["best"]),
            ('block = "lna_c"\n', '', ["block"])):
        p = tmp_path / "record.toml"
        p.write_text(good.replace(find, repl, 1))
        with pytest.raises(InputError) as e:
            at.load_record(p, S)
        assert str(p) in str(e.value) and all(w in str(e.value) for w in words), str(e.value)


def _repo_with(tmp_path: Path, case: str, results: dict) -> tuple[Path, Path]:
    """A repository holding the case as lna_c's record and a build holding its attempts."""
    repo, root = tmp_path / "repo", tmp_path / "root"
    rec = repo / INV.reach.record.format(key="c")
    rec.parent.mkdir(parents=True)
    rec.write_text((REACH / case).read_text())
    out = root / INV.reach.shown_by.format(key="c")
    out.parent.mkdir(parents=True)
    out.write_text(json.dumps(at.results_to_json(at.load_record(rec, S), results)))
    return repo, root


def test_the_misses_list_marks_a_row_out_of_reach_only_while_its_record_holds(tmp_path):
    repo, root = _repo_with(tmp_path, "good.toml", _results())
    problems: list[str] = []
    assert out_of_reach(INV, S, root, repo, problems) == {"lna_c": frozenset({"s21_db"})} and problems == []
    repo, root = _repo_with(tmp_path / "b", "two_attempts.toml", _results())
    assert out_of_reach(INV, S, root, repo, problems) == {}
    assert any("2 attempt(s) count" in p for p in problems)
    # a record without its attempts simulated is a problem, and marks nothing
    problems = []
    (root / INV.reach.shown_by.format(key="c")).unlink()
    assert out_of_reach(INV, S, root, repo, problems) == {} and "not simulated" in problems[0]


def test_committed_records_hold():
    """Every committed record against CI's simulation of its attempts (build/<key>/attempts.json)."""
    found = 0
    for key, bname in INV.blocks:
        rec_path = ROOT / INV.reach.record.format(key=key)
        if not rec_path.is_file():
            continue
        found += 1
        rec = at.load_record(rec_path, S)
        assert rec.block == bname and len(rec.attempts) >= at.MIN_ATTEMPTS
        got = at.load_results(ROOT / INV.reach.shown_by.format(key=key))
        assert got is not None, (f"{INV.reach.shown_by.format(key=key)} missing: run `python -m heron attempts "
                                 f"{key}` (make does; make deletes it again when the record does not hold: "
                                 f"read the step's FAIL lines and fix the record or its attempts)")
        bad = at.check(rec, got, S, TOL)
        assert bad == [], (f"{rec_path.relative_to(ROOT)} does not hold against its attempts over the box's "
                           f"search ({len(bad)} problem(s)); fix the record or its attempts:\n" + "\n".join(bad[:10]))
        for a in rec.attempts:                                   # each attempt is a sizing of the block
            cls, _ = flow.BLOCKS[key]
            assert cls.from_file(a.sizing).name == bname
    assert found >= 1, "block C's record (spec/attempts/c/record.toml) is missing"


NF_ROW = '''
[[attempt]]
name = "matched"
sizing = "matched.toml"
why = "a third attempt that holds the match"

[[row]]
name = "nf_db"
holding = ["s11_db", "k_min"]
analysis = """With the input matched (S11 <= -10 dB), the shunt-feedback stage's NF at 85 C needs
gm >= 64 mS, and the 0.433 pF the match allows at 4.9 GHz holds gm to 56.5 mS at 6 mW: 5.2 dB."""
best = "6 dB"
best_attempt = "balanced"
'''


def _nf_record(tmp_path: Path, best: str = "5.8 dB", attempt: str = "balanced") -> at.Record:
    p = tmp_path / "record.toml"
    p.write_text((REACH / "good.toml").read_text() + NF_ROW.replace('"6 dB"', f'"{best}"')
                 .replace('"balanced"', f'"{attempt}"'))
    return at.load_record(p, S)


def _nf_results(nf_attempt_s11: float, n_matched: int = 3) -> dict:
    """gain, balanced and matched hold the match at NF 6 dB; 'nf' meets NF (3 dB) with S11 as given."""
    r = _results()
    r["nf"] = _attempt(lambda c: _fig(s21_db=6.0, nf_db=3.0, s11_db=nf_attempt_s11))
    r["matched"] = _attempt(lambda c: _fig(s21_db=6.5, nf_db=6.5))
    r["balanced"] = _attempt(lambda c: _fig(s21_db=7.0, nf_db=5.8))
    if n_matched < 3:
        r["gain"] = _attempt(lambda c: _fig(s21_db=10.0 if c != SS_HOT else 9.0, s11_db=-9.0))
    return r


def test_a_row_held_with_others_counts_only_the_attempts_that_hold_them(tmp_path):
    rec = _nf_record(tmp_path)
    # 'nf' meets NF by giving up the match (S11 -1 dB): it does not count, NF stays out of reach
    assert at.check(rec, _nf_results(-1.0), S, TOL) == []
    # ... unless it holds the match: then NF is not out of reach
    bad = at.check(rec, _nf_results(-10.0), S, TOL)
    assert any("attempt nf meets nf_db at every cell" in x for x in bad), bad
    # two attempts left that hold S11 and K: too few to show the row out of reach
    bad = at.check(rec, _nf_results(-1.0, n_matched=2), S, TOL)
    assert any("2 attempt(s) count while holding s11_db, k_min" in x for x in bad), bad
    # the best is taken over the attempts that count only (nf's 3 dB is not it)
    assert any("best = 3 dB" in x and "is 5.8 dB (balanced" in x
               for x in at.check(_nf_record(tmp_path, "3 dB", "nf"), _nf_results(-1.0), S, TOL))
