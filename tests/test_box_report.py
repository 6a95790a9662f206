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
