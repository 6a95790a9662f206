"""What the benches, the extraction and the gates use equals spec/spec.toml.

No simulator runs here: the decks are taken from the flow's own path (its sim
step, heron.flow.simulate, reading a box.json made here that names the
verification cells, with the runner replaced by a recorder), so a deck that
drifts from the spec, a cell the flow forgets, or a hard-coded condition
anywhere between the spec file and ngspice fails here.

* every verification cell: `.lib cornerMOSlv.lib <mos>`, `.lib cornerRES.lib <res>`,
  `.lib cornerCAP.lib <cap>`, `.temp <temp>`, `Vdd vdd 0 dc <vdd>` (and the
  enable at that vdd) in sp, noise, op and wakeup of both views, which include
  the block's netlist and the kit's diodes.lib (the antenna diode's model);
* sp's `sp lin` lines are the band and the stability window, noise's sweep is
  the band, port z0 and source/load resistances are the spec's z0;
* wakeup: enable pwl edge, tone frequency, amplitude (available tone power
  P = A^2 / (8 z0), worked here), tstop and tstep are the spec's [wakeup];
* two-tone: one deck per power of [twotone], tones f1 and f2 at that power
  each, the transient t_settle plus one period of the spacing at t_step;
* the op and wakeup benches run without rshunt (op reads the off state's
  nanoamperes, wakeup starts from the off state's leakage-set nodes), every
  other bench with it;
* the figure readers get each cell's own temperature, supply and z0;
* every cell of the box pairs with extraction corner 'typ', and klayout-pex runs with
  --pdk ihp-sg13g2 and no other technology or corner option;
* heron.check.judge, through the flow's verdicts, flips at each row's limit;
* build/c/figures.json (written by `make all`, which `make test` runs first)
  names the box's verification cells (build/c/box.json, the typical first) in
  both views and the spec's rows.
"""
from __future__ import annotations

import json
import math
import re
import subprocess
from pathlib import Path

from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT, fake_box
from heron import benches, figures, flow, simulate
from heron.blocks.lna_c import LnaC
from heron.check import judge
from heron.figures import ROW_FIELDS, Figures
from heron.kit import PDK_NAME
from heron.measure import Curve, OpPoint, SParams, Wakeup
from heron.spec import EXTRACTION_CORNERS, load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
BLOCK = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
BENCHES = ("sp", "noise", "op", "wakeup") + tuple(benches.twotone_name(p) for p in SPEC.twotone.powers_dbm)
EPS = 1e-3
#: the verification cells of the box.json made here: the typical cell, the named corners' cells
#: and a vertex no named corner names
VERIFY = [c.cell for c in SPEC.corners] + [next(c.name for c in SPEC.box.searched() if not SPEC.alias(c.name))]


def _flow_tasks(monkeypatch, root: Path) -> list[tuple[str, str, object, benches.Deck, object]]:
    """(view, cell name, folder, deck, conditions) of every run the flow's sim step would start,
    its box.json naming VERIFY; the figures.json it writes names the same cells."""
    seen: list = []
    monkeypatch.setattr(simulate, "run_decks", lambda tasks: seen.extend(tasks))
    blank = SimpleNamespace(figures=Figures(**dict.fromkeys(ROW_FIELDS)), twotone=SimpleNamespace(as_dict=dict),
                            refused={})
    monkeypatch.setattr(simulate, "measure_corner", lambda *a, **k: blank)
    p = flow.BuildPaths(root, BLOCK.name)
    root.mkdir(parents=True, exist_ok=True)
    p.spice.write_text(BLOCK.spice())
    # two texts, so that a view given the other view's netlist shows
    p.pex.write_text(BLOCK.spice() + "* the extracted view's own text\n")
    box = fake_box(SPEC, VERIFY)
    p.box.write_text(json.dumps(box))
    doc = flow.simulate(BLOCK, SPEC, p)
    assert doc["cells"] == box["verify"] and set(doc["cells"]) == set(VERIFY), doc["cells"]
    assert json.loads(p.figures.read_text())["cells"] == box["verify"]
    assert all(list(doc["views"][v]) == box["verify"] for v in flow.VIEWS)
    out = []
    for folder, deck, files, cond in seen:
        rel = Path(folder).relative_to(p.runs)
        view = rel.parts[0]
        assert rel.parts[2] == deck.name, rel
        assert list(files) == [f"{BLOCK.name}.{'pex.' if view == 'extracted' else ''}spice"]
        assert list(files.values()) == [(p.pex if view == "extracted" else p.spice).read_text()], rel
        out.append((view, rel.parts[1], folder, deck, cond))
    return out


def _one(pattern: str, text: str, where: str) -> re.Match:
    found = list(re.finditer(pattern, text, re.M))
    assert len(found) == 1, f"{where}: {len(found)} lines match {pattern!r}"
    return found[0]


def _num(pattern: str, text: str, where: str) -> float:
    return float(_one(pattern, text, where).group(1))


@pytest.fixture
def tasks(monkeypatch, tmp_path):
    return _flow_tasks(monkeypatch, tmp_path)


def test_flow_runs_every_bench_at_every_verification_cell_in_both_views(tasks):
    got = sorted((v, c, d.name) for v, c, _f, d, _cond in tasks)
    want = sorted((v, c, b) for v in flow.VIEWS for c in VERIFY for b in BENCHES)
    assert got == want


def test_the_sim_step_refuses_a_box_it_cannot_hold(monkeypatch, tmp_path):
    """No box.json, or one whose verification cells are not its figures', stops the sim step
    before any run, naming the file and the fix."""
    monkeypatch.setattr(simulate, "run_decks", lambda tasks: pytest.fail("a run started without a sound box.json"))
    p = flow.BuildPaths(tmp_path, BLOCK.name)
    with pytest.raises(RuntimeError, match="box.json missing.*python -m heron box"):
        flow.simulate(BLOCK, SPEC, p)
    box = fake_box(SPEC, VERIFY)
    box["verify"] = box["verify"][:-1]
    p.box.write_text(json.dumps(box))
    with pytest.raises(RuntimeError, match="verification cells are not the rows' worst cells"):
        flow.simulate(BLOCK, SPEC, p)


def test_decks_carry_the_cell_models_temperature_and_supply(tasks):
    for view, cname, _folder, deck, cond in tasks:
        c = SPEC.box.cell(cname)
        t, where = deck.text, f"{view}/{cname}/{deck.name}"
        assert cond.corner == c and cond.z0_ohm == SPEC.z0_ohm, where
        assert _one(r"^\.lib cornerMOSlv\.lib (\S+)$", t, where).group(1) == c.mos
        assert _one(r"^\.lib cornerRES\.lib (\S+)$", t, where).group(1) == c.res
        assert _one(r"^\.lib cornerCAP\.lib (\S+)$", t, where).group(1) == c.cap
        assert _num(r"^\.temp (\S+)$", t, where) == pytest.approx(c.temp_c, abs=1e-9), where
        assert _num(r"^Vdd vdd 0 dc (\S+)$", t, where) == pytest.approx(c.vdd_v, rel=1e-9), where
        if deck.name != "wakeup":                     # enable held high at the cell's supply
            assert _num(r"^Ven en 0 dc (\S+)$", t, where) == pytest.approx(c.vdd_v, rel=1e-9), where
        net = f"{BLOCK.name}.{'pex.' if view == 'extracted' else ''}spice"
        # the block's netlist and the kit's diode models (the block's dpantenna)
        assert sorted(re.findall(r"^\.include (\S+)$", t, re.M)) == sorted([net, "diodes.lib"]), where
        assert _one(r"^Xdut rfin rfout en vdd 0 (\S+)$", t, where).group(1) == BLOCK.name


def _window_of(m: re.Match) -> tuple[int, float, float]:
    return int(m.group(1)), float(m.group(2)), float(m.group(3))


def _assert_window(got: tuple[int, float, float], w, where: str) -> None:
    assert got[0] == w.points, where
    assert got[1] == pytest.approx(w.f_low_hz, rel=1e-9), where
    assert got[2] == pytest.approx(w.f_high_hz, rel=1e-9), where


def test_sweeps_and_ports_are_the_specs(tasks):
    z0 = SPEC.z0_ohm
    for view, cname, _folder, deck, _cond in tasks:
        t, where = deck.text, f"{view}/{cname}/{deck.name}"
        if deck.name == "sp":
            lines = list(re.finditer(r"^sp lin (\d+) (\S+) (\S+) ([01])$", t, re.M))
            assert len(lines) == 2, where
            _assert_window(_window_of(lines[0]), SPEC.band, where + " band")
            assert lines[0].group(4) == "1", where + ": band sweep must also compute NF"
            _assert_window(_window_of(lines[1]), SPEC.stability, where + " stability")
            assert _num(r"^V1 rfin 0 .*portnum 1 z0 (\S+)$", t, where) == pytest.approx(z0)
            assert _num(r"^V2 rfout 0 .*portnum 2 z0 (\S+)$", t, where) == pytest.approx(z0)
        elif deck.name == "noise":
            m = _one(r"^noise v\(rfout\) Vs lin (\d+) (\S+) (\S+)$", t, where)
            _assert_window(_window_of(m), SPEC.band, where)
            assert _num(r"^Rs src rfin (\S+)$", t, where) == pytest.approx(z0)
            assert _num(r"^RL rfout 0 (\S+) noisy=0$", t, where) == pytest.approx(z0)
        elif deck.name == "op":
            assert _num(r"^Rs rfin 0 (\S+)$", t, where) == pytest.approx(z0)
            assert _num(r"^RL rfout 0 (\S+)$", t, where) == pytest.approx(z0)
        elif deck.name == "wakeup":
            assert _num(r"^Rs src rfin (\S+)$", t, where) == pytest.approx(z0)
            assert _num(r"^RL rfout 0 (\S+)$", t, where) == pytest.approx(z0)
        elif deck.name.startswith("twotone_"):
            assert _num(r"^Rs src rfin (\S+)$", t, where) == pytest.approx(z0)
            assert _num(r"^RL rfout 0 (\S+)$", t, where) == pytest.approx(z0)
        else:
            raise AssertionError(f"{where}: a bench this test does not know")
        # rshunt everywhere but op and wakeup (its 1 Tohm per node would add to the off-state
        # current, and move where the off block's nodes start the enable step)
        assert (".option rshunt=1e12" in t) is (deck.name not in ("op", "wakeup")), where
        assert ("* no rshunt: " in t) is (deck.name in ("op", "wakeup")), where


def test_twotone_decks_are_the_specs_twotone_bench(tasks):
    tt, z0 = SPEC.twotone, SPEC.z0_ohm
    # the bench's own geometry, worked here: 3.69 and 3.7 GHz, IM3 at 3.68 and 3.71 GHz, 100 ns window
    assert (tt.f1_hz, tt.f2_hz) == (3.69e9, 3.7e9)
    assert (tt.im3_low_hz, tt.im3_high_hz, tt.window_s) == pytest.approx((3.68e9, 3.71e9, 100e-9))
    assert SPEC.band.f_low_hz <= tt.im3_low_hz and tt.im3_high_hz <= SPEC.band.f_high_hz
    seen = set()
    for view, cname, _folder, deck, _cond in tasks:
        if not deck.name.startswith("twotone_"):
            continue
        t, where = deck.text, f"{view}/{cname}/{deck.name}"
        power = next(p for p in tt.powers_dbm if benches.twotone_name(p) == deck.name)
        seen.add((view, cname, power))
        amp = math.sqrt(8 * z0 * 1e-3 * 10 ** (power / 10))
        m1 = _one(r"^V1 src1 0 dc 0 sin\(0 (\S+) (\S+)\)$", t, where)
        m2 = _one(r"^V2 src src1 dc 0 sin\(0 (\S+) (\S+)\)$", t, where)
        assert float(m1.group(1)) == pytest.approx(amp, rel=1e-5) == float(m2.group(1)), where
        assert (float(m1.group(2)), float(m2.group(2))) == pytest.approx((tt.f1_hz, tt.f2_hz), rel=1e-9), where
        m = _one(r"^tran (\S+) (\S+) 0 (\S+)$", t, where)
        assert float(m.group(1)) == pytest.approx(tt.t_step_s) == float(m.group(3)), where
        assert float(m.group(2)) == pytest.approx(tt.t_settle_s + 1 / (tt.f2_hz - tt.f1_hz)), where
        assert _num(r"^Ven en 0 dc (\S+)$", t, where) == pytest.approx(SPEC.box.cell(cname).vdd_v)
    assert seen == {(v, c, p) for v in flow.VIEWS for c in VERIFY for p in tt.powers_dbm}


def test_wakeup_deck_is_the_specs_wakeup_bench(tasks):
    w, z0 = SPEC.wakeup, SPEC.z0_ohm
    # available power of an EMF of amplitude A behind z0 into a matched z0: (A/2)^2 / (2 z0)
    amp_hand = math.sqrt(8 * z0 * 1e-3 * 10 ** (w.tone_dbm / 10))
    assert amp_hand == pytest.approx(6.32456e-3, rel=1e-5)     # -40 dBm into 50 ohm
    for view, cname, _folder, deck, _cond in tasks:
        if deck.name != "wakeup":
            continue
        c, t, where = SPEC.box.cell(cname), deck.text, f"{view}/{cname}/wakeup"
        pwl = [float(x) for x in _one(r"^Ven en 0 pwl\(([^)]*)\)$", t, where).group(1).split()]
        assert pwl == pytest.approx([0, 0, w.t_enable_s, 0, w.t_enable_s + w.t_rise_s, c.vdd_v],
                                    rel=1e-6, abs=1e-15), where
        m = _one(r"^Vs src 0 dc 0 sin\(0 (\S+) (\S+)\)$", t, where)
        assert float(m.group(1)) == pytest.approx(amp_hand, rel=1e-5), where
        assert float(m.group(2)) == pytest.approx(w.tone_hz, rel=1e-9), where
        m = _one(r"^tran (\S+) (\S+) 0 (\S+)$", t, where)
        assert float(m.group(1)) == pytest.approx(w.t_step_s, rel=1e-9), where
        assert float(m.group(2)) == pytest.approx(w.t_stop_s, rel=1e-9), where
        assert float(m.group(3)) == pytest.approx(w.t_step_s, rel=1e-9), where


def test_figures_read_each_cell_at_its_own_conditions(monkeypatch, tmp_path):
    """measure_corner hands the readers the cell's temperature and supply and the spec's z0."""
    f = np.linspace(SPEC.stability.f_low_hz, SPEC.stability.f_high_hz, SPEC.stability.points)
    fb = np.linspace(SPEC.band.f_low_hz, SPEC.band.f_high_hz, SPEC.band.points)
    sp = SParams(f, np.tile(np.array([[0.1, 0.01], [5.0, 0.1]], complex), (len(f), 1, 1)))
    band = SParams(fb, np.tile(np.array([[0.1, 0.01], [5.0, 0.1]], complex), (len(fb), 1, 1)))
    calls: dict[str, tuple] = {}

    def nf(folder, temp_c, rs_ohm):
        calls["nf"] = (temp_c, rs_ohm)
        return Curve(fb, np.full_like(fb, 3.0)), Curve(fb, np.full_like(fb, 3.1))

    def op(folder, vdd_v):
        calls["op"] = (vdd_v,)
        return OpPoint(3e-3, 1e-9, vdd_v)

    def wk(folder, spec, vdd_v):
        calls["wakeup"] = (spec, vdd_v)
        return Wakeup(50e-9, 15.0, -10.0, 10e-9, 3.6e-3, f[:2], f[:2])

    def two(folder, spec):
        calls["twotone"] = (folder, spec)
        return type("T", (), {"iip3_dbm": -3.0})()

    monkeypatch.setattr(figures, "read_sp", lambda folder: (band, sp, Curve(fb, np.full_like(fb, 3.0))))
    monkeypatch.setattr(figures, "nf_from_noise", nf)
    monkeypatch.setattr(figures, "read_op", op)
    monkeypatch.setattr(figures, "read_wakeup", wk)
    monkeypatch.setattr(figures, "read_twotone", two)
    for c in [SPEC.box.cell(n) for n in VERIFY]:
        calls.clear()
        fig = figures.measure_corner(tmp_path, SPEC, c, None).figures
        assert calls["nf"] == (c.temp_c, SPEC.z0_ohm), c.name
        assert calls["op"] == (c.vdd_v,), c.name
        assert calls["wakeup"][0] is SPEC and calls["wakeup"][1] == c.vdd_v, c.name
        assert calls["twotone"] == (tmp_path, SPEC) and fig.iip3_dbm == -3.0, c.name
        assert fig.pdc_mw == pytest.approx(c.vdd_v * 3.0), c.name
        assert fig.nf_db == pytest.approx(3.1) and fig.s21_db == pytest.approx(20 * np.log10(5.0)), c.name
        # a Monte Carlo sample runs the small-signal benches only: no wake-up, no IIP3
        calls.clear()
        got = figures.measure_corner(tmp_path, SPEC, c, None, figures.SMALL_SIGNAL)
        fig = got.figures
        assert got.twotone is None
        assert "wakeup" not in calls and "twotone" not in calls
        assert fig.wakeup_ns is None and fig.iip3_dbm is None


def test_every_cell_extracts_at_the_one_typical_stack(kit, monkeypatch, tmp_path):
    """The kpex command line and environment, captured at the subprocess call (nothing runs)."""
    assert EXTRACTION_CORNERS == ("typ",)
    assert SPEC.box.extraction == "typ"
    assert all(c.extraction == "typ" for c in SPEC.box.cells() + SPEC.corners)
    from heron import signoff
    seen: dict = {}

    def fake_run(cmd, *args, cwd=None, env=None, **kwargs):
        seen["cmd"], seen["env"] = list(cmd), dict(env or {})
        (Path(cwd) / f"{BLOCK.name}_k25d_pex_netlist.spice").write_text("* fake\n")
        return subprocess.CompletedProcess(cmd, 0, stdout="", stderr=None)

    monkeypatch.setattr(signoff.subprocess, "run", fake_run)
    monkeypatch.setattr(signoff.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setenv("PDK", "sky130A")                 # a machine default naming another kit
    signoff.run_pex(tmp_path / "x.gds", BLOCK.name, tmp_path / "pex")
    cmd = seen["cmd"]
    assert "extract" in cmd
    k = [i for i, a in enumerate(cmd) if a == "--pdk" or a.startswith("--pdk=")]
    assert len(k) == 1 and cmd[k[0] + 1] == PDK_NAME == "ihp-sg13g2", cmd
    options = {a.split("=")[0] for a in cmd if a.startswith("-")}
    allowed = {"--pdk", "--gds", "--cell", "--2.5D", "--mode", "--out-dir", "--threads", "--blackbox"}
    assert options <= allowed, f"unexpected kpex options {options - allowed}"
    assert seen["env"].get("PDK") == PDK_NAME            # the child sees this kit, whatever the shell says


def _sides(row) -> tuple[float, float]:
    """(a value just inside, a value just outside) the row's limit."""
    if row.kind in ("min", "window_min"):
        return row.limit + EPS, row.limit - EPS
    if row.kind in ("max", "window_max"):
        return row.limit - EPS, row.limit + EPS
    raise AssertionError(f"row {row.name}: kind {row.kind} has no side")


def test_gates_use_the_spec_limits():
    rows = [r for r in SPEC.rows if r.kind != "zero"]
    for inside_or_out in (0, 1):
        values = {r.name: _sides(r)[inside_or_out] for r in rows}
        figs = {"cells": VERIFY, "views": {v: {c: dict(values) for c in VERIFY} for v in flow.VIEWS}}
        got = flow.verdicts(SPEC, figs)
        assert sorted({(view, cell) for view, cell, _v in got}) == sorted(
            (v, c) for v in flow.VIEWS for c in VERIFY)
        for view, cell, v in got:
            r = SPEC.row(v.row)
            assert v.limit == r.limit and v.target == r.target and v.strict == r.strict, r.name
            assert v.passed is (inside_or_out == 0), (view, cell, r.name, values[r.name], r.limit)
    for r in rows:
        inside, outside = _sides(r)
        assert judge(r, inside).passed and not judge(r, outside).passed, r.name
        assert judge(r, r.limit).passed is (not r.strict), r.name   # the limit itself


def test_figures_json_names_the_box_verification_cells_and_rows():
    """The figures the flow wrote (make test runs `make all` first) name the box's verification
    cells (build/c/box.json, the typical first) and the spec's rows."""
    p = flow.paths("c")
    for f in (p.box, p.figures):
        if not f.is_file():
            pytest.fail(f"{f} missing: run `make all` before the tests")
    doc, box = json.loads(p.figures.read_text()), json.loads(p.box.read_text())
    assert "cells" in doc, f"{p.figures} names no cells (written before the corner box): re-run `make all`"
    assert doc["cells"] == box["verify"], "figures.json is not at box.json's verification cells: re-run `make all`"
    assert doc["cells"][0] == SPEC.box.centre.name
    searched = {c.name for c in SPEC.box.searched()}
    assert all(c in searched for c in doc["cells"]), doc["cells"]
    assert set(doc["views"]) == set(flow.VIEWS)
    for view, cells in doc["views"].items():
        assert list(cells) == doc["cells"], view
        for cname, rows in cells.items():
            assert set(rows) == {r.name for r in SPEC.rows} == set(ROW_FIELDS), (view, cname)


def test_monte_carlo_decks_are_the_specs_kinds_at_the_typical_cell(monkeypatch, tmp_path):
    """Every kind of spec [montecarlo]: its three sections, the typical cell's temperature
    and supply, seed_base + i for sample i, sp, noise and op only (captured, nothing runs)."""
    from heron import montecarlo
    seen: list = []
    monkeypatch.setattr(montecarlo, "run_decks", lambda tasks: seen.extend(tasks))
    monkeypatch.setattr(montecarlo, "measure_corner", lambda *a, **k: figures.Measured(None, None))
    tt, mcs = SPEC.box.centre, SPEC.montecarlo
    for kind in mcs.kinds:
        for view in flow.VIEWS:
            seen.clear()
            seeds = montecarlo.seeds(SPEC, 3)
            assert seeds == (mcs.seed_base, mcs.seed_base + 1, mcs.seed_base + 2)
            montecarlo.run_samples(BLOCK.name, view, BLOCK.spice(), SPEC, montecarlo.mc_corner(SPEC, kind),
                                   kind.name, seeds, tmp_path)
            assert sorted((c.seed, d.name) for _f, d, _files, c in seen) == sorted(
                (s, b) for s in seeds for b in ("sp", "noise", "op"))
            for folder, deck, files, cond in seen:
                t, where = deck.text, f"{kind.name}/{view}/{folder.name}"
                assert _one(r"^\.lib cornerMOSlv\.lib (\S+)$", t, where).group(1) == kind.mos
                assert _one(r"^\.lib cornerRES\.lib (\S+)$", t, where).group(1) == kind.res
                assert _one(r"^\.lib cornerCAP\.lib (\S+)$", t, where).group(1) == kind.cap
                assert _num(r"^\.temp (\S+)$", t, where) == pytest.approx(tt.temp_c)
                assert _num(r"^Vdd vdd 0 dc (\S+)$", t, where) == pytest.approx(tt.vdd_v)
                assert int(_num(r"^\.option seed=(\S+)$", t, where)) == cond.seed
                assert cond.mc_kind == kind.name and cond.corner.mos == kind.mos
                assert list(files) == [f"{BLOCK.name}.{'pex.' if view == 'extracted' else ''}spice"]


def test_the_monte_carlo_step_gives_each_view_its_own_netlist(monkeypatch, tmp_path):
    """The flow's Monte Carlo step (heron.flow.montecarlo) on a build whose schematic and
    extracted netlists differ: every deck of a view's samples gets that view's text, and the
    record names it (file and SHA-256), so the check can hold it to the build."""
    from heron import montecarlo
    seen: list = []
    monkeypatch.setattr(montecarlo, "run_decks", lambda tasks: seen.extend(tasks))
    blank = Figures(**dict.fromkeys(ROW_FIELDS))
    monkeypatch.setattr(montecarlo, "measure_corner", lambda *a, **k: figures.Measured(blank, None))
    p = flow.BuildPaths(tmp_path, BLOCK.name)
    p.spice.write_text(BLOCK.spice())
    p.pex.write_text(BLOCK.spice() + "* the extracted view's own text\n")
    tt = SPEC.box.centre.name
    p.figures.write_text(json.dumps({"cells": [tt], "views": {v: {tt: blank.as_dict()} for v in flow.VIEWS}}))
    doc = flow.montecarlo(BLOCK, SPEC, p, 2, SPEC.montecarlo.ci_kinds, p.mc)
    own = {"schematic": p.spice, "extracted": p.pex}
    ran = {}
    for folder, _deck, files, cond in seen:
        assert list(files) == [own[cond.view].name], folder
        ran.setdefault(cond.view, set()).update(files.values())
    assert ran == {v: {own[v].read_text()} for v in flow.VIEWS}
    for kname in SPEC.montecarlo.ci_kinds:
        for view in flow.VIEWS:
            assert doc["kinds"][kname]["views"][view]["netlist"] == montecarlo.netlist_record(
                own[view].name, own[view].read_text()), (kname, view)
    assert montecarlo.netlist_problems(json.loads(p.mc.read_text()), own) == []
