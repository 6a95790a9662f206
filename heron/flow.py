"""The flow, one step per function, each reading the previous step's files.

spec + sizing -> block object -> netlist, CDL, GDS -> DRC, LVS, extraction
-> benches (schematic and extracted, every corner) -> figures.json -> check.
The Makefile calls these steps (`python -m heron STEP BLOCK`); each writes
into build/<block>/ only.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .blocks.lna_c import LnaC
from .check import Miss, compare_misses, judge, misses_markdown, misses_table, read_misses
from .figures import Figures
from .simulate import simulate_view
from .spec import Spec, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "spec.toml"
MISSES_FILE = ROOT / "MISSES.md"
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


# ---- steps -------------------------------------------------------------------

def write_netlists(b, p: BuildPaths) -> None:
    p.root.mkdir(parents=True, exist_ok=True)
    p.spice.write_text(b.spice())
    p.cdl.write_text(b.cdl())


def write_gds(b, gds: Path, fault: str = "none") -> Path:
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout = b.layout(fault=fault)
    layout.write(str(gds))
    return gds


def area_mm2(gds: Path, top: str) -> float:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width() * box.height() * 1e-6


def drc(b, gds: Path, run_dir: Path, out_json: Path) -> dict:
    from .signoff import run_drc
    r = run_drc(gds, run_dir, b.name)
    res = {"violations": r.violations, "by_rule": r.by_rule, "decks": list(r.decks)}
    out_json.write_text(json.dumps(res, indent=2) + "\n")
    return res


def lvs(b, gds: Path, cdl: Path, run_dir: Path, out_json: Path) -> dict:
    from .signoff import run_lvs
    r = run_lvs(gds, cdl, run_dir, b.name)
    res = {"match": r.match, "reasons": list(r.reasons)}
    out_json.write_text(json.dumps(res, indent=2) + "\n")
    return res


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def normalise_pex(raw: str, name: str, ports: tuple[str, ...]) -> str:
    """Make the extracted netlist a drop-in for the schematic: same name, same port order.

    The extracted subcircuit's pins come from the layout's pin labels; any
    missing or extra port is an error (LVS should already have said so).
    """
    m = None
    for cand in _SUBCKT.finditer(raw):
        if cand.group(1).lower() == name.lower():
            m = cand
    if m is None:
        raise RuntimeError(f"extracted netlist has no .subckt {name}; check the top cell name")
    # continuation lines of the .subckt header
    start, end = m.start(), m.end()
    rest = raw[end:]
    pins = m.group(2).split()
    while rest.startswith("\n+"):
        line_end = rest.find("\n", 2)
        line_end = len(rest) if line_end < 0 else line_end
        pins += rest[2:line_end].split()
        end += line_end
        rest = raw[end:]
    pins = [x for x in pins if "=" not in x]
    if sorted(p.lower() for p in pins) != sorted(ports):
        raise RuntimeError(f"extracted {name} has ports {pins}, the schematic {list(ports)}; "
                           f"fix the layout's pin labels")
    by_lower = {p.lower(): p for p in pins}
    header = f".subckt {name} " + " ".join(by_lower[p] for p in ports)
    return raw[:start] + header + raw[end:]


# Resistors below this are merged away before simulation (heron/pex_reduce.py):
# 0.1 ohm moved no S-parameter of lna_c by more than 0.07 dB and cut the nodes 3x.
PEX_R_SHORT_OHM = 0.1


def full_pex_path(out: Path) -> Path:
    return out.with_name(out.name.replace(".pex.spice", ".pex_full.spice"))


def pex(b, gds: Path, run_dir: Path, out: Path) -> Path:
    """Extract, name the ports as the schematic does, keep the full netlist beside
    the reduced one the benches simulate."""
    from .pex_reduce import reduce_netlist
    from .signoff import run_pex
    # kpex's TICER first (exact to 0.001 dB on lna_c): the R merge below then
    # moves S21 by 0.05 dB instead of 0.12 dB, and the transient runs 2x faster
    raw = run_pex(gds, b.name, run_dir, reduce="ticer")
    full = (f"* {b.name}: extracted by klayout-pex (2.5D, RC) from {gds.name}\n"
            + normalise_pex(Path(raw).read_text(), b.name, b.ports))
    full_pex_path(out).write_text(full)
    reduced, stats = reduce_netlist(full, b.name, PEX_R_SHORT_OHM)
    out.write_text(f"* reduced by heron/pex_reduce.py (R < {PEX_R_SHORT_OHM} ohm merged): {stats.line()}\n"
                   + reduced)
    return out


def simulate(b, s: Spec, p: BuildPaths, views: tuple[str, ...] = VIEWS) -> dict:
    area = area_mm2(p.gds, b.name) if p.gds.is_file() else None
    out = {"views": {}}
    for view in views:
        net = p.spice if view == "schematic" else p.pex
        figs = simulate_view(b.name, view, net.read_text(), s, p.runs,
                             area_mm2=area if view == "extracted" else None)
        out["views"][view] = {c: f.as_dict() for c, f in figs.items()}
    p.figures.write_text(json.dumps(out, indent=2) + "\n")
    return out


# ---- check ---------------------------------------------------------------------

def verdicts(s: Spec, figures: dict) -> list[tuple[str, str, object]]:
    """(view, corner, Verdict) for every row, view and corner."""
    out = []
    for view, corners in figures["views"].items():
        for c in s.corners:
            if c.name not in corners:
                raise RuntimeError(f"figures.json has no corner {c.name!r} in view {view}; re-run the sims")
            f = Figures.from_dict(corners[c.name])
            for row in s.rows:
                out.append((view, c.name, judge(row, f.value(row.name))))
    return out


def misses(name: str, vs) -> list[Miss]:
    return [Miss(name, view, corner, v.row, v.value, v.limit, v.brief)
            for view, corner, v in vs if v.binding and not v.passed]


@dataclass(frozen=True)
class CheckResult:
    lines: list[str]
    failures: list[str]
    measured_misses: list[Miss]


def check(key: str, p: BuildPaths | None = None, misses_file: Path = MISSES_FILE) -> CheckResult:
    b = block(key)
    p = p or paths(key)
    s = spec()
    lines, failures = [], []
    say = lines.append
    say(f"== {b.name}: sign-off ==")
    d = json.loads(p.drc.read_text())
    from .signoff import DRC_DECKS
    decks = d.get("decks", [])
    ant = sum(v for k, v in d["by_rule"].items() if k.startswith("Ant."))
    say(f"DRC (kit decks {', '.join(decks) or 'none recorded'}; no density): {d['violations']} violations, "
        f"antenna rules {ant}"
        + (": " + ", ".join(f"{k}={v}" for k, v in d["by_rule"].items()) if d["violations"] else ""))
    if d["violations"] != 0:
        failures.append(f"DRC: {d['violations']} violations")
    if set(decks) != set(DRC_DECKS):
        failures.append(f"DRC ran decks {decks}, sign-off needs {list(DRC_DECKS)}: re-run `make` (drc step)")
    lv = json.loads(p.lvs.read_text())
    say(f"LVS: {'match' if lv['match'] else 'MISMATCH'}" + ("" if lv["match"] else ": " + "; ".join(lv["reasons"][:5])))
    if not lv["match"]:
        failures.append("LVS mismatch")
    pex_text = p.pex.read_text() if p.pex.is_file() else ""
    n_dev = len(re.findall(r"^X\S*\s.*\b(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim|dantenna|dpantenna)\b",
                           pex_text, re.M | re.I))
    n_r = len(re.findall(r"^R", pex_text, re.M))
    n_c = len(re.findall(r"^C", pex_text, re.M))
    say(f"Extraction (klayout-pex 2.5D RC): {n_dev} devices, {n_r} parasitic R, {n_c} parasitic C")
    if not pex_text:
        failures.append("no extracted netlist")
    figs = json.loads(p.figures.read_text())
    vs = verdicts(s, figs)
    for view in figs["views"]:
        for c in s.corners:
            say(f"-- {view} / {c.name} ({c.mos} {c.res} {c.cap} {c.temp_c:g} C {c.vdd_v:g} V)")
            for v_view, v_corner, v in vs:
                if v_view == view and v_corner == c.name:
                    say("   " + v.line())
    measured = misses(b.name, vs)
    listed = {k for k in read_misses(misses_file) if k[0] == b.name} if misses_file.is_file() else set()
    new, fixed = compare_misses(measured, listed)
    say(f"== misses list ({len(measured)} binding rows not met) ==")
    say(misses_table(measured).rstrip())
    for k in new:
        failures.append(f"new miss not in MISSES.md: {' / '.join(k)}")
    for k in fixed:
        failures.append(f"MISSES.md lists {' / '.join(k)}, which now passes: remove it (make misses)")
    return CheckResult(lines, failures, measured)


def write_misses(keys: list[str], misses_file: Path = MISSES_FILE) -> None:
    allm: list[Miss] = []
    for key in keys:
        b = block(key)
        allm += misses(b.name, verdicts(spec(), json.loads(paths(key).figures.read_text())))
    misses_file.write_text(misses_markdown(allm))
