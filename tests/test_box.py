"""The corner box (spec [box], heron/box.py): every cell present, every cell's
conditions in its decks, a missing cell named, one failing cell among 405 found.

(a) the spec: MOS x RES x CAP x temperature x supply = 405 unique cells, the
    centre the typical (and the spec's supply), 81 vertices, the named corners
    cells of it (tt its centre); a [box] or [[corner]] that breaks this is
    refused by the loader naming the field and the fix (tests/cases/box/, each
    spec/spec.toml with one line changed).
(b) the decks: every cell's sp and op decks carry its MOS, RES and CAP
    sections, temperature and supply; the op deck writes both states' node
    voltages. The build: build/c/box.json holds exactly the searched cells, and
    every run folder's conditions.json and deck.sp name its own cell.
(c) box.json held (heron.box.problems): a cell's figures deleted, an unknown
    cell added, its rows or verification cells tampered with, each named.
(d) one cell among 405 just past one row's limit, the rest just inside: the row's
    worst is that cell with its value, it is the one failing cell, no other row
    fails, and the cell is verified in full; at the limit itself (or just inside
    a strict one) no cell fails. A cell without a figure fails and is named.
(e) the search's NF (sp, referred to 290 K) against the noise bench's at every
    verification cell of the build, and flow.box_checks on a planted 0.011 dB.
(f) the wake-up proxy at the typical cell (and the proxy's worst cell) recomputed
    from the run's raw files and capacitances ngspice itself reports.

The cases with a build read build/c (make c); a missing build fails, naming it.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from heron import box, flow
from heron.check import judge
from heron.figures import ROW_FIELDS, Figures
from heron.kit import LIMITS, kit_env, spiceinit_into, tool
from heron.spec import cell_name, load_spec
from heron.units import InputError

SPEC = flow.spec()
BOX = SPEC.box
BLOCK = "lna_c"
PATHS = flow.paths("c")
BOX_CASES = CASES / "box"

MOS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES = ("res_typ", "res_bcs", "res_wcs")
CAP = ("cap_typ", "cap_bcs", "cap_wcs")
TEMPS_C = (-40.0, 27.0, 85.0)
VDDS_V = (1.14, 1.2, 1.26)

# The specification's figures of the rows the search measures (the spec file must carry
# them: test_spec.py); every cell sits EPS inside each, so that one planted cell at the
# figure itself is still the row's worst.
EPS = 1e-3
INSIDE = {"s21_db": 15.0 + EPS, "nf_db": 4.0 - EPS, "s11_db": -10.0 - EPS, "pdc_mw": 6.0 - EPS,
          "k_min": 1.0 + EPS, "delta_max": 1.0 - EPS,
          # stretch rows, well inside their targets so that no row but the planted one fails
          "s22_db": -20.0, "s12_db": -30.0, "ioff_ua": 0.01}
PROXY_NS = 1.0

# A vertex, a cell off the vertices (typical RES, 27 C) and the last cell in box order
VERTEX = "ss-rbcs-cwcs-85C-1.14V"
NOT_VERTEX = "fs-rtyp-cwcs-27C-1.14V"
LAST = BOX.cells()[-1].name
PLANT_AT = (VERTEX, NOT_VERTEX, LAST)


def _built_box() -> dict:
    assert PATHS.box.is_file(), (f"{PATHS.box.relative_to(ROOT)} missing: the corner box of block c has not "
                                 f"been searched; run `make c`")
    return json.loads(PATHS.box.read_text())


# ---- (a) the box in the spec -----------------------------------------------------

def test_the_box_is_every_mos_res_cap_temperature_and_supply():
    assert (BOX.mos, BOX.res, BOX.cap) == (MOS, RES, CAP)
    assert BOX.temps_c == TEMPS_C and BOX.vdds_v == VDDS_V
    cells = BOX.cells()
    coords = [(c.mos, c.res, c.cap, c.temp_c, c.vdd_v) for c in cells]
    assert len(cells) == 405 == len(set(coords)) == len({c.name for c in cells}), \
        f"{len(cells)} cells, {len(set(coords))} unique: the box must hold each of the 405 combinations once"
    want = {(m, r, k, t, v) for m in MOS for r in RES for k in CAP for t in TEMPS_C for v in VDDS_V}
    assert set(coords) == want
    for c in cells:
        assert c.name == cell_name(c.mos, c.res, c.cap, c.temp_c, c.vdd_v) and c.extraction == "typ", c.name
        assert BOX.cell(c.name) == c and BOX.holds(c), c.name
    assert cell_name("mos_ss", "res_bcs", "cap_wcs", 85.0, 1.14) == "ss-rbcs-cwcs-85C-1.14V"
    assert cell_name("mos_ff", "res_wcs", "cap_bcs", -40.0, 1.26) == "ff-rwcs-cbcs-m40C-1.26V"


def test_the_centre_is_the_typical_cell_at_the_specs_supply():
    c = BOX.centre
    assert (c.mos, c.res, c.cap, c.temp_c, c.vdd_v) == ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2)
    assert c.vdd_v == SPEC.vdd_v, "the box's centre supply must be spec [supply] vdd"
    assert BOX.cells()[0] == c and BOX.vertices()[0] == c, "the centre leads the box order"


def test_the_vertices_are_the_centre_and_every_extreme():
    v = BOX.vertices()
    assert len(v) == 81 == len({c.name for c in v})
    names = {c.name for c in BOX.cells()}
    assert {c.name for c in v} <= names
    extremes = {(m, r, k, t, u) for m in MOS for r in RES[1:] for k in CAP[1:] for t in (-40.0, 85.0)
                for u in (1.14, 1.26)}
    assert {(c.mos, c.res, c.cap, c.temp_c, c.vdd_v) for c in v[1:]} == extremes
    assert [c.name for c in BOX.cells()[:81]] == [c.name for c in v], "the vertices come first in box order"
    assert BOX.is_vertex(VERTEX) and not BOX.is_vertex(NOT_VERTEX) and not BOX.is_vertex(LAST)
    assert BOX.search == "vertices" and BOX.searched() == v


def test_named_corners_are_cells_and_tt_is_the_centre():
    assert len(SPEC.corners) >= 3
    names = {c.name for c in BOX.cells()}
    for c in SPEC.corners:
        assert BOX.holds(c) and c.cell in names, f"named corner {c.name} ({c.cell}) is not a cell of the box"
        assert SPEC.alias(c.cell) == c.name and SPEC.cell_label(c.cell) == f"{c.cell} ({c.name})"
    assert SPEC.corner("tt").cell == BOX.centre.name
    assert SPEC.corner("ss_hot").cell == "ss-rbcs-cwcs-85C-1.14V"
    assert SPEC.alias(NOT_VERTEX) == "" and SPEC.cell_label(NOT_VERTEX) == NOT_VERTEX


# Each case is spec/spec.toml with one line changed (CHANGED: that line in spec.toml, then in
# the case); the loader's refusal must hold every string of REFUSED: the field and the fix.
CHANGED = {
    "box_mos_section_missing.toml": ('mos = ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]',
                                     'mos = ["mos_tt", "mos_ss", "mos_ff", "mos_sf"]'),
    "box_res_typical_not_first.toml": ('res = ["res_typ", "res_bcs", "res_wcs"]',
                                       'res = ["res_bcs", "res_typ", "res_wcs"]'),
    "box_temps_not_ascending.toml": ('temp = ["-40 degC", "27 degC", "85 degC"]',
                                     'temp = ["85 degC", "27 degC", "-40 degC"]'),
    "box_centre_temp_25.toml": ('temp = ["-40 degC", "27 degC", "85 degC"]',
                                'temp = ["-40 degC", "25 degC", "85 degC"]'),
    "box_vdd_below_rating.toml": ('vdd = ["1.14 V", "1.2 V", "1.26 V"]', 'vdd = ["1.05 V", "1.2 V", "1.26 V"]'),
    "box_search_some.toml": ('search = "vertices"', 'search = "some"'),
    "box_corner_ss_hot_80C.toml": ('temp = "85 degC"', 'temp = "80 degC"'),          # ss_hot's
    "box_corner_tt_not_centre.toml": ('vdd = "1.2 V"', 'vdd = "1.26 V"'),            # tt's
}
REFUSED = {
    "box_mos_section_missing.toml": ["[box] mos", "every MOS corner section", "the typical first", "mos_fs"],
    "box_res_typical_not_first.toml": ["[box] res", "the typical first", "['res_typ', 'res_bcs', 'res_wcs']"],
    "box_temps_not_ascending.toml": ["[box] temp", "'85 degC', '27 degC', '-40 degC'", "ascending"],
    "box_centre_temp_25.toml": ["[box] temp", "25 degC", "typical (27 degC)"],
    "box_vdd_below_rating.toml": ["[box] vdd", "1.05 V", f"{LIMITS.vdd_min_v:g} .. {LIMITS.vdd_max_v:g} V",
                                  "1.2 V +-10 %"],
    "box_search_some.toml": ["[box] search", "'some'", "use one of vertices, all"],
    "box_corner_ss_hot_80C.toml": ["[[corner]] ss_hot", "80 C", "not a cell of [box]",
                                   "use the box's sections, temperatures and supplies"],
    "box_corner_tt_not_centre.toml": ["[[corner]] tt", "tt-rtyp-ctyp-27C-1.26V", "not the box's centre",
                                      "tt-rtyp-ctyp-27C-1.2V", "the typical corner is the centre of the box"],
}


def test_every_refusal_case_is_here():
    assert sorted(p.name for p in BOX_CASES.glob("*.toml")) == sorted(REFUSED) == sorted(CHANGED), \
        "tests/cases/box/, CHANGED and REFUSED differ; give each case file its changed line and expected words"


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_each_case_is_the_spec_file_with_one_line_changed(case):
    """A case that drifted from spec/spec.toml would test a file nobody uses."""
    ours = (ROOT / "spec" / "spec.toml").read_text().splitlines()
    theirs = (BOX_CASES / case).read_text().splitlines()
    changed = [(a.split("#")[0].strip(), b.split("#")[0].strip()) for a, b in zip(ours, theirs) if a != b]
    was, now = CHANGED[case]
    assert len(ours) == len(theirs) and changed == [(was, now)], \
        (f"tests/cases/box/{case} is not spec/spec.toml with `{was}` changed to `{now}` (spec.toml has moved "
         f"on); copy spec/spec.toml over it again and change that line")


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_a_malformed_box_is_refused_naming_field_and_fix(case):
    path = BOX_CASES / case
    assert CHANGED[case][1] in path.read_text(), f"{case} lost its changed line `{CHANGED[case][1]}`"
    with pytest.raises(InputError) as e:
        load_spec(path)
    msg = str(e.value)
    assert str(path) in msg, f"the refusal does not name the file: {msg}"
    for want in REFUSED[case]:
        assert want in msg, f"{want!r} not in the refusal of {case}: {msg}"


# ---- (b) each cell's conditions reach its decks -------------------------------------

def _one(pattern: str, text: str, where: str) -> re.Match:
    found = list(re.finditer(pattern, text, re.M))
    assert len(found) == 1, f"{where}: {len(found)} lines match {pattern!r}; a deck sets each condition once"
    return found[0]


def _coords_of(text: str, where: str) -> tuple[str, str, str, float, float]:
    """A deck's MOS, RES and CAP sections, temperature and supply, as the deck writes them."""
    return (_one(r"^\.lib cornerMOSlv\.lib (\S+)$", text, where).group(1),
            _one(r"^\.lib cornerRES\.lib (\S+)$", text, where).group(1),
            _one(r"^\.lib cornerCAP\.lib (\S+)$", text, where).group(1),
            float(_one(r"^\.temp (\S+)$", text, where).group(1)),
            float(_one(r"^Vdd vdd 0 dc (\S+)$", text, where).group(1)))


def test_every_cells_decks_carry_its_coordinates():
    seen = set()
    for c in BOX.cells():
        decks = box.cell_decks(BLOCK, SPEC, c)
        assert [d.name for d in decks] == list(box.BOX_BENCHES) == ["sp", "op"], c.name
        want = (c.mos, c.res, c.cap, c.temp_c, c.vdd_v)
        for d in decks:
            where = f"{c.name}/{d.name}"
            got = _coords_of(d.text, where)
            assert got[:3] == want[:3], f"{where}: sections {got[:3]}, the cell's are {want[:3]}"
            assert got[3] == pytest.approx(c.temp_c, abs=1e-9), f"{where}: .temp {got[3]}, cell {c.temp_c}"
            assert got[4] == pytest.approx(c.vdd_v, rel=1e-9), f"{where}: Vdd {got[4]}, cell {c.vdd_v}"
            # the enable is held high at the cell's own supply (the op deck then drops it)
            ven = float(_one(r"^Ven en 0 dc (\S+)$", d.text, where).group(1))
            assert ven == pytest.approx(c.vdd_v, rel=1e-9), f"{where}: Ven {ven}, cell supply {c.vdd_v}"
            assert f"corner {c.name}:" in d.text.splitlines()[0], f"{where}: the deck's title names another cell"
            seen.add(d.text)
        op = decks[1].text
        on, alter, off = (op.index("write op_on.raw all"), op.index("alter @ven[dc] = 0"),
                          op.index("write op_off.raw all"))
        assert on < alter < off, f"{c.name}/op: op_on.raw must be written enabled and op_off.raw after the " \
                                 f"enable is dropped (the wake-up proxy reads both)"
        assert {"op_on.raw", "op_off.raw", "op_on.txt", "op_off.txt"} <= set(decks[1].outputs)
    assert len(seen) == 2 * 405, "two cells share a deck: a coordinate does not reach the deck text"


def test_the_built_search_ran_exactly_the_searched_cells():
    doc = _built_box()
    want = [c.name for c in BOX.searched()]
    assert doc["search"] == BOX.search and doc["block"] == BLOCK and doc["view"] == "schematic"
    assert doc["cells"] == want, "box.json's cells are not spec [box]'s searched cells; run `make c`"
    assert list(doc["figures"]) == want, "box.json's figures are not one per searched cell; run `make c`"
    folders = sorted(p.name for p in PATHS.box.with_suffix("").iterdir() if p.is_dir())
    assert folders == sorted(want), "build/c/box holds run folders of other cells; run `make c`"
    assert box.problems(SPEC, doc, "build/c/box.json") == []


def test_every_built_run_folder_names_its_own_cell():
    doc = _built_box()
    for name in doc["cells"]:
        c = BOX.cell(name)
        for bench in box.BOX_BENCHES:
            folder = PATHS.box.with_suffix("") / name / bench
            where = f"build/c/box/{name}/{bench}"
            cond = json.loads((folder / "conditions.json").read_text())
            k = cond["corner"]
            assert (cond["block"], cond["view"], cond["bench"]) == (BLOCK, "schematic", bench), where
            assert k["name"] == name, f"{where}/conditions.json names cell {k['name']}; run `make c`"
            assert (k["mos"], k["res"], k["cap"]) == (c.mos, c.res, c.cap), where
            assert (k["temp_c"], k["vdd_v"]) == pytest.approx((c.temp_c, c.vdd_v)), where
            got = _coords_of((folder / "deck.sp").read_text(), f"{where}/deck.sp")
            assert got[:3] == (c.mos, c.res, c.cap) and got[3:] == pytest.approx((c.temp_c, c.vdd_v)), \
                f"{where}/deck.sp ran {got}, not its cell; run `make c`"


# ---- synthetic results ------------------------------------------------------------

def _results(cells=None, planted: dict[str, dict] | None = None,
             proxy: dict[str, float] | None = None) -> dict[str, box.CellResult]:
    """Every cell just inside every row (INSIDE), `planted` overriding rows of named cells;
    the rows the search does not measure carry no figure, as measure_cell leaves them."""
    planted, proxy = planted or {}, proxy or {}
    out = {}
    for c in (BOX.cells() if cells is None else cells):
        f = dict.fromkeys(ROW_FIELDS)
        f.update(INSIDE)
        f.update(planted.get(c.name, {}))
        out[c.name] = box.CellResult(c.name, Figures(**f), proxy.get(c.name, PROXY_NS))
    return out


def test_the_limits_here_are_the_specifications():
    for row, fig, strict in (("s21_db", 15.0, False), ("nf_db", 4.0, False), ("s11_db", -10.0, False),
                             ("pdc_mw", 6.0, False), ("k_min", 1.0, True), ("delta_max", 1.0, True)):
        r = SPEC.row(row)
        assert (r.limit, r.strict, r.binding) == (fig, strict, True), row
        assert judge(r, INSIDE[row]).passed, row
    assert set(box.BOX_ROWS) <= set(INSIDE) and all(judge(SPEC.row(n), INSIDE[n]).passed for n in box.BOX_ROWS)


# ---- (c) box.json held ------------------------------------------------------------

def _synthetic_doc() -> dict:
    """The vertices searched, a few rows' worst cells spread over them (so that the
    verification holds several cells)."""
    v = BOX.vertices()
    planted = {v[5].name: {"s21_db": 15.0}, v[17].name: {"pdc_mw": 6.0},
               v[40].name: {"k_min": 1.0005}, v[66].name: {"s12_db": -25.0}}
    doc = box.to_json(BLOCK, SPEC, "vertices", v, _results(v, planted, {v[70].name: 3.0}))
    return json.loads(json.dumps(doc))     # as read back from box.json


def _doc(source: str) -> dict:
    return _built_box() if source == "built" else _synthetic_doc()


SOURCES = ("built", "synthetic")


@pytest.mark.parametrize("source", SOURCES)
def test_an_untouched_box_doc_has_no_problem(source):
    doc = _doc(source)
    assert box.problems(SPEC, doc, "box.json") == []
    assert doc["verify"][0] == BOX.centre.name and len(doc["verify"]) >= 2


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("which", ["centre", "worst", "plain"])
def test_a_cell_missing_from_the_search_is_named(source, which):
    doc = _doc(source)
    worst = {w["cell"] for w in doc["rows"].values()}
    cell = {"centre": BOX.centre.name, "worst": doc["verify"][-1],
            "plain": next(c for c in doc["cells"] if c not in worst and c != BOX.centre.name)}[which]
    del doc["figures"][cell]
    got = box.problems(SPEC, doc, "box.json")
    assert len(got) == 1 and cell in got[0] and "not run" in got[0], got


@pytest.mark.parametrize("source", SOURCES)
def test_a_cell_the_box_does_not_hold_is_named(source):
    doc = _doc(source)
    unknown = "tt-rtyp-ctyp-30C-1.2V"
    assert unknown not in {c.name for c in BOX.cells()}
    doc["figures"][unknown] = dict(doc["figures"][BOX.centre.name])
    got = box.problems(SPEC, doc, "box.json")
    assert len(got) == 1 and unknown in got[0] and "not cells of the box" in got[0], got


@pytest.mark.parametrize("source", SOURCES)
def test_the_whole_box_asked_of_a_vertices_doc_names_the_missing_cells(source):
    doc = _doc(source)
    doc["search"] = "all"
    got = box.problems(SPEC, doc, "box.json")
    assert len(got) == 1 and "324 cell(s)" in got[0] and BOX.cells()[81].name in got[0], got
    doc["search"] = "some"
    got = box.problems(SPEC, doc, "box.json")
    assert len(got) == 1 and "'some'" in got[0] and "re-run" in got[0], got


def _tamper(doc: dict, how: str) -> None:
    rows, verify = doc["rows"], doc["verify"]
    other = next(c for c in doc["cells"] if c not in verify)
    if how == "verify_dropped":
        verify.pop()
    elif how == "verify_extra":
        verify.append(other)
    elif how == "verify_reordered":
        verify[1], verify[-1] = verify[-1], verify[1]
    elif how == "verify_no_typical":
        verify.pop(0)
    elif how == "row_cell":
        rows["s21_db"]["cell"] = other
    elif how == "row_value":
        rows["pdc_mw"]["value"] -= 0.5
    elif how == "row_failing":
        rows["k_min"]["failing"] += 1
    elif how == "row_dropped":
        del rows["s11_db"]
    elif how == "figure_changed":      # a figure moved under rows computed before
        doc["figures"][other]["pdc_mw"] = 7.0
    else:
        raise AssertionError(how)


TAMPERS = {"verify_dropped": "verification cells", "verify_extra": "verification cells",
           "verify_reordered": "verification cells", "verify_no_typical": "verification cells",
           "row_cell": "per-row worst cells", "row_value": "per-row worst cells",
           "row_failing": "per-row worst cells", "row_dropped": "per-row worst cells",
           "figure_changed": "per-row worst cells"}


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("how", sorted(TAMPERS))
def test_tampered_rows_or_verification_cells_are_refused(source, how):
    doc = _doc(source)
    if how == "verify_reordered" and len(doc["verify"]) < 3:
        doc["verify"].append(doc["verify"][1])      # a repeat is refused as well
    _tamper(doc, how)
    got = box.problems(SPEC, doc, "box.json")
    assert any(TAMPERS[how] in g and "re-run the search" in g for g in got), f"{how}: {got}"


# ---- (d) one cell among 405 ---------------------------------------------------------

# (row, planted value, failing cells): past the figure, at it, just inside a strict one
ONE_CELL = [("s21_db", 14.99, 1), ("s21_db", 15.0, 0),
            ("nf_db", 4.01, 1), ("nf_db", 4.0, 0),
            ("s11_db", -9.99, 1), ("s11_db", -10.0, 0),
            ("pdc_mw", 6.01, 1), ("pdc_mw", 6.0, 0),
            ("k_min", 1.0, 1), ("k_min", 0.999, 1), ("k_min", 1.0001, 0),
            ("delta_max", 1.0, 1), ("delta_max", 1.001, 1), ("delta_max", 0.9999, 0)]


def _by_row(res: dict) -> dict[str, box.RowWorst]:
    return {w.row: w for w in box.worst_of(SPEC, res)}


def test_every_cell_inside_fails_nothing_and_the_centre_is_every_worst():
    """Ties: the first in box order, the centre, is each row's worst; only it is verified."""
    res = _results()
    assert list(res) == [c.name for c in BOX.cells()]
    worst = _by_row(res)
    assert set(worst) == set(box.BOX_ROWS) | {box.PROXY_ROW}
    for w in worst.values():
        assert w.cell == BOX.centre.name and w.cells == 405, w
        assert w.failing == (None if w.by_proxy else 0), w
    assert box.verify_cells(SPEC, tuple(worst.values())) == (BOX.centre.name,)


@pytest.mark.parametrize("cell", PLANT_AT)
@pytest.mark.parametrize("row,value,failing", ONE_CELL, ids=[f"{r}={v:g}" for r, v, _ in ONE_CELL])
def test_one_cell_at_a_rows_edge_is_its_worst(cell, row, value, failing):
    res = _results(planted={cell: {row: value}})
    worst = _by_row(res)
    w = worst[row]
    assert (w.cell, w.value, w.failing, w.cells) == (cell, value, failing, 405), \
        f"{row} = {value:g} at {cell}: the box gives worst {w.cell} {w.value} with {w.failing} failing"
    assert judge(SPEC.row(row), value).passed is (failing == 0), "worst_of and check.judge disagree"
    others = {n: x.failing for n, x in worst.items() if n != row and not x.by_proxy}
    assert set(others.values()) == {0}, f"rows other than {row} fail: {others}"
    verify = box.verify_cells(SPEC, tuple(worst.values()))
    assert verify == (BOX.centre.name, cell), f"{cell} (worst {row}) is not verified in full: {verify}"
    # the same through box.json (the whole box searched) and its printed table
    doc = json.loads(json.dumps(box.to_json(BLOCK, SPEC, "all", BOX.cells(), res)))
    if cell == NOT_VERTEX:      # problems() takes about 1 s over 405 cells: once per row case is enough
        assert box.problems(SPEC, doc, "box.json") == []
    assert doc["rows"][row]["cell"] == cell and doc["verify"] == list(verify)
    line = next(x for x in box.lines(SPEC, doc) if x.split()[:1] == [row])
    assert cell in line and f"{failing:>5} of 405" in line, line


@pytest.mark.parametrize("cell", (VERTEX, NOT_VERTEX))
@pytest.mark.parametrize("row", ("s21_db", "pdc_mw", "k_min", "delta_max"))
@pytest.mark.parametrize("value", (None, math.nan), ids=("none", "nan"))
def test_a_cell_without_a_figure_fails_and_is_named(cell, row, value):
    worst = _by_row(_results(planted={cell: {row: value}}))
    w = worst[row]
    assert (w.cell, w.value, w.failing) == (cell, None, 1), \
        f"{row} missing at {cell}: the box gives worst {w.cell} {w.value} with {w.failing} failing"
    assert {x.failing for n, x in worst.items() if n != row and not x.by_proxy} == {0}
    assert cell in box.verify_cells(SPEC, tuple(worst.values()))


@pytest.mark.parametrize("cell", (VERTEX, NOT_VERTEX))
def test_the_slowest_bias_charge_is_the_wakeup_cell(cell):
    worst = _by_row(_results(proxy={cell: PROXY_NS * 30}))
    w = worst[box.PROXY_ROW]
    assert (w.cell, w.value, w.failing, w.by_proxy) == (cell, PROXY_NS * 30, None, True)
    assert box.verify_cells(SPEC, tuple(worst.values())) == (BOX.centre.name, cell)


def test_two_cells_past_count_two_and_the_worse_is_named():
    worst = _by_row(_results(planted={NOT_VERTEX: {"pdc_mw": 6.02}, VERTEX: {"pdc_mw": 6.01}}))
    assert (worst["pdc_mw"].cell, worst["pdc_mw"].value, worst["pdc_mw"].failing) == (NOT_VERTEX, 6.02, 2)


# ---- (e) the search's NF against the noise bench ------------------------------------

def test_built_nf_from_sp_agrees_with_the_noise_bench_at_every_verification_cell():
    doc = _built_box()
    rel = PATHS.figures.relative_to(ROOT)
    assert PATHS.figures.is_file(), f"{rel} missing: the benches have not run at the box's cells; run `make c`"
    figs = json.loads(PATHS.figures.read_text())
    assert "cells" in figs, f"{rel} has no \"cells\": it was written before the corner box; run `make c`"
    assert figs["cells"] == doc["verify"], \
        f"{rel} ran at {figs['cells']}, box.json verifies {doc['verify']}; run `make c`"
    sch = figs["views"]["schematic"]
    bad = []
    for c in doc["verify"]:
        a, n = doc["figures"][c]["nf_db"], sch[c]["nf_db"]
        if a is None or n is None or not abs(a - n) <= flow.NF_SP_NOISE_DB:
            bad.append(f"{c}: sp {a} dB, noise {n} dB")
    assert not bad, (f"NF from sp (290 K) and the noise bench disagree by more than {flow.NF_SP_NOISE_DB} dB "
                     f"at {bad}; check the 290 K referral (heron.measure.nf_to_290k) and the noise bench")
    _lines, failures = flow.box_checks(SPEC, doc, figs, "build/c/box.json")
    assert failures == []


def _figs_for(doc: dict, nf: dict[str, float | None]) -> dict:
    return {"cells": list(doc["verify"]),
            "views": {"schematic": {c: {"nf_db": nf.get(c, doc["figures"][c]["nf_db"])} for c in doc["verify"]}}}


@pytest.mark.parametrize("off,fails", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False),
                                       (0.0, False)])
def test_box_checks_holds_nf_to_a_hundredth_of_a_db(off, fails):
    doc = _synthetic_doc()
    cell = doc["verify"][-1]
    figs = _figs_for(doc, {cell: doc["figures"][cell]["nf_db"] + off})
    lines, failures = flow.box_checks(SPEC, doc, figs, "box.json")
    if fails:
        assert len(failures) == 1 and cell in failures[0] and "NF" in failures[0], failures
        assert any(cell in x and "DISAGREE" in x for x in lines), lines
    else:
        assert failures == [], failures
        assert sum(x.endswith("  agree") for x in lines) == len(doc["verify"]), lines


def test_box_checks_fails_a_cell_the_noise_bench_did_not_measure():
    doc = _synthetic_doc()
    cell = doc["verify"][1]
    _lines, failures = flow.box_checks(SPEC, doc, _figs_for(doc, {cell: None}), "box.json")
    assert len(failures) == 1 and cell in failures[0], failures
    figs = _figs_for(doc, {})
    figs["cells"] = figs["cells"][:-1]
    _lines, failures = flow.box_checks(SPEC, doc, figs, "box.json")
    assert any("verification cells" in f for f in failures), failures
    _lines, failures = flow.box_checks(SPEC, None, figs, "box.json")
    assert failures and "missing" in failures[0]


# ---- (f) the wake-up proxy, recomputed --------------------------------------------------

def _raw_op(path: Path) -> dict[str, float]:
    """An ascii rawfile of one operating point: vector name -> value (our own reading)."""
    text = path.read_text().splitlines()
    assert "No. Points: 1" in text, f"{path}: not one operating point"
    head, body = text.index("Variables:"), text.index("Values:")
    names = [ln.split()[1] for ln in text[head + 1:body]]
    values = " ".join(text[body + 1:]).split()[1:]        # the point's index first
    assert len(values) == len(names), f"{path}: {len(values)} values for {len(names)} vectors"
    return dict(zip(names, map(float, values)))


def _mims(netlist: str) -> tuple[list[str], list[tuple[str, str, str, str]]]:
    """The block subcircuit's ports and its cap_cmim instances (name, plus, minus, size)."""
    ports = _one(rf"^\.subckt {BLOCK} (.+)$", netlist, "netlist").group(1).split()
    caps = [(m.group(1), m.group(2), m.group(3), m.group(4))
            for m in re.finditer(r"^(X\S+) (\S+) (\S+) cap_cmim (.+)$", netlist, re.M)]
    return ports, caps


def _capacitances(tmp_path: Path, cell, caps) -> dict[str, float]:
    """Each MIM's capacitance as ngspice reports it at the cell's CAP section and temperature:
    the kit's cmim_core element inside each cap_cmim instance."""
    nets = sorted({n for _x, a, b, _s in caps for n in (a, b)})
    lines = [f"* MIM capacitances at {cell.name}", f".lib cornerCAP.lib {cell.cap}",
             f".subckt mims {' '.join(nets)}", *(f"{x} {a} {b} cap_cmim {s}" for x, a, b, s in caps), ".ends mims",
             f"Xdut {' '.join('n_' + n for n in nets)} mims",
             # a DC path from every node, for the operating point the values are read after
             *(f"R{i} n_{n} 0 1k" for i, n in enumerate(nets)),
             f".temp {cell.temp_c:g}", ".control", "op",
             *(f"print @c.xdut.{x.lower()}.c1[capacitance]" for x, *_ in caps), ".endc", ".end"]
    spiceinit_into(tmp_path)
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    proc = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=tmp_path, env=kit_env(), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=120)
    got = {m.group(1): float(m.group(2))
           for m in re.finditer(r"@c\.xdut\.(\S+)\.c1\[capacitance\] = (\S+)", proc.stdout)}
    assert proc.returncode == 0 and len(got) == len(caps), \
        f"ngspice did not report every MIM's capacitance (exit {proc.returncode}):\n{proc.stdout[-2000:]}"
    return got


@pytest.mark.parametrize("which", ["typical", "proxy_worst"])
def test_the_wakeup_proxy_recomputed_from_the_run(kit, tmp_path, which):
    doc = _built_box()
    name = BOX.centre.name if which == "typical" else doc["rows"][box.PROXY_ROW]["cell"]
    cell = BOX.cell(name)
    op = PATHS.box.with_suffix("") / name / "op"
    ports, caps = _mims((op / f"{BLOCK}.spice").read_text())
    assert caps, f"no cap_cmim in {op}/{BLOCK}.spice: the proxy has nothing to charge"
    # the bench ties the block's ports to its own nodes: read them from the deck that ran
    tied = _one(rf"^Xdut (.+) {BLOCK}$", (op / "deck.sp").read_text(), "deck.sp").group(1).split()
    assert len(tied) == len(ports)
    on, off = _raw_op(op / "op_on.raw"), _raw_op(op / "op_off.raw")

    def v(state: dict, net: str) -> float:
        node = tied[ports.index(net)] if net in ports else f"xdut.{net.lower()}"
        return 0.0 if node == "0" else state[f"v({node.lower()})"]

    cap_f = _capacitances(tmp_path, cell, caps)
    charge = 0.0
    for x, a, b, _size in caps:
        # the capacitor proper sits behind the kit's 55 mohm at node 1: no DC current, the same voltage
        inner = f"v(xdut.{x.lower()}.1)"
        assert abs(on[inner] - v(on, a)) < 1e-6 and abs(off[inner] - v(off, a)) < 1e-6, x
        dv = (v(on, a) - v(on, b)) - (v(off, a) - v(off, b))
        charge += cap_f[x.lower()] * abs(dv)
    idd_on = -on["i(vdd)"]
    assert idd_on > 0 and charge > 0, f"{name}: the enable moves no charge ({charge} C) or draws no current"
    ours_ns = charge / idd_on * 1e9
    theirs = doc["figures"][name]["proxy_ns"]
    assert theirs == pytest.approx(ours_ns, rel=0.01), \
        (f"{name}: box.json's wake-up proxy {theirs:.4g} ns, recomputed {ours_ns:.4g} ns from the raw files and "
         f"ngspice's capacitances; check heron.box.wake_proxy_s and heron.hand.cmim_f")
