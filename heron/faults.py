"""Planted faults: each is built on a copy in build/<block>/faults/<fault>/ and
must be caught by the check named beside it, or the flow fails.

  m1_spacing  a Metal1 shape 0.10 um from another         -> DRC (M1.b)
  en_open     the enable net cut in the layout             -> LVS, and wake-up on its extraction
  mn_narrow   the input NMOS drawn 20 % narrower than the netlist -> LVS (device property)
  rf_third    the feedback rppd at a third of its width (~3x R), netlist and layout
                                                           -> a binding row the healthy block meets
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, replace

from . import flow
from .check import judge
from .figures import Figures
from .simulate import simulate_view

FAULTS = ("m1_spacing", "en_open", "mn_narrow", "rf_third")


@dataclass(frozen=True)
class FaultResult:
    fault: str
    caught: bool
    evidence: str


def _tt(s):
    return (s.corner("tt"),)


def run_fault(key: str, fault: str) -> FaultResult:
    b = flow.block(key)
    s = flow.spec()
    root = flow.paths(key).root / "faults" / fault
    p = flow.BuildPaths(root, b.name)
    p.root.mkdir(parents=True, exist_ok=True)
    if fault == "m1_spacing":
        flow.write_gds(b, p.gds, fault=fault)
        d = flow.drc(b, p.gds, root / "drc", p.drc)
        caught = d["violations"] > 0 and d["by_rule"].get("M1.b", 0) > 0
        return FaultResult(fault, caught, f"DRC {d['violations']} violations, M1.b={d['by_rule'].get('M1.b', 0)}")
    if fault == "mn_narrow":
        flow.write_netlists(b, p)
        flow.write_gds(b, p.gds, fault=fault)
        lv = flow.lvs(b, p.gds, p.cdl, root / "lvs", p.lvs)
        # the property mismatch: LVS pairs mn with a layout device of another W
        prop = [r for r in lv["reasons"] if r.count("W=") == 2 and "device" in r and " MN " in r]
        return FaultResult(fault, (not lv["match"]) and bool(prop),
                           f"LVS {'match' if lv['match'] else 'mismatch'}: "
                           f"{prop[0] if prop else 'no W property mismatch on mn'}")
    if fault == "en_open":
        flow.write_netlists(b, p)
        flow.write_gds(b, p.gds, fault=fault)
        lv = flow.lvs(b, p.gds, p.cdl, root / "lvs", p.lvs)
        flow.pex(b, p.gds, root / "pex", p.pex)
        figs = simulate_view(b.name, "extracted", p.pex.read_text(), s, p.runs, corners=_tt(s))
        wake = figs["tt"].wakeup_ns
        ok_wake = not judge(s.row("wakeup_ns"), wake).passed
        return FaultResult(fault, (not lv["match"]) and ok_wake,
                           f"LVS {'match' if lv['match'] else 'mismatch'}; extracted wake-up "
                           f"{'none (did not wake)' if wake is None else f'{wake:.1f} ns'} -> "
                           f"{'fails' if ok_wake else 'PASSES'}")
    if fault == "rf_third":
        rf = b.sizing["rf"]
        bad = type(b)(b.sizing.replace("rf", replace(rf, w_um=rf.w_um / 3)))
        healthy = Figures.from_dict(json.loads(flow.paths(key).figures.read_text())["views"]["schematic"]["tt"])
        figs = simulate_view(bad.name, "schematic", bad.spice(), s, p.runs, corners=_tt(s))["tt"]
        broke = [r.name for r in s.binding_rows
                 if judge(r, healthy.value(r.name)).passed and not judge(r, figs.value(r.name)).passed]
        return FaultResult(fault, bool(broke),
                           "binding rows met by the healthy block that now fail: "
                           + (", ".join(f"{n} ({figs.value(n):.3g} vs {healthy.value(n):.3g})"
                                        if figs.value(n) is not None else f"{n} (no figure)" for n in broke)
                              or "none"))
    raise ValueError(f"unknown fault {fault!r}; faults: {', '.join(FAULTS)}")


def run_all(key: str) -> list[FaultResult]:
    res = [run_fault(key, f) for f in FAULTS]
    out = flow.paths(key).root / "faults.json"
    out.write_text(json.dumps([asdict(r) for r in res], indent=2) + "\n")
    return res
