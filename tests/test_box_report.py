"""The committed report of the whole corner box (docs/corner_box.md, written by
`make box`) against CI's search of the vertices (build/<key>/box.json).

CI searches only the 81 vertices (spec [box] search); it may do so because the
report, from all 405 cells, shows every block's worst cells are vertices and the
wake-up proxy names the slowest cell. These tests hold that claim to the current
design: the report must cover every block, every row's worst over the whole box
must equal its worst over the vertices, CI's search must find the same worst
value at the same vertex (else the sizing changed since the report: run `make
box` and commit docs/corner_box.md), and the proxy's cell must be the one the
enable-step sweep found slowest.
"""
from __future__ import annotations

import json

import pytest

from conftest import BOX_COMFORT, fake_box
from heron import box as bx
from heron import box_report as br
from heron import flow

SPEC = flow.spec()
REPORT = flow.ROOT / br.REPORT
#: CI's search against the report's numbers (each printed to 6 significant digits)
RTOL = 1e-5


def _report() -> dict:
    assert REPORT.is_file(), f"{br.REPORT} missing: run `make box` and commit it"
    return br.read_report(REPORT)


def _box(key: str) -> dict:
    p = flow.paths(key).box
    assert p.is_file(), f"{p} missing: run `make` (python -m heron box {key})"
    return json.loads(p.read_text())


def _same(a: str, b: float | None) -> bool:
    if a == "none" or b is None:
        return a == "none" and b is None
    return abs(float(a) - b) <= RTOL * max(1.0, abs(b))


def test_report_covers_every_block_and_every_row():
    rep = _report()
    for key in flow.BLOCKS:
        name = flow.block(key).name
        assert name in rep, f"{br.REPORT} has no section for {name}: run `make box`"
        assert set(rep[name]["rows"]) == set(bx.BOX_ROWS), (
            f"{br.REPORT} {name}: rows {sorted(rep[name]['rows'])}, the search measures {bx.BOX_ROWS}; run `make box`")
        assert "wakeup" in rep[name], f"{br.REPORT} {name}: no enable-step sweep; run `make box`"


def test_every_worst_cell_is_a_vertex():
    """The condition on which CI searches only the vertices: each row's worst over the
    whole box is reached at a vertex, for every block (every row) and every attempt of its
    record (the binding rows: the record judges an attempt by them alone; an attempt's
    stretch rows are printed in the report and judged nowhere)."""
    for name, tables in _report().items():
        for table, rows in tables.items():
            if table == "wakeup":
                continue
            judged = [r for r in rows if table == "rows" or SPEC.row(r).binding]
            for row, cells in ((r, rows[r]) for r in judged):
                _, w_all, c_all, w_v, c_v, at = cells
                assert at == "yes" and w_all == w_v, (
                    f"{br.REPORT} {name} {table} {row}: worst {w_all} at {c_all} over the box, {w_v} at {c_v} over "
                    f"the vertices; CI must search all 405 cells: set spec [box] search = \"all\"")
                assert SPEC.box.is_vertex(c_v), f"{br.REPORT} {name} {row}: {c_v} is not a vertex of the box"


def test_ci_search_finds_the_reports_worst_cells():
    """CI's box.json of each block: the same worst value at the same vertex as the report
    (the report is of the current design)."""
    rep = _report()
    for key in flow.BLOCKS:
        doc = _box(key)
        name = doc["block"]
        for w in bx.worst_from_json(doc):
            if w.by_proxy:
                continue
            _, _, _, w_v, c_v, _ = rep[name]["rows"][w.row]
            assert _same(w_v, w.value) and c_v == w.cell, (
                f"{name} {w.row}: CI's search finds {w.value} at {w.cell}, {br.REPORT} says {w_v} at {c_v}; the "
                f"design changed since the report: run `make box` and commit {br.REPORT}")


def test_proxy_names_the_slowest_cell():
    """The enable step swept over all 405 cells: the proxy's cell is the slowest, and CI's
    proxy names the same cell."""
    rep = _report()
    for key in flow.BLOCKS:
        doc = _box(key)
        text = rep[doc["block"]]["wakeup"]["text"][0]
        assert "names the true worst cell" in text, f"{br.REPORT} {doc['block']}: {text}"
        proxy = next(w for w in bx.worst_from_json(doc) if w.by_proxy)
        assert f"names {proxy.cell}," in text, (
            f"{doc['block']}: CI's proxy names {proxy.cell}, {br.REPORT} says: {text}; run `make box`")


def test_report_reads_what_it_writes(tmp_path):
    """read_report on a written table: a row not at a vertex reads as NO; the wake-up text is kept."""
    doc = _box(next(iter(flow.BLOCKS)))
    doc = dict(doc, wakeup_sweep={c: 10.0 + i for i, c in enumerate(doc["figures"])})
    lines = [f"## {doc['block']}", ""] + br.block_lines(SPEC, doc)
    p = tmp_path / "r.md"
    p.write_text("\n".join(lines))
    got = br.read_report(p)[doc["block"]]
    assert set(got["rows"]) == set(bx.BOX_ROWS)
    assert got["wakeup"]["text"][0].startswith("The enable step swept")
    # the sweep here rises with box order, so its slowest cell is the last one, not the proxy's
    assert "MISSES the true worst cell" in got["wakeup"]["text"][0]


@pytest.mark.parametrize("reverse", [False, True])
def test_wake_reach_names_the_longest_wakeup(reverse):
    """The slowest cell is the longest wake-up over unequal cells (one far slower, one far
    faster than the rest), whichever end of the sweep each sits at; a cell that never
    settled is slower than any; the report prints the slowest."""
    doc = fake_box(SPEC, [SPEC.box.centre.name])
    cells = list(doc["figures"])
    if reverse:
        cells = cells[::-1]
    slow, fast = cells[1], cells[-2]
    sweep = {c: 20.0 + 0.01 * i for i, c in enumerate(cells)}
    sweep[slow], sweep[fast] = 40.0, 5.0
    w = br.wake_reach(SPEC, dict(doc, wakeup_sweep=sweep))
    assert (w.true_cell, w.true_ns) == (slow, 40.0), w
    assert f"the slowest wake-up is 40 ns at {slow}" in "\n".join(br.block_lines(SPEC, dict(doc, wakeup_sweep=sweep)))
    sweep[fast] = None
    w = br.wake_reach(SPEC, dict(doc, wakeup_sweep=sweep))
    assert (w.true_cell, w.true_ns) == (fast, None), w


# ---- the report's worst, slowest and ranks on unequal made-up boxes ---------------------

#: comfortable figures every cell of a made-up box reads unless a test moves one
_BASE = dict(BOX_COMFORT, nf_db=2.0)


def _whole_box(moved: dict[str, dict[str, float]], proxy_ns: dict[str, float] | None = None) -> dict:
    """box_full.json over all 405 cells as heron/box.py writes it, every cell at _BASE but
    for the figures `moved` gives it (cell -> row -> value), its proxy at proxy_ns[cell]
    (else 5 ns)."""
    from heron.figures import Figures, ROW_FIELDS
    proxy_ns = proxy_ns or {}
    results = {}
    for c in SPEC.box.cells():
        f = {**dict.fromkeys(ROW_FIELDS), **_BASE, **moved.get(c.name, {})}
        results[c.name] = bx.CellResult(c.name, Figures(**f), proxy_ns.get(c.name, 5.0))
    return bx.to_json("lna_c", SPEC, "all", SPEC.box.cells(), results)


def _worse(row: str, by: float) -> float:
    """_BASE's value of the row moved `by` toward its failing side (by < 0: toward passing)."""
    return _BASE[row] + (by if SPEC.row(row).sense == "max" else -by)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("row", bx.BOX_ROWS)
def test_row_reach_is_the_worst_over_the_box_and_over_the_vertices(row, swap):
    """Per row, of unequal cells: a cell inside the box far the worst, two vertices one worse
    and one better than the rest (then the two swapped): the whole box's worst is the inside
    cell's (not at a vertex, the report's NO), the vertices' is the worse vertex's; with the
    inside cell passing, the worst is the vertex's (yes). The better value is the one a
    min-max swap would name."""
    inside = next(c.name for c in SPEC.box.cells() if not SPEC.box.is_vertex(c.name))
    v1, v2 = [c.name for c in SPEC.box.vertices() if c.name != SPEC.box.centre.name][3:5]
    bad, good = (v2, v1) if swap else (v1, v2)
    moved = {inside: {row: _worse(row, 3.0)}, bad: {row: _worse(row, 1.0)}, good: {row: _worse(row, -2.0)}}
    r = {x.row: x for x in br.row_reach(SPEC, _whole_box(moved))}[row]
    assert (r.worst_all, r.cell_all) == (pytest.approx(_worse(row, 3.0)), inside), r
    assert (r.worst_vertex, r.cell_vertex) == (pytest.approx(_worse(row, 1.0)), bad), r
    assert not r.at_vertex
    moved[inside] = {row: _worse(row, 0.5)}
    doc = dict(_whole_box(moved), wakeup_sweep={c.name: 20.0 for c in SPEC.box.cells()})
    r = {x.row: x for x in br.row_reach(SPEC, doc)}[row]
    assert (r.worst_all, r.cell_all, r.cell_vertex, r.at_vertex) == (pytest.approx(_worse(row, 1.0)), bad, bad, True)
    line = next(x for x in br.block_lines(SPEC, doc) if x.startswith(f"| {row} |"))
    assert line == f"| {row} | {_worse(row, 1.0):.6g} | {bad} | {_worse(row, 1.0):.6g} | {bad} | yes |", line


@pytest.mark.parametrize("reverse", [False, True])
def test_five_slowest_cells_are_the_longest_wakeups_with_the_proxys_rank(reverse):
    """The report's table of the five slowest cells: the cell that never settled first, then
    falling wake-up; each with its proxy's rank over the box, 1 the longest proxy. Unequal
    wake-ups and proxies, each laid over the cells one way and then the other."""
    cells = [c.name for c in SPEC.box.cells()]
    if reverse:
        cells = cells[::-1]
    sweep = {c: 20.0 + 0.001 * i for i, c in enumerate(cells)}
    proxy = {c: 5.0 + 0.001 * i for i, c in enumerate(cells)}
    # six marked cells: wake-ups 40, 35, 30, 25 ns and one that never settled; one far fastest
    mark = cells[10:16]
    for c, w, p in zip(mark, (30.0, None, 25.0, 40.0, 35.0, 1.0), (9.0, 6.0, 12.0, 7.0, 0.1, 8.0)):
        sweep[c], proxy[c] = w, p
    doc = dict(_whole_box({}, proxy), wakeup_sweep=sweep)
    lines = br.block_lines(SPEC, doc)
    i = next(k for k, x in enumerate(lines) if x.startswith("| cell |"))
    table = [[x.strip() for x in ln.strip().strip("|").split("|")] for ln in lines[i + 2:i + 7]]
    # every unmarked cell wakes in 20-20.4 ns, later than the marked 1 ns, sooner than the rest
    want = [(mark[1], "none"), (mark[3], "40"), (mark[4], "35"), (mark[0], "30"), (mark[2], "25")]
    assert [(t[0], t[1]) for t in table] == want, table
    # proxy ranks over the box: 12, 9, 8, 7 and 6 ns first (every unmarked cell reads
    # 5-5.4 ns, below them), 0.1 ns last
    ranks = {t[0]: int(t[3]) for t in table}
    assert ranks == {mark[1]: 5, mark[3]: 4, mark[4]: len(cells), mark[0]: 2, mark[2]: 1}, ranks
