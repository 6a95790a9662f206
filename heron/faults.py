"""Planted faults: each is built on a copy in build/<block>/faults/<fault>/ and
must be caught by every check named in its `caught_by`, or the flow fails.

A block declares its faults (PLANTED in heron/blocks/<block>.py, typed by
heron/planted.py); this module knows only the ways a copy is made and the
checks that catch it:

  how = "layout"   the block's layout drawn with fault=<name> (netlists unchanged)
        "labels"   the finished layout with the labels of pins[0] and pins[1] swapped
        "resize"   device `device` with its width times w_scale, in the netlist
                   (a mis-sized key device; the spec checks must see it)

  caught_by:  "drc:<rule prefix>"  DRC items on a rule whose name starts so
              "lvs_device"        an LVS property mismatch on `device`
              "lvs_pin"           the LVS pin-name pairing names every one of `pins`
              "lvs"               any LVS mismatch
              "wakeup_extracted"  the wake-up row fails on the extraction, typical corner
              "spec:<row>"        a binding row the healthy block meets fails (schematic,
                                  typical); "spec" alone: any such row
"""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import flow
from .check import judge
from .figures import Figures
from .planted import PlantedFault
from .simulate import simulate_view

# A faulty copy runs the benches of the binding rows only: the two-tone bench feeds a
# stretch row, which catches no fault.
FAULT_BENCHES = ("sp", "noise", "op", "wakeup")

@dataclass(frozen=True)
class FaultResult:
    fault: str
    caught: bool
    evidence: str


def swap_labels(gds: Path, top: str, a: str, b: str) -> int:
    """Swap the texts a and b everywhere in the top cell; returns how many were changed."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    n = 0
    for li in ly.layer_indexes():
        for sh in cell.shapes(li).each():
            if sh.is_text() and sh.text_string in (a, b):
                sh.text_string = b if sh.text_string == a else a
                n += 1
    ly.write(str(gds))
    return n


def _lvs_reasons_for(lv: dict, device: str) -> list[str]:
    # the property mismatch: LVS pairs the device with a layout device of other W or L
    tag = f" {device.upper()} "
    return [r for r in lv["reasons"] if "device" in r and tag in r.upper() and "=" in r]


def run_fault(key: str, f: PlantedFault) -> FaultResult:
    """A block's planted fault, judged against the block's healthy figures."""
    return run_fault_on(flow.block(key), flow.paths(key).root / "faults" / f.name, f,
                        healthy_figures=flow.paths(key).figures)


def shorted_spice(b, device: str) -> str:
    """The block's ngspice netlist with spiral `device` shorted across its terminals: the
    netlist form of a shorted coil (tests/test_spiral_model.py holds its impedance at 4 GHz;
    A's "interstage inductor shorted" fault will plant it)."""
    from .devices import Spiral, subckt
    devs = b.devices()
    if not any(isinstance(d, Spiral) and d.name == device for d in devs):
        raise ValueError(f"{b.name}: no spiral {device!r} to short")
    devs = tuple(replace(d, shorted=True) if d.name == device else d for d in devs)
    return subckt(b.name, b.ports, devs, cdl=False, header=f"{b.name} with {device} shorted (planted fault)")


def run_fault_on(b, root: Path, f: PlantedFault, healthy_figures: Path | None = None) -> FaultResult:
    """Build the faulty copy of block object b in root and judge it (see the module doc)."""
    s = flow.spec()
    p = flow.BuildPaths(root, b.name)
    p.root.mkdir(parents=True, exist_ok=True)
    bad = b
    if f.how == "resize":
        size = b.sizing[f.device]
        bad = type(b)(b.sizing.replace(f.device, replace(size, w_um=size.w_um * f.w_scale)))
    flow.write_netlists(bad, p)
    kinds = {c.split(":", 1)[0] for c in f.caught_by}
    if kinds & {"drc", "lvs", "lvs_device", "lvs_pin", "wakeup_extracted"}:
        flow.write_gds(bad, p.gds, fault=f.name if f.how == "layout" else "none")
        if f.how == "labels":
            n = swap_labels(p.gds, b.name, *f.pins)
            if n < 2:
                raise RuntimeError(f"fault {f.name}: found {n} of the labels {f.pins} in {p.gds}")
    d = flow.drc(bad, p.gds, root / "drc", p.drc) if "drc" in kinds else None
    lv = flow.lvs(bad, p.gds, p.cdl, root / "lvs", p.lvs) if kinds & {"lvs", "lvs_device", "lvs_pin"} else None
    caught, ev = True, []
    for c in f.caught_by:
        kind, _, arg = c.partition(":")
        if kind == "drc":
            hits = {k: v for k, v in d["by_rule"].items() if k.startswith(arg)}
            ok = sum(hits.values()) > 0
            ev.append(f"DRC {d['violations']} items, {arg}*: "
                      + (", ".join(f"{k}={v}" for k, v in hits.items()) if hits else "none"))
        elif kind == "lvs":
            ok = not lv["match"]
            seen = "" if lv["match"] or not lv["reasons"] else f": {lv['reasons'][0]}"
            kit = "" if lv.get("kit_match", lv["match"]) == lv["match"] else \
                f" (the kit's LVS alone: {'match' if lv['kit_match'] else 'mismatch'})"
            ev.append(f"LVS {'match' if lv['match'] else 'mismatch'}{seen}{kit}")
        elif kind == "lvs_device":
            prop = _lvs_reasons_for(lv, f.device)
            ok = (not lv["match"]) and bool(prop)
            ev.append(f"LVS: {prop[0] if prop else f'no property mismatch on {f.device}'}")
        elif kind == "lvs_pin":
            named = [r for r in lv["reasons"] if "pin name" in r]
            ok = (not lv["match"]) and all(any(re.search(rf"\b{re.escape(pin)}\b", r, re.I) for r in named)
                                           for pin in f.pins)
            ev.append("LVS pin names: " + ("; ".join(named) if named else "no pin-name reason"))
        elif kind == "wakeup_extracted":
            flow.pex(bad, p.gds, root / "pex", p.pex)
            figs = simulate_view(b.name, "extracted", p.pex.read_text(), s, p.runs,
                                 corners=(s.corner("tt"),), which=FAULT_BENCHES)
            wake = figs["tt"].figures.wakeup_ns
            ok = not judge(s.row("wakeup_ns"), wake).passed
            ev.append(f"extracted wake-up {'none (did not wake)' if wake is None else f'{wake:.1f} ns'}"
                      f" -> {'fails' if ok else 'PASSES'}")
        else:  # spec
            if healthy_figures is None or not healthy_figures.is_file():
                raise RuntimeError(f"fault {f.name}: a spec check needs the healthy block's figures "
                                   f"({healthy_figures}); run the block's sims first")
            healthy = Figures.from_dict(flow.typical(json.loads(healthy_figures.read_text()), s, "schematic"))
            figs = simulate_view(b.name, "schematic", p.spice.read_text(), s, p.runs,
                                 corners=(s.corner("tt"),), which=FAULT_BENCHES)["tt"].figures
            rows = [s.row(arg)] if arg else list(s.binding_rows)
            broke = [r.name for r in rows
                     if judge(r, healthy.value(r.name)).passed and not judge(r, figs.value(r.name)).passed]
            ok = bool(broke)
            ev.append("rows met by the healthy block that now fail: " + (", ".join(
                f"{n} ({figs.value(n):.3g} vs {healthy.value(n):.3g})" if figs.value(n) is not None
                else f"{n} (no figure)" for n in broke) or "none"))
        caught &= ok
    return FaultResult(f.name, caught, "; ".join(ev))


def run_all(key: str) -> list[FaultResult]:
    b = flow.block(key)
    res = [run_fault(key, f) for f in b.planted_faults]
    out = flow.paths(key).root / "faults.json"
    out.write_text(json.dumps([asdict(r) for r in res], indent=2) + "\n")
    return res
