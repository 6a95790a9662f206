"""One failing item among many passing ones: every check over several items must
fail on it and name it; the same item just inside its limit must pass.

The gates are held to the specification's figures (S21 >= 15 dB, NF <= 4 dB,
S11 <= -10 dB, power <= 6 mW, wake-up <= 100 ns, K > 1, |Delta| < 1), written
here as numbers: the spec file's rows with their limits replaced by those
figures (dataclasses.replace), so these cases hold whatever limits the spec
file carries.

(a) cells: one row at one cell of the corner box in one view just past its
    figure, every other row, cell and view well inside, in a build tree made
    here (build/c/box.json naming the verification cells, and figures.json at
    them in both views: the typical cell, the named corners' cells and a vertex
    no named corner names), read by the misses list (heron.flow.misses_status),
    the flow's verdicts and the check step: exactly one miss, naming block, view,
    cell and row; just inside (and at the figure itself, where the gate is not
    strict) no miss.
(b) the stability window: run folders written here as ngspice's wrdata writes
    them, read by the flow's own reader (heron.figures.measure_corner: read_sp,
    k_delta, window_worst): one of the 400 points of 0.1-20 GHz with K 0.999 (or
    exactly 1, the gate is strict), or with |Delta| 1.001 while K holds at every
    point; the code's K or |Delta| curve has its worst point at the planted
    frequency and the verdict names the row, view and cell (the figure carries
    no frequency). Just inside: K 1.001, |Delta| 0.999 pass.
(c) the band: one of the band's points with S21 14.99 dB, or NF 4.01 dB (the noise
    bench's output, referred to 290 K), the rest inside; at the band's edges too
    (2.515 and 4.9 GHz). Just inside: 15.01 dB, 3.99 dB pass.
(d) the extracted view failing while the schematic passes: named "extracted".
(e) DRC: a report of the kit's full deck (893 rule categories), one holding one item, read by
    heron.signoff.read_drc_report and by run_drc (the kit's runner replaced by
    one that leaves the report and the deck logs), written to drc.json by the
    flow's drc step and judged by the check step: one violation, the rule named;
    zero items pass.
(f) LVS: block C's layout with its rfin and rfout labels swapped (the planted
    fault pin_swap, built by heron.faults.run_fault_on on a copy) among its five ports, and
    the layout unchanged, through the kit's LVS in tmp_path: the swap is a
    mismatch naming both pins and nothing else, the check step fails on it naming
    them; the unchanged layout matches. The build's record of the fault agrees.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, clean_drc_record, clean_lvs_record, fake_box, fake_mc
from heron import benches, flow, signoff
from heron.check import judge, limit_text
from heron.deliverables import load_inventory
from heron.figures import SMALL_SIGNAL, Figures, measure_corner
from heron.measure import k_delta, read_sp
from heron.signoff import DRC_DECKS, full_deck_rules, read_drc_report
from heron.spec import load_spec

S_FILE = load_spec(ROOT / "spec" / "spec.toml")
INV = load_inventory(ROOT / "spec" / "deliverables.toml")
BLOCK = "lna_c"

# The specification's figures of the binding rows
FIGURES = {"s21_db": 15.0, "nf_db": 4.0, "s11_db": -10.0, "pdc_mw": 6.0, "wakeup_ns": 100.0,
           "k_min": 1.0, "delta_max": 1.0}
# (just past, just inside) each figure
EDGES = {"s21_db": (14.99, 15.01), "nf_db": (4.01, 3.99), "s11_db": (-9.99, -10.01),
         "pdc_mw": (6.01, 5.99), "wakeup_ns": (100.1, 99.9), "k_min": (0.999, 1.001),
         "delta_max": (1.001, 0.999)}
STRICT = {"k_min", "delta_max"}
SPEC = replace(S_FILE, rows=tuple(replace(r, limit=FIGURES[r.name]) if r.name in FIGURES else r
                                  for r in S_FILE.rows))
# every row well inside the specification's figure and the spec file's limit alike
GOOD = {"s21_db": 20.0, "nf_db": 2.0, "s11_db": -20.0, "pdc_mw": 3.0, "wakeup_ns": 20.0, "k_min": 2.0,
        "delta_max": 0.5, "iip3_dbm": 5.0, "s22_db": -20.0, "s12_db": -30.0, "ioff_ua": 0.01,
        "area_mm2": None}
CENTRE = SPEC.box.centre.name
SS_HOT = SPEC.corner("ss_hot").cell
#: the verification cells of the builds made here: the typical, the named corners' cells, and a
#: vertex no named corner names (the box holds every cell, not only the named ones)
CELLS = [CENTRE, SS_HOT, SPEC.corner("ff_cold").cell,
         next(c.name for c in SPEC.box.searched() if not SPEC.alias(c.name))]
VIEWS = flow.VIEWS


def test_the_gates_here_are_the_specifications():
    assert {r.name for r in SPEC.binding_rows} == set(FIGURES)
    for name, fig in FIGURES.items():
        r = SPEC.row(name)
        assert r.limit == fig and r.strict is (name in STRICT), name
        past, inside = EDGES[name]
        assert not judge(r, past).passed and judge(r, inside).passed, name
    assert {r.kind for r in SPEC.binding_rows if r.name in ("s21_db", "k_min")} == {"window_min"}
    assert SPEC.row("pdc_mw").kind == SPEC.row("wakeup_ns").kind == "max"
    assert SPEC.row("s11_db").kind == SPEC.row("nf_db").kind == SPEC.row("delta_max").kind == "window_max"
    assert set(GOOD) == {r.name for r in SPEC.rows}
    assert all(judge(S_FILE.row(n), GOOD[n]).passed and judge(SPEC.row(n), GOOD[n]).passed for n in FIGURES)


# ---- a build tree ---------------------------------------------------------------

def _record(figs: dict, view: str) -> dict:
    rec = dict(figs)
    if view == "extracted" and rec.get("area_mm2") is None:
        rec["area_mm2"] = 0.05
    return rec


def _twotone(iip3: float) -> dict:
    pts = [{"power_dbm": p, "fund_dbm": [p + 10, p + 10], "im3_dbm": [3 * p - 2 * iip3 + 10] * 2}
           for p in SPEC.twotone.powers_dbm]
    return {"points": pts, "fund_slopes": [[1.0, 1.0]], "im3_slopes": [[3.0, 3.0]],
            "iip3_side_dbm": [iip3, iip3], "iip3_dbm": iip3, "refused": ""}


def _build(root: Path, planted: dict[tuple[str, str], dict] | None = None) -> flow.BuildPaths:
    """build/c under root as the flow leaves it: box.json (its verification cells CELLS),
    figures.json (both views at those cells, `planted` overriding rows of (view, cell)), a
    clean drc.json and lvs.json, and an extracted netlist."""
    p = flow.BuildPaths(root / "build" / "c", BLOCK)
    p.root.mkdir(parents=True, exist_ok=True)
    planted = planted or {}
    views = {v: {c: _record(dict(GOOD, **planted.get((v, c), {})), v) for c in CELLS} for v in VIEWS}
    box = fake_box(SPEC, CELLS, {c: f["nf_db"] for c, f in views["schematic"].items()})
    p.box.write_text(json.dumps(box, indent=2) + "\n")
    cells = box["verify"]
    doc = {"cells": cells, "views": {v: {c: views[v][c] for c in cells} for v in VIEWS},
           "twotone": {v: {c: _twotone(GOOD["iip3_dbm"]) for c in cells} for v in VIEWS}}
    p.figures.write_text(json.dumps(doc, indent=2) + "\n")
    if not p.drc.is_file():
        p.drc.write_text(json.dumps(clean_drc_record()))
    if not p.lvs.is_file():
        p.lvs.write_text(json.dumps(clean_lvs_record()))
    p.pex.write_text("Xmn a b c d sg13_lv_nmos w=1u l=0.13u\n")
    fake_mc(SPEC, p)
    return p


@pytest.fixture
def spec_figures(monkeypatch, no_reach_records):
    """The flow's steps read the spec through flow.spec(): here, the specification's figures;
    and no out-of-reach record, so that every planted miss stays a miss."""
    monkeypatch.setattr(flow, "spec", lambda: SPEC)
    return SPEC


def _misses(root: Path) -> list:
    entries, problems = flow.misses_status(root)
    assert problems == []
    return [e for e in entries if e.block == BLOCK and e.state == "miss"]


def _failing_verdicts(doc: dict) -> list[tuple[str, str, str]]:
    return [(view, cell, v.row) for view, cell, v in flow.verdicts(SPEC, doc) if v.binding and not v.passed]


def _missed_lines(lines: list[str]) -> list[str]:
    """The check step's closing list of binding figures not met."""
    head = next(i for i, x in enumerate(lines) if "binding figure(s) not met" in x)
    return lines[head + 1:]


def _assert_one_named(root: Path, view: str, cell: str, row: str, value: float) -> None:
    """Exactly one miss, named: the misses list, the verdicts and the check step."""
    miss = _misses(root)
    assert [e.key for e in miss] == [(BLOCK, view, cell, row)], [e.key for e in miss]
    assert miss[0].value == pytest.approx(value, abs=1e-9)
    assert miss[0].limit == limit_text(SPEC.row(row))
    doc = json.loads((root / "build" / "c" / "figures.json").read_text())
    assert _failing_verdicts(doc) == [(view, cell, row)]
    r = flow.check("c", flow.BuildPaths(root / "build" / "c", BLOCK))
    assert r.failures == []                       # rows are held by the misses list, not the check
    assert any("1 binding figure(s) not met" in x for x in r.lines)
    listed = _missed_lines(r.lines)
    assert len(listed) == 1 and listed[0].split()[:3] == [view, cell, row] and "MISS" in listed[0], listed


def _assert_none(root: Path) -> None:
    assert _misses(root) == []
    doc = json.loads((root / "build" / "c" / "figures.json").read_text())
    assert _failing_verdicts(doc) == []
    r = flow.check("c", flow.BuildPaths(root / "build" / "c", BLOCK))
    assert r.failures == [] and _missed_lines(r.lines) == []


# ---- (a) one row at one cell ------------------------------------------------------

def test_the_builds_here_are_verified_at_the_cells_named():
    """The made-up box names CELLS as its verification cells, the typical first, and is one
    the flow holds (heron/box.py problems)."""
    from heron import box as bx
    doc = fake_box(SPEC, CELLS)
    assert doc["verify"][0] == CENTRE and set(doc["verify"]) == set(CELLS)
    assert bx.problems(SPEC, doc, "box.json") == []
    assert [SPEC.alias(c) for c in CELLS] == ["tt", "ss_hot", "ff_cold", ""]


_AT_CELL = [(row, view, cell) for row in FIGURES for view in VIEWS for cell in CELLS]


@pytest.mark.parametrize("row,view,cell", _AT_CELL, ids=[f"{r}-{v}-{c}" for r, v, c in _AT_CELL])
def test_one_cell_just_past_is_the_one_miss(tmp_path, spec_figures, row, view, cell):
    past, inside = EDGES[row]
    _build(tmp_path, {(view, cell): {row: past}})
    _assert_one_named(tmp_path, view, cell, row, past)
    _build(tmp_path, {(view, cell): {row: inside}})
    _assert_none(tmp_path)
    _build(tmp_path, {(view, cell): {row: FIGURES[row]}})      # the figure itself
    if row in STRICT:
        _assert_one_named(tmp_path, view, cell, row, FIGURES[row])
    else:
        _assert_none(tmp_path)


@pytest.mark.parametrize("row", ["s11_db", "pdc_mw", "wakeup_ns"])
def test_one_cell_named_among_all_others_at_the_edge_inside(tmp_path, spec_figures, row):
    """Every other cell and view sits just inside the figure, one just past: only it is named."""
    past, inside = EDGES[row]
    view, cell = "schematic", CELLS[-1]
    planted = {(v, c): {row: inside} for v in VIEWS for c in CELLS}
    planted[(view, cell)] = {row: past}
    _build(tmp_path, planted)
    _assert_one_named(tmp_path, view, cell, row, past)


# ---- run folders as ngspice writes them -------------------------------------------

def _wrdata(path: Path, cols: list[tuple[str, np.ndarray]]) -> None:
    """A wrdata file (wr_singlescale, wr_vecnames): a complex vector is two columns of one name."""
    names, data = [], []
    for name, y in cols:
        y = np.asarray(y)
        if np.iscomplexobj(y):
            names += [name, name]
            data += [y.real, y.imag]
        else:
            names.append(name)
            data.append(y)
    path.parent.mkdir(parents=True, exist_ok=True)
    head = "".join(f" {n:<15}" for n in names)
    np.savetxt(path, np.column_stack(data), fmt=" %.17e", header=head, comments="")


def _sp_file(path: Path, f: np.ndarray, s: np.ndarray, nf_db: float = 3.0) -> None:
    cols = [("frequency", f)]
    cols += [(f"S_{i}_{j}", s[:, i - 1, j - 1].astype(complex)) for i in (1, 2) for j in (1, 2)]
    _wrdata(path, cols + [("NF", np.full(len(f), nf_db, complex))])


# a stable two-port: S11 = S22 = 0.1, S21 = 10 (20 dB), S12 = 0.01: K 49.9, |Delta| 0.09
_GOOD_S = np.array([[0.1, 0.01], [10.0, 0.1]], complex)


def _two_port(n: int) -> np.ndarray:
    return np.tile(_GOOD_S, (n, 1, 1))


BAND = (2.515e9, 4.9e9, 24)          # the specification's band; the spec file's points
STABILITY = (0.1e9, 20e9, 400)       # the specification's stability window; the spec file's points


def test_the_windows_here_are_the_spec_files():
    assert (SPEC.band.f_low_hz, SPEC.band.f_high_hz, SPEC.band.points) == BAND
    assert (SPEC.stability.f_low_hz, SPEC.stability.f_high_hz, SPEC.stability.points) == STABILITY


def _grid(w: tuple[float, float, int]) -> np.ndarray:
    return np.linspace(*w)


def _inoise(nf_290_db: np.ndarray, temp_c: float) -> np.ndarray:
    """The noise bench's input-referred noise density that gives NF (referred to 290 K)."""
    f_290 = 10 ** (np.asarray(nf_290_db) / 10)
    t_k = temp_c + 273.15
    f_t = 1 + (f_290 - 1) * benches.T0_K / t_k
    return np.sqrt(f_t * 4 * benches.K_BOLTZMANN * t_k * SPEC.z0_ohm)


def _run_folder(folder: Path, cell, band_s: np.ndarray | None = None, stab_s: np.ndarray | None = None,
                nf_db: np.ndarray | None = None) -> Figures:
    """sp, noise and op outputs of one cell (a Corner of the box), then the flow's reader on them."""
    fb, fs = _grid(BAND), _grid(STABILITY)
    _sp_file(folder / "sp" / "band.txt", fb, _two_port(len(fb)) if band_s is None else band_s)
    _sp_file(folder / "sp" / "stability.txt", fs, _two_port(len(fs)) if stab_s is None else stab_s)
    nf = np.full(len(fb), GOOD["nf_db"]) if nf_db is None else nf_db
    _wrdata(folder / "noise" / "noise.txt", [("frequency", fb), ("inoise_spectrum", _inoise(nf, cell.temp_c)),
                                             ("onoise_spectrum", _inoise(nf, cell.temp_c))])
    vdd = cell.vdd_v
    _wrdata(folder / "op" / "op_on.txt", [("vdd", np.array([vdd])), ("idd_on", np.array([2.5e-3])),
                                          ("ien_on", np.array([1e-11]))])
    _wrdata(folder / "op" / "op_off.txt", [("vdd", np.array([vdd])), ("idd_off", np.array([5e-9]))])
    return measure_corner(folder, SPEC, cell, None, SMALL_SIGNAL).figures


def _held_at(root: Path, view: str, cell: str, figs: Figures, rows: tuple[str, ...]) -> None:
    """The measured rows placed at (view, cell) of a build whose other items all pass."""
    _build(root, {(view, cell): {r: figs.value(r) for r in rows}})


def _k_of(s11: float, s22: float, s12: float, s21: float) -> tuple[float, float]:
    delta = s11 * s22 - s12 * s21
    return (1 - s11 ** 2 - s22 ** 2 + delta ** 2) / (2 * abs(s12 * s21)), abs(delta)


def _s_with_k(k: float) -> np.ndarray:
    """S11 = S22 = 0.5, S21 = 2 and S12 solved for Rollett's K = k (|Delta| about 0)."""
    u = 0.25
    x = (u + k) - np.sqrt((u + k) ** 2 - (1 - u) ** 2)       # |S12 S21|
    return np.array([[0.5, x / 2], [2.0, 0.5]], complex)


def _s_with_delta(d: float) -> np.ndarray:
    """S11 = S22 = 0, |S12 S21| = d: |Delta| = d, K = (1 + d^2) / 2d, above 1 for any d != 1."""
    return np.array([[0.0, d / 2], [2.0, 0.0]], complex)


# K exactly 1 without rounding: S11 = S22 = 0.5, S12 = 0.125, S21 = 2 (Delta = 0, K = 0.5 / 0.5)
_K_EXACTLY_1 = np.array([[0.5, 0.125], [2.0, 0.5]], complex)


def test_the_two_ports_have_the_planted_k_and_delta():
    for k in (0.999, 1.001):
        s = _s_with_k(k)
        got = _k_of(s[0, 0].real, s[1, 1].real, s[0, 1].real, s[1, 0].real)
        assert got[0] == pytest.approx(k, abs=1e-12) and got[1] < 0.01
    for d in (1.001, 0.999):
        s = _s_with_delta(d)
        kk, dd = _k_of(0.0, 0.0, s[0, 1].real, s[1, 0].real)
        assert dd == pytest.approx(d, abs=1e-12) and kk > 1 + 1e-7
    assert _k_of(0.5, 0.5, 0.125, 2.0) == (1.0, 0.0)


_STAB_POINTS = (0, 199, 399)          # 0.1 GHz (the edge), inside, 20 GHz (the edge)


@pytest.mark.parametrize("idx", _STAB_POINTS)
@pytest.mark.parametrize("row,planted,passes", [
    ("k_min", "0.999", False), ("k_min", "1", False), ("k_min", "1.001", True),
    ("delta_max", "1.001", False), ("delta_max", "0.999", True),
])
def test_one_stability_point_among_400(tmp_path, spec_figures, idx, row, planted, passes):
    cell = SPEC.box.cell(CELLS[-1])
    f = _grid(STABILITY)
    s = _two_port(len(f))
    if planted == "1":
        s[idx] = _K_EXACTLY_1
    elif row == "k_min":
        s[idx] = _s_with_k(float(planted))
    else:
        s[idx] = _s_with_delta(float(planted))
    run = tmp_path / "runs" / "extracted" / cell.name
    figs = _run_folder(run, cell, stab_s=s)
    # the code's curves: the worst point is the planted one, K holds everywhere a Delta is planted
    _band, stab, _nf = read_sp(run / "sp")
    k, d = k_delta(stab)
    curve, worst = (k.y, np.argmin) if row == "k_min" else (d.y, np.argmax)
    assert int(worst(curve)) == idx and stab.f_hz[idx] == pytest.approx(f[idx])
    assert figs.value(row) == pytest.approx(float(planted), abs=1e-9)
    if row == "delta_max":
        assert np.all(k.y > 1) and judge(SPEC.row("k_min"), figs.k_min).passed
    else:
        assert judge(SPEC.row("delta_max"), figs.delta_max).passed
    _held_at(tmp_path, "extracted", cell.name, figs, ("k_min", "delta_max"))
    if passes:
        _assert_none(tmp_path)
    else:
        _assert_one_named(tmp_path, "extracted", cell.name, row, figs.value(row))


# ---- (c) one band point ----------------------------------------------------------

_BAND_POINTS = (0, 11, 23)            # 2.515 GHz (the edge), inside, 4.9 GHz (the edge)


@pytest.mark.parametrize("idx", _BAND_POINTS)
@pytest.mark.parametrize("row,planted,passes", [
    ("s21_db", 14.99, False), ("s21_db", 15.01, True),
    ("nf_db", 4.01, False), ("nf_db", 3.99, True),
])
def test_one_band_point(tmp_path, spec_figures, idx, row, planted, passes):
    cell = SPEC.box.centre
    f = _grid(BAND)
    assert f[0] == 2.515e9 and f[-1] == 4.9e9
    s = _two_port(len(f))
    nf = np.full(len(f), GOOD["nf_db"])
    if row == "s21_db":
        s[idx, 1, 0] = 10 ** (planted / 20)
    else:
        nf[idx] = planted
    run = tmp_path / "runs" / "schematic" / cell.name
    figs = _run_folder(run, cell, band_s=s, nf_db=nf)
    assert figs.value(row) == pytest.approx(planted, abs=1e-9)
    assert figs.s11_db == pytest.approx(-20.0, abs=1e-9)
    band, _stab, _ = read_sp(run / "sp")
    if row == "s21_db":
        assert int(np.argmin(band.db(2, 1).y)) == idx and band.f_hz[idx] == pytest.approx(f[idx])
    _held_at(tmp_path, "schematic", cell.name, figs, ("s21_db", "nf_db", "s11_db"))
    if passes:
        _assert_none(tmp_path)
    else:
        _assert_one_named(tmp_path, "schematic", cell.name, row, planted)


# ---- (d) the extracted view alone ------------------------------------------------

@pytest.mark.parametrize("row", list(FIGURES))
def test_the_extracted_view_fails_where_the_schematic_passes(tmp_path, spec_figures, row):
    past, inside = EDGES[row]
    cell = SS_HOT
    _build(tmp_path, {("extracted", cell): {row: past}, ("schematic", cell): {row: inside}})
    _assert_one_named(tmp_path, "extracted", cell, row, past)
    miss = _misses(tmp_path)
    assert {e.view for e in miss} == {"extracted"}


# ---- (e) one DRC item among hundreds of empty categories -----------------------

# the kit's full deck, rule by rule (the report names every rule, empty ones too)
RULES = full_deck_rules()
_ANTENNA = tuple(r for r in RULES if r.startswith("Ant."))


def _lyrdb(path: Path, items: dict[str, int]) -> Path:
    """A report as the kit's merged run writes it: every rule a category, items on some."""
    cats = "".join(f"  <category>\n   <name>{r}</name>\n   <description>{r} : made-up rule</description>\n"
                   f"   <categories>\n   </categories>\n  </category>\n" for r in RULES)
    its = "".join(f"  <item>\n   <tags />\n   <category>'{r}'</category>\n   <cell>{BLOCK}</cell>\n"
                  f"   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n"
                  f"   <image />\n   <values>\n    <value>edge-pair: ({10 + k},1;{10 + k},2)|({10 + k}.1,2;"
                  f"{10 + k}.1,1)</value>\n   </values>\n  </item>\n"
                  for r, n in items.items() for k in range(n))
    path.write_text("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
                    " <description>Main DRC Run Report at</description>\n <original-file />\n"
                    " <generator>drc: made here</generator>\n"
                    f" <top-cell>{BLOCK}</top-cell>\n <tags>\n </tags>\n <categories>\n{cats} </categories>\n"
                    f" <cells>\n  <cell>\n   <name>{BLOCK}</name>\n   <variant />\n   <layout-name />\n"
                    f"   <references>\n   </references>\n  </cell>\n </cells>\n <items>\n{its} </items>\n"
                    "</report-database>\n")
    return path


_ONE_RULE = (RULES[0], "M1.b", "Ant.b_TopMetal1", RULES[-1])


def test_the_report_holds_a_few_hundred_rules():
    assert len(set(RULES)) == len(RULES) >= 300


@pytest.mark.parametrize("rule", _ONE_RULE)
def test_one_item_in_one_category_is_read_and_named(tmp_path, rule):
    cats, by_rule = read_drc_report(_lyrdb(tmp_path / "one.lyrdb", {rule: 1}))
    assert cats == list(RULES)
    assert by_rule == {rule: 1} and sum(by_rule.values()) == 1
    cats, by_rule = read_drc_report(_lyrdb(tmp_path / "two.lyrdb", {rule: 2}))   # items, not categories
    assert by_rule == {rule: 2}
    cats, by_rule = read_drc_report(_lyrdb(tmp_path / "none.lyrdb", {}))
    assert len(cats) == len(RULES) and by_rule == {}


def _fake_kit_drc(monkeypatch, items: dict[str, int]) -> None:
    """run_drc with the kit's runner replaced: it leaves the merged report and one log per deck,
    and exits 1 when the report holds items (as run_drc.py does)."""
    def fake_run(cmd, run_dir, log_name):
        run_dir.mkdir(parents=True, exist_ok=True)
        for deck in DRC_DECKS:
            (run_dir / f"{BLOCK}_{BLOCK}_{deck}.log").write_text(f"{deck} deck ran\n")
        _lyrdb(run_dir / f"{BLOCK}_{BLOCK}_full.lyrdb", items)
        (run_dir / log_name).write_text("")
        return (1 if items else 0), "", 0.1

    monkeypatch.setattr(signoff, "_run", fake_run)
    monkeypatch.setattr(signoff, "_kit_script", lambda *parts: Path("run_drc.py"))
    monkeypatch.setattr(signoff, "_need_klayout_binary", lambda script: None)


@pytest.mark.parametrize("rule", _ONE_RULE + (None,))
def test_one_drc_item_through_the_drc_and_check_steps(tmp_path, monkeypatch, spec_figures, rule):
    items = {rule: 1} if rule else {}
    _fake_kit_drc(monkeypatch, items)
    p = _build(tmp_path)
    p.drc.unlink()
    r = signoff.run_drc(p.gds, p.root / "drc", BLOCK)
    assert r.violations == len(items) and r.by_rule == items and r.rules == len(RULES)
    assert r.antenna_rules == _ANTENNA
    d = flow.drc(flow.block("c"), p.gds, p.root / "drc", p.drc)
    assert d["violations"] == len(items) and d["by_rule"] == items
    res = flow.check("c", p)
    if rule is None:
        assert res.failures == []
    else:
        assert len(res.failures) == 1 and res.failures[0].startswith("DRC: ") and \
            "drc.json: 1 violations" in res.failures[0], res.failures
        assert f"{rule}=1" in res.failures[0]
        assert any(line.startswith("DRC") and f"{rule}=1" in line for line in res.lines)


# ---- (f) one LVS pin pair swapped among five ports -----------------------------

def test_one_pin_pair_swapped_among_five_is_a_named_mismatch(kit, tmp_path, no_reach_records):
    from heron.faults import run_fault_on
    b = flow.block("c")
    assert b.ports == ("rfin", "rfout", "en", "vdd", "vss")
    fault = next(f for f in b.planted_faults if f.name == "pin_swap")
    assert fault.how == "labels" and set(fault.pins) == {"rfin", "rfout"}

    # the drawing registers the kit's technology once: draw the healthy layout first, then
    # its LVS (a subprocess) runs beside the faulty copy's drawing and LVS
    h = flow.BuildPaths(tmp_path / "healthy", b.name)
    flow.write_netlists(b, h)
    flow.write_gds(b, h.gds)
    with ThreadPoolExecutor(1) as ex:
        fh = ex.submit(flow.lvs, b, h.gds, h.cdl, h.root / "lvs", h.lvs)
        swapped = run_fault_on("block:c", tmp_path / "pin_swap", fault)
        good = fh.result()
    assert good["match"] and good["reasons"] == []
    assert swapped.caught, swapped.evidence
    lv = json.loads((tmp_path / "pin_swap" / "lvs.json").read_text())
    assert not lv["match"]
    named = [x for x in lv["reasons"] if "pin name" in x]
    assert len(named) == len(lv["reasons"]) == 2, lv["reasons"]
    for pin, other in (("rfin", "RFOUT"), ("rfout", "RFIN")):
        assert any(f"layout pin {pin} sits on the net of schematic pin {other}" in x for x in named), named
    for untouched in ("en", "vdd", "vss"):
        assert not any(f"pin {untouched} " in x.lower() for x in lv["reasons"]), lv["reasons"]
    # the check step fails on the swap and names both pins; on the unchanged layout it passes
    p = _build(tmp_path / "checked")
    p.lvs.write_text((tmp_path / "pin_swap" / "lvs.json").read_text())
    res = flow.check("c", p)
    assert len(res.failures) == 1 and res.failures[0].startswith("LVS: ") and \
        "lvs.json: LVS mismatch" in res.failures[0], res.failures
    assert "layout pin rfin" in res.failures[0] and "layout pin rfout" in res.failures[0]
    p.lvs.write_text((tmp_path / "healthy" / "lvs.json").read_text())
    assert flow.check("c", p).failures == []


def test_the_builds_record_of_the_pin_swap_names_both_pins():
    """make test runs the planted faults before pytest: their record agrees with the run above."""
    p = flow.paths("c")
    if not (p.root / "faults.json").is_file():
        pytest.fail(f"{p.root / 'faults.json'} missing: run `make faults` before the tests")
    rec = {r["fault"]: r for r in json.loads((p.root / "faults.json").read_text())}
    assert rec["pin_swap"]["caught"]
    for pin in ("rfin", "rfout"):
        assert f"layout pin {pin} sits on the net" in rec["pin_swap"]["evidence"]
    lv = json.loads((p.root / "faults" / "pin_swap" / "lvs.json").read_text())
    assert not lv["match"] and len(lv["reasons"]) == 2
    assert json.loads(p.lvs.read_text())["match"]
