"""The flow, one step per function, each reading the previous step's files.

spec + sizing -> block object -> netlist, CDL, GDS -> DRC, LVS, extraction
-> the corner box searched (sp and op, schematic, every cell) -> box.json
-> benches (schematic and extracted, at the box's worst cells and the typical)
-> figures.json -> check.
The Makefile calls these steps (`python -m heron STEP BLOCK`); each writes
into build/<block>/ only.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .blocks.lna_c import LnaC
from . import misses as ml
from .check import judge, limit_text
from .deliverables import Inventory, load_inventory, signoff_record, status
from .figures import Figures
from .simulate import simulate_view
from .spec import Spec, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "spec.toml"
MISSES_FILE = ROOT / "MISSES.md"
DELIVERABLES_FILE = ROOT / "spec" / "deliverables.toml"
# block key -> (class, sizing file)
BLOCKS = {"c": (LnaC, ROOT / "spec" / "sizing_c.toml")}
VIEWS = ("schematic", "extracted")


@dataclass(frozen=True)
class BuildPaths:
    root: Path
    name: str

    @property
    def spice(self) -> Path: return self.root / f"{self.name}.spice"
    @property
    def cdl(self) -> Path: return self.root / f"{self.name}.cdl"
    @property
    def gds(self) -> Path: return self.root / f"{self.name}.gds"
    @property
    def pex(self) -> Path: return self.root / f"{self.name}.pex.spice"
    @property
    def drc(self) -> Path: return self.root / "drc.json"
    @property
    def lvs(self) -> Path: return self.root / "lvs.json"
    @property
    def figures(self) -> Path: return self.root / "figures.json"
    @property
    def runs(self) -> Path: return self.root / "runs"
    @property
    def mc(self) -> Path: return self.root / "mc.json"
    @property
    def attempts(self) -> Path: return self.root / "attempts.json"
    @property
    def box(self) -> Path: return self.root / "box.json"     # its run folders: box/<cell>/<bench>/


def block(key: str):
    if key not in BLOCKS:
        raise SystemExit(f"unknown block {key!r}; blocks: {', '.join(BLOCKS)}")
    cls, sizing = BLOCKS[key]
    return cls.from_file(sizing.relative_to(ROOT))


def paths(key: str, root: Path | None = None) -> BuildPaths:
    b = block(key)
    return BuildPaths(root or ROOT / "build" / key, b.name)


def spec() -> Spec:
    return load_spec(SPEC_FILE.relative_to(ROOT))


def inventory() -> Inventory:
    return load_inventory(DELIVERABLES_FILE.relative_to(ROOT))


# ---- steps -------------------------------------------------------------------

def write_netlists(b, p: BuildPaths) -> None:
    p.root.mkdir(parents=True, exist_ok=True)
    p.spice.write_text(b.spice())
    p.cdl.write_text(b.cdl())


def write_gds(b, gds: Path) -> Path:
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout = b.layout()
    layout.write(str(gds))
    return gds


def area_mm2(gds: Path, top: str) -> float:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width() * box.height() * 1e-6


def drc(b, gds: Path, run_dir: Path, out_json: Path) -> dict:
    from .signoff import drc_record, run_drc
    r = run_drc(gds, run_dir, b.name)
    res = drc_record(r)
    out_json.write_text(json.dumps(res, indent=2) + "\n")
    return res


def spirals_of(b) -> tuple:
    from .devices import Spiral
    return tuple(d for d in b.devices() if isinstance(d, Spiral))


def lvs(b, gds: Path, cdl: Path, run_dir: Path, out_json: Path) -> dict:
    """The kit's LVS, and for a block with spirals our coil check beside it
    (heron/coil_check.py: the kit's LVS does not see inside a coil's marker)."""
    from .signoff import interface_reasons, run_lvs, subckt_ports
    r = run_lvs(gds, cdl, run_dir, b.name, b.ports)
    # the netlist the benches simulate has the interface LVS held the CDL to
    reasons = list(r.reasons) + interface_reasons(b.name, subckt_ports(b.spice(), b.name, f"{b.name} ngspice netlist"),
                                                  b.ports, f"{b.name} ngspice netlist")
    coils = []
    if spirals_of(b):
        from .coil_check import check_coils
        for c in check_coils(gds, b.name, spirals_of(b)):
            coils.append({"name": c.name, "turns_netlist": c.turns_netlist, "turns_drawn": c.turns_drawn,
                          "xor_um2": dict(c.xor_um2), "ok": c.ok})
            reasons += list(c.reasons)
    res = {"match": r.match and not reasons, "kit_match": r.kit_match, "reasons": reasons, "coils": coils}
    out_json.write_text(json.dumps(res, indent=2) + "\n")
    return res


def normalise_pex(raw: str, name: str, ports: tuple[str, ...]) -> str:
    """Make the extracted netlist a drop-in for the schematic: same name, same port order.

    The extracted subcircuit's pins come from the layout's pin labels; any
    missing or extra port is an error (LVS should already have said so).
    """
    from .pex_reduce import set_subckt_header
    return set_subckt_header(raw, name, name, ports)


# Resistors below this are merged away before simulation (heron/pex_reduce.py):
# 0.1 ohm moved no S-parameter of lna_c by more than 0.07 dB and cut the nodes 3x.
PEX_R_SHORT_OHM = 0.1


def pex_cut_path(run_dir: Path) -> Path:
    """The extraction copy with the coils cut out (heron/spiral_pex.py), beside run_dir."""
    return run_dir.parent / f"{run_dir.name}_cut.gds"


def full_pex_path(out: Path) -> Path:
    return out.with_name(out.name.replace(".pex.spice", ".pex_full.spice"))


def pex(b, gds: Path, run_dir: Path, out: Path) -> Path:
    """Extract, name the ports as the schematic does, keep the full netlist beside
    the reduced one the benches simulate. A block with spirals is extracted with
    its coils cut out and our lumped model in their place (heron/spiral_pex.py)."""
    from .pex_reduce import reduce_netlist
    from .signoff import run_pex
    coils = spirals_of(b)
    src, body, extra = gds, b.name, ()
    if coils:
        from . import spiral_pex
        cut = spiral_pex.cut_coils(gds, pex_cut_path(run_dir), b.name, coils, b.ports)
        if cut.coil_metal_um2 != 0:
            raise RuntimeError(f"{cut.gds}: {cut.coil_metal_um2} um2 of coil metal left after the cut")
        src, body, extra = cut.gds, f"{b.name}__cut", cut.coil_nets
    # kpex's TICER first (exact to 0.001 dB on lna_c): the R merge below then
    # moves S21 by 0.05 dB instead of 0.12 dB, and the transient runs 2x faster
    raw = Path(run_pex(src, b.name, run_dir, reduce="ticer")).read_text()
    head = f"* {b.name}: extracted by klayout-pex (2.5D, RC) from {gds.name}\n"
    if coils:
        from . import spiral_pex
        from .pex_reduce import set_subckt_header
        full = head + spiral_pex.wrap(set_subckt_header(raw, b.name, body, b.ports + extra),
                                      body, b.name, b.ports, extra, coils)
    else:
        full = head + normalise_pex(raw, b.name, b.ports)
    full_pex_path(out).write_text(full)
    reduced, stats = reduce_netlist(full, body, PEX_R_SHORT_OHM)
    out.write_text(f"* reduced by heron/pex_reduce.py (R < {PEX_R_SHORT_OHM} ohm merged): {stats.line()}\n"
                   + reduced)
    return out


def caps_of(b) -> tuple:
    from .devices import Cap
    return tuple(d for d in b.devices() if isinstance(d, Cap))


def box_search(b, s: Spec, p: BuildPaths, everything: bool = False, out: Path | None = None) -> dict:
    """The corner box searched (heron/box.py): sp and op at every cell CI's search names
    (spec [box] search), or at all of them (`everything`: make box), on the schematic;
    per row the worst cell, its value and the failing count -> box.json (or `out`)."""
    from . import box as bx
    cells = s.box.cells() if everything else s.box.searched()
    out = out or p.box
    res = bx.search(b.name, p.spice.read_text(), s, cells, caps_of(b), b.ports, out.with_suffix(""))
    doc = bx.to_json(b.name, s, "all" if everything else s.box.search, cells, res)
    out.write_text(json.dumps(doc, indent=2) + "\n")
    return doc


def verification_cells(s: Spec, p: BuildPaths) -> tuple:
    """The cells every bench runs at: box.json's rows' worst cells and the typical."""
    from . import box as bx
    doc = bx.load(p.box)
    if doc is None:
        raise RuntimeError(f"{p.box} missing: the cells every bench runs at come from the corner box; run "
                           f"`python -m heron box KEY` (make does) first")
    bad = bx.problems(s, doc, str(p.box))
    if bad:
        raise RuntimeError("; ".join(bad))
    return tuple(s.box.cell(n) for n in doc["verify"])


def simulate(b, s: Spec, p: BuildPaths, views: tuple[str, ...] = VIEWS) -> dict:
    """Every bench of both views at the box's verification cells -> figures.json: the
    cells ("cells", as box.json names them), the rows per view and cell ("views"), and
    the two-tone runs behind each IIP3 ("twotone"), and per view and cell the rows whose
    bench output was refused, with why ("refused": such a row has no figure)."""
    from .simulate import drop_stale
    cells = verification_cells(s, p)
    area = area_mm2(p.gds, b.name) if p.gds.is_file() else None
    out = {"cells": [c.name for c in cells], "views": {}, "twotone": {}, "refused": {}}
    for view in views:
        net = p.spice if view == "schematic" else p.pex
        drop_stale(p.runs / view, {c.name for c in cells})    # a cell no longer worst leaves no result behind
        got = simulate_view(b.name, view, net.read_text(), s, p.runs, cells,
                            area_mm2=area if view == "extracted" else None)
        out["views"][view] = {c: m.figures.as_dict() for c, m in got.items()}
        out["twotone"][view] = {c: m.twotone.as_dict() for c, m in got.items()}
        out["refused"][view] = {c: m.refused for c, m in got.items() if m.refused}
    p.figures.write_text(json.dumps(out, indent=2) + "\n")
    return out


def typical(figs: dict, s: Spec, view: str) -> dict:
    """The typical cell's figures of one view of a figures.json."""
    return figs["views"][view][s.box.centre.name]


def montecarlo(b, s: Spec, p: BuildPaths, n: int, kinds: tuple[str, ...], out: Path,
               views: tuple[str, ...] = VIEWS) -> dict:
    """Fixed-seed Monte Carlo (heron/montecarlo.py): n samples of every kind on every view,
    each held against the binding rows with the typical cell of figures.json as the
    nominal; written to `out` (mc.json for CI's short run), run folders beside it."""
    from . import montecarlo as mc
    if not p.figures.is_file():
        raise RuntimeError(f"{p.figures} missing: the Monte Carlo's nominal is the typical cell of "
                           f"figures.json; run `make` (sim step) first")
    figs = json.loads(p.figures.read_text())["views"]
    root = out.with_suffix("")
    doc = {"block": b.name, "corner": s.box.centre.name, "seed_base": s.montecarlo.seed_base, "kinds": {}}
    for kname in kinds:
        kind = s.montecarlo.kind(kname)
        corner = mc.mc_corner(s, kind)
        doc["kinds"][kname] = {"sort": kind.sort, "why": kind.why, "views": {}}
        for view in views:
            net = p.spice if view == "schematic" else p.pex
            text = net.read_text()
            samples = mc.run_samples(b.name, view, text, s, corner, kname, mc.seeds(s, n), root)
            nominal = Figures.from_dict(figs[view][s.box.centre.name])
            corners = {c: Figures.from_dict(f) for c, f in figs[view].items()}
            # the text the samples ran, named in the record: the check holds it to the view's netlist
            doc["kinds"][kname]["views"][view] = mc.view_record(s, corner, samples, nominal, corners,
                                                                mc.netlist_record(net.name, text))
    out.write_text(json.dumps(doc, indent=2) + "\n")
    return doc


def attempts(key: str, s: Spec, p: BuildPaths) -> tuple[object, dict, list[str]]:
    """The block's out-of-reach record (heron/attempts.py): every attempt re-simulated at
    schematic level over the corner box, the record held to their figures; attempts.json."""
    from . import attempts as at
    rec_path = ROOT / inventory().reach.record.format(key=key)
    rec = at.load_record(rec_path.relative_to(ROOT), s)
    cls, _ = BLOCKS[key]
    results = at.simulate(cls, rec, s, p.root / "attempts")
    failures = at.check(rec, results, s, inventory().ratchet.tolerance)
    p.attempts.write_text(json.dumps(at.results_to_json(rec, results), indent=2) + "\n")
    return rec, results, failures


def reach_record(key: str, s: Spec):
    """The block's out-of-reach record, or None when it has none."""
    from . import attempts as at
    path = ROOT / inventory().reach.record.format(key=key)
    return at.load_record(path.relative_to(ROOT), s) if path.is_file() else None


# ---- check ---------------------------------------------------------------------

def verdicts(s: Spec, figures: dict) -> list[tuple[str, str, object]]:
    """(view, cell, Verdict) for every row, view and verification cell."""
    out = []
    for view, per_cell in figures["views"].items():
        for c in figures["cells"]:
            if c not in per_cell:
                raise RuntimeError(f"figures.json has no cell {c!r} in view {view}; re-run the sims")
            f = Figures.from_dict(per_cell[c])
            for row in s.rows:
                out.append((view, c, judge(row, f.value(row.name))))
    return out


#: sp's NF referred to 290 K (the box) against the noise bench's at the same cell (the
#: verification): NOTES.md, the two agreed to 0.001 dB at 27 C with a noiseless load
NF_SP_NOISE_DB = 0.01


def box_checks(s: Spec, doc: dict | None, figs: dict, where: str) -> tuple[list[str], list[str]]:
    """(lines, failures): the box printed and held (heron/box.py problems), the figures run
    at its verification cells, and its NF (sp, 290 K) against the noise bench's there."""
    from . import box as bx
    if doc is None:
        return [], [f"{where} missing: run `python -m heron box KEY`"]
    lines = bx.lines(s, doc)
    failures = bx.problems(s, doc, where)
    if figs.get("cells") != doc.get("verify"):
        failures.append(f"figures.json was run at {figs.get('cells')}, but the box's verification cells are "
                        f"{doc.get('verify')} (a worst cell moved); re-run `python -m heron sim KEY`")
    lines.append(f"   NF from sp (referred to 290 K) against the noise bench at the verification cells "
                 f"(agree within {NF_SP_NOISE_DB:g} dB):")
    sch = figs["views"].get("schematic", {})
    for c in figs.get("cells", []):
        a, n = doc["figures"].get(c, {}).get("nf_db"), sch.get(c, {}).get("nf_db")
        ok = a is not None and n is not None and abs(a - n) <= NF_SP_NOISE_DB
        lines.append(f"   {s.cell_label(c):<34} sp {a if a is None else format(a, '.4f')} dB, noise "
                     f"{n if n is None else format(n, '.4f')} dB  {'agree' if ok else 'DISAGREE'}")
        if not ok:
            failures.append(f"{where}: NF at {c} from sp ({a} dB, 290 K) and from the noise bench ({n} dB) "
                            f"disagree by more than {NF_SP_NOISE_DB:g} dB; the search's NF cannot be trusted")
    return lines, failures


def twotone_line(t: dict) -> str:
    """One two-tone record of figures.json as printed: per input power, the larger of the two
    tones and of the two IM3 products at the output; per pair of neighbouring powers, the
    least and the greatest slope of the two tones and of the two products."""
    pts = t["points"]
    pin = "/".join(f"{q['power_dbm']:g}" for q in pts)
    fund = "/".join(f"{max(q['fund_dbm']):.1f}" for q in pts)
    im3 = "/".join(f"{max(q['im3_dbm']):.1f}" for q in pts)

    def sl(pairs) -> str:
        return "/".join(f"{min(x):.2f}-{max(x):.2f}" for x in pairs)
    head = (f"at {pin} dBm in: larger tone {fund} dBm, larger IM3 {im3} dBm out; slopes (least-greatest) "
            f"tones {sl(t['fund_slopes'])}, IM3 {sl(t['im3_slopes'])} dB/dB; ")
    if t["iip3_dbm"] is None:
        return head + f"IIP3 refused: {t['refused']}"
    lo, hi = t["iip3_side_dbm"]
    return head + f"IIP3 {t['iip3_dbm']:.2f} dBm (low side {lo:.2f}, high side {hi:.2f})"


def _shown(path: Path) -> str:
    """A build file as messages name it: relative to the project when inside it."""
    return str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


@dataclass(frozen=True)
class CheckResult:
    lines: list[str]
    failures: list[str]
    summary: str = ""     # the closing line: never "PASS" while a binding figure misses


def check(key: str, p: BuildPaths | None = None) -> CheckResult:
    b = block(key)
    p = p or paths(key)
    s = spec()
    lines, failures = [], []
    say = lines.append
    say(f"== {b.name}: the table, every limit the specification's figure ({SPEC_FILE.relative_to(ROOT)}, "
        f"held to it by heron/spec.py) ==")
    for r in s.rows:
        say(f"   {r.name:<10} {'binding' if r.binding else 'stretch':<8} "
            + (f"target {limit_text(r)} {r.unit}".strip() + " (the specification names no figure)" if r.target else
               f"limit {limit_text(r)} {r.unit}".strip() + " (the specification's figure)") + f"  {r.what}")
    say(f"== {b.name}: sign-off ==")
    d, why = signoff_record("drc", p.drc, _shown(p.drc))
    if why is None:
        ant = sum(v for k, v in d["by_rule"].items() if k.startswith("Ant."))
        say(f"DRC (kit decks {', '.join(d['decks'])}; no density; {d['rules_checked']} rules, "
            f"{len(d['antenna_rules'])} of them antenna rules Ant.*): {d['violations']} violations, "
            f"{ant} on antenna rules")
    else:
        say(f"DRC: FAIL: {why}")
        failures.append(f"DRC: {why}")
    lv, why = signoff_record("lvs", p.lvs, _shown(p.lvs))
    if why is None:
        say("LVS: match (the kit's LVS and our coil check)")
    else:
        say(f"LVS: FAIL: {why}")
        failures.append(f"LVS: {why}")
    pex_text = p.pex.read_text() if p.pex.is_file() else ""
    n_dev = len(re.findall(r"^X\S*\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim|dantenna|dpantenna)\b",
                           pex_text, re.M | re.I))
    n_r = len(re.findall(r"^R", pex_text, re.M))
    n_c = len(re.findall(r"^C", pex_text, re.M))
    say(f"Extraction (klayout-pex 2.5D RC): {n_dev} devices, {n_r} parasitic R, {n_c} parasitic C")
    if not pex_text:
        failures.append("no extracted netlist")
    figs = json.loads(p.figures.read_text())
    from . import box as bx
    doc = bx.load(p.box)
    say(f"== {b.name}: the corner box, {len((doc or {}).get('figures', {}))} of {len(s.box.cells())} cells "
        f"searched ({(doc or {}).get('search', '-')}; sp and op, schematic; {p.box.name}) ==")
    bl, bf = box_checks(s, doc, figs, _shown(p.box))
    lines.extend(bl)
    failures += bf
    worst_of = {}
    for w in bx.worst_from_json(doc) if doc else ():
        if s.row(w.row).binding:
            worst_of.setdefault(w.cell, []).append(w.row)
    vs = verdicts(s, figs)
    say(f"== {b.name}: every bench, both views, at the box's verification cells ==")
    for view in figs["views"]:
        for cname in figs["cells"]:
            c = s.box.cell(cname)
            why = ("worst of " + ", ".join(worst_of[cname])) if cname in worst_of else ""
            why = "; ".join(x for x in ("typical" if cname == s.box.centre.name else "", why) if x)
            say(f"-- {view} / {s.cell_label(cname)} ({c.mos} {c.res} {c.cap} {c.temp_c:g} C {c.vdd_v:g} V): {why}")
            for v_view, v_corner, v in vs:
                if v_view == view and v_corner == cname:
                    say("   " + v.line())
            # an output that does not cover its bench gave no figure: never a design verdict alone
            for row, reason in figs.get("refused", {}).get(view, {}).get(cname, {}).items():
                say(f"   {row:<10} output refused: {reason}")
                failures.append(f"{view} / {cname} {row}: bench output refused, no figure ({reason}); re-run "
                                f"`python -m heron sim {key}`")
    say("-- two-tone IIP3 (stretch row; tones "
        f"{s.twotone.f1_hz / 1e9:g}/{s.twotone.f2_hz / 1e9:g} GHz, IM3 {s.twotone.im3_low_hz / 1e9:g}/"
        f"{s.twotone.im3_high_hz / 1e9:g} GHz, powers {', '.join(f'{x:g}' for x in s.twotone.powers_dbm)} dBm)")
    for view, corners in figs.get("twotone", {}).items():
        for cname, t in corners.items():
            say(f"   {view:<9} {s.cell_label(cname)} " + twotone_line(t))
    say(f"-- Monte Carlo ({_shown(p.mc)})")
    if p.mc.is_file():
        from . import montecarlo as mc
        mc_doc = json.loads(p.mc.read_text())
        lines.extend(mc.summary_lines(s, mc_doc))
        for kname, k in mc_doc.get("kinds", {}).items():
            for view, rec in k.get("views", {}).items():
                failures += [f"Monte Carlo {kname} {view} {x}: bench output refused, no figure; re-run "
                             f"`python -m heron mc {key}`" for x in mc.sample_refusals(rec)]
        gone = [f"{k} {v}" for k in s.montecarlo.ci_kinds for v in VIEWS
                if v not in mc_doc.get("kinds", {}).get(k, {}).get("views", {})]
        if gone:
            failures.append(f"{_shown(p.mc)} lacks the Monte Carlo of {', '.join(gone)} (spec [montecarlo] "
                            f"ci_kinds, both views); re-run `python -m heron mc {key}`")
        # the record is of this build: each view's samples ran that view's netlist as the
        # netlist and pex steps wrote it (named here, not through the steps' own choice),
        # and centre on that view's typical cell in figures.json
        built = {"schematic": p.spice, "extracted": p.pex}
        failures += [f"{x} ({_shown(p.mc)}; `python -m heron mc {key}`)"
                     for x in mc.netlist_problems(mc_doc, built) + mc.centring_problems(s, mc_doc, figs)]
    else:
        say("   missing: not run")
        failures.append(f"{_shown(p.mc)} missing: the Monte Carlo is part of the check; run "
                        f"`python -m heron mc {key}`")
    rec = reach_record(key, s)
    if rec is not None:
        from . import attempts as at
        say(f"-- out of reach by record ({rec.path}): {', '.join(r.row for r in rec.rows)}; "
            f"{len(rec.attempts)} design attempts, schematic, over the box's search ({p.attempts.name})")
        got = at.load_results(p.attempts)
        if got is None:
            failures.append(f"{p.attempts} missing: run `python -m heron attempts {key}`")
        else:
            lines.extend(at.lines(rec, got, s))
            failures += at.check(rec, got, s, inventory().ratchet.tolerance)
    reach = {r.row for r in rec.rows} if rec is not None else set()
    missed = [(view, corner, v) for view, corner, v in vs if v.binding and not v.passed]
    say(f"== {b.name}: {len(missed)} binding figure(s) not met, {sum(v.row in reach for _, _, v in missed)} "
        f"of them out of reach by record (held to MISSES.md by `heron misses --check`) ==")
    for view, corner, v in missed:
        say(f"   {view:<9} {corner:<24} {v.line()}" + ("  (out of reach)" if v.row in reach else ""))
    if failures:
        summary = f"FAIL ({len(failures)} failure(s) below)"
    elif missed:
        summary = (f"sign-off and records hold; {len(missed)} binding figure(s) NOT MET "
                   f"(held by the misses list)")
    else:
        summary = "PASS: sign-off holds and every binding figure is met"
    return CheckResult(lines, failures, summary)


# ---- the misses list -----------------------------------------------------------

def misses_status(root: Path = ROOT) -> tuple[list, list[str]]:
    """(entries of the misses list, problems) from the build under root."""
    inv = inventory()
    entries, problems = status(inv, spec(), root, repo=ROOT)
    for key in BLOCKS:
        name = block(key).name
        if dict(inv.blocks).get(key) != name:
            problems.append(f"block {key} ({name}) is built by the flow but not named in "
                            f"{inv.path} [blocks]; add it there")
    return entries, problems


def reach_notes(s: Spec) -> tuple[str, ...]:
    """One line per row out of reach: its best figure over the attempts, and the record."""
    out = []
    for key in BLOCKS:
        rec = reach_record(key, s)
        for rr in (rec.rows if rec else ()):
            r = s.row(rr.row)
            held = f", with {', '.join(rr.holding)} held at every cell" if rr.holding else ""
            out.append(f"{block(key).name} {rr.row}: best {rr.best:g} {r.unit} (attempt {rr.best_attempt}, "
                       f"its worst cell of the box{held}) against the specification's {r.limit:g} {r.unit}; "
                       f"{len(rec.attempts)} attempts within {', '.join(rec.held)}, analysis in `{rec.path}`")
    return tuple(out)


def write_misses(misses_file: Path = MISSES_FILE, root: Path = ROOT) -> list:
    entries, problems = misses_status(root)
    if problems:
        raise RuntimeError("not written: something built is broken:\n  " + "\n  ".join(problems))
    misses_file.write_text(ml.markdown(entries, inventory(), reach_notes(spec())))
    return entries


def check_misses(misses_file: Path = MISSES_FILE, root: Path = ROOT) -> CheckResult:
    """Hold the committed MISSES.md to the build (heron/misses.py)."""
    inv = inventory()
    entries, problems = misses_status(root)
    lines = []
    for sec, title in ml.SECTION_TITLES.items():
        lines.append(f"misses list, {title}: " + ml.count_line([e for e in entries if e.section == sec]))
    if not misses_file.is_file():
        return CheckResult(lines, problems + [f"{misses_file.name} missing; write it with `make misses`"])
    try:
        listed = ml.read(misses_file)
    except ValueError as e:
        return CheckResult(lines, problems + [str(e)])
    cmp = ml.compare(entries, listed, inv, spec())
    lines += [f"improved (record with `make misses`): {x}" for x in cmp.improved]
    return CheckResult(lines, problems + cmp.failures)
