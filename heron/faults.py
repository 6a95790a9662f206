"""Planted faults: deliberate test bugs, each planted in a copy of the tree, never a
switch in the product. A design declares its faults (PLANTED in heron/blocks/<block>.py,
typed by heron/planted.py); for each, this module

  1. copies the tree's heron/ and spec/ into <fault folder>/tree/;
  2. plants the fault there: how = "patch" applies the fault's patch file (its first
     line says it is a deliberate test bug) with `git apply`, and refuses a patch that
     does not apply or leaves a file it names unchanged; how = "labels" leaves the code
     alone;
  3. runs the copy's own netlist and layout writers (`python -m heron.faults REF DIR`,
     in a subprocess with the copy on PYTHONPATH) into the fault folder; for "labels" the
     built layout then gets the labels of pins[0] and pins[1] swapped;
  4. judges what the copy built with this tree's checks, as sign-off judges the design.
     The fault is caught only when every check in its `caught_by` catches it:

  "drc:<rule prefix>"  the DRC sign-off gate fails the record, with items on a rule whose
                       name starts so
  "lvs"               the LVS sign-off gate fails the record
  "lvs_device"        ... and a property mismatch names `device`
  "lvs_pin"           ... and the pin-name pairing names every one of `pins`
  "wakeup_extracted"  the wake-up row fails on the extraction, typical corner
  "spec:<row>"        a binding row the healthy design meets fails (schematic, typical);
                      "spec" alone: any such row

A design is named to the copy by a reference: "block:<key>" (flow.BLOCKS) or
"spirals:<key>" (the spiral probe of design <key>).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import flow
from .check import judge
from .deliverables import signoff_failure
from .figures import Figures
from .planted import CATCHES, PATCH_MARK, PlantedFault
from .simulate import simulate_view

# A faulty copy runs the benches of the binding rows only: the two-tone bench feeds a
# stretch row, which catches no fault.
FAULT_BENCHES = ("sp", "noise", "op", "wakeup")
#: what of the tree a faulty copy holds: the product's code and its inputs
TREE = ("heron", "spec")
#: the checks that need the copy's layout
LAYOUT_CHECKS = {"drc", "lvs", "lvs_device", "lvs_pin", "wakeup_extracted"}


@dataclass(frozen=True)
class CheckVerdict:
    """One named check's verdict on a faulty copy."""
    check: str                 # as the fault names it ("lvs", "drc:M1.b", "spec:s11_db", ...)
    caught: bool
    evidence: str


@dataclass(frozen=True)
class FaultResult:
    fault: str
    caught: bool               # every check in `checks` caught it (verdict)
    evidence: str
    planted: str = ""          # how the copy was made (the patch file, or the labels swapped)
    checks: tuple[CheckVerdict, ...] = ()   # each named check's own verdict, in the fault's order


def design(ref: str):
    """The design object a reference names ("block:c", "spirals:a")."""
    kind, _, key = ref.partition(":")
    if kind == "block":
        return flow.block(key)
    if kind == "spirals":
        from .spirals import probe_for
        return probe_for(key)
    raise ValueError(f"design reference {ref!r}: use block:<key> ({', '.join(flow.BLOCKS)}) or spirals:<key>")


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


def patch_targets(text: str, where: str) -> list[str]:
    """The files a patch changes, each under one of TREE; refused otherwise."""
    targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
    if not targets:
        raise RuntimeError(f"{where}: no '+++ b/<file>' line, so not a patch; write it with `git diff`")
    outside = [t for t in targets if t.split("/", 1)[0] not in TREE]
    if outside:
        raise RuntimeError(f"{where}: changes {', '.join(outside)}, outside the copy's "
                           f"{', '.join(d + '/' for d in TREE)}; a planted fault patches the product only")
    return targets


def apply_patch(patch: Path, tree: Path) -> list[str]:
    """Apply a deliberate test bug to the copy in `tree`; returns the files it changed.

    git runs with the copy's parent as its ceiling: a copy inside this repository's work
    tree (build/...) must not be taken for a subfolder of it, where `git apply` would
    resolve the paths against the repository and skip them."""
    where = str(patch)
    try:
        text = patch.read_text()
    except FileNotFoundError:
        raise RuntimeError(f"{where}: the fault's patch file is missing; write it (git diff) or fix "
                           f"the fault's patch = in its design file") from None
    if not text.startswith(PATCH_MARK):
        raise RuntimeError(f"{where}: its first line must say {PATCH_MARK!r} (a planted fault is a "
                           f"deliberate test bug, never a fix); add that line")
    targets = patch_targets(text, where)
    before = {t: (tree / t).read_bytes() if (tree / t).is_file() else None for t in targets}
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.resolve().parent))
    r = subprocess.run(["git", "apply", "--whitespace=nowarn", str(patch.resolve())], cwd=tree, env=env,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"{where} no longer applies to {', '.join(targets)}: {r.stderr.strip()}; "
                           f"re-make the patch against the tree as it is (git diff)")
    same = [t for t in targets if (tree / t).is_file() and (tree / t).read_bytes() == before[t]]
    if same:
        raise RuntimeError(f"{where}: applied but {', '.join(same)} unchanged in {tree}; the copy holds no fault")
    return targets


def copy_tree(tree: Path) -> Path:
    """A fresh copy of this tree's heron/ and spec/ (TREE) in `tree`, what a fault is planted in."""
    if tree.exists():
        shutil.rmtree(tree)
    for d in TREE:
        shutil.copytree(flow.ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__"))
    return tree


def plant(ref: str, f: PlantedFault, root: Path) -> flow.BuildPaths:
    """The faulty copy of design `ref` built into root: its netlists, and its layout when
    a check needs it (see the module doc). Returns where they are."""
    b = design(ref)
    tree = copy_tree(root / "tree")
    if f.how == "patch":
        apply_patch(flow.ROOT / f.patch, tree)
    p = flow.BuildPaths(root, b.name)
    for old in (p.spice, p.cdl, p.gds):
        old.unlink(missing_ok=True)
    layout = bool({c.split(":", 1)[0] for c in f.caught_by} & LAYOUT_CHECKS)
    cmd = [sys.executable, "-m", "heron.faults", ref, str(root.resolve())] + (["--layout"] if layout else [])
    r = subprocess.run(cmd, cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree.resolve())),
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"fault {f.name}: the copy's flow failed ({' '.join(cmd[1:])} in {tree}):\n"
                           f"{r.stderr[-3000:]}")
    for need in (p.spice, p.cdl) + ((p.gds,) if layout else ()):
        if not need.is_file():
            raise RuntimeError(f"fault {f.name}: the copy's flow wrote no {need}")
    if f.how == "labels":
        n = swap_labels(p.gds, b.name, *f.pins)
        if n < 2:
            raise RuntimeError(f"fault {f.name}: found {n} of the labels {f.pins} in {p.gds}")
    return p


def drc_verdict(d: dict, prefix: str, where: str = "") -> tuple[bool, str]:
    """(caught, evidence) of check "drc:<prefix>": the DRC sign-off gate fails the record
    and items sit on a rule whose name starts with prefix."""
    gate = signoff_failure("drc", d, where)
    hits = {k: v for k, v in d.get("by_rule", {}).items() if k.startswith(prefix)}
    caught = gate is not None and sum(hits.values()) > 0
    return caught, (f"DRC gate {'fails' if gate else 'PASSES'}: {d.get('violations')} items, {prefix}*: "
                    + (", ".join(f"{k}={v}" for k, v in hits.items()) if hits else "none"))


def lvs_verdict(kind: str, lv: dict, f: PlantedFault, where: str = "") -> tuple[bool, str]:
    """(caught, evidence) of check "lvs", "lvs_device" or "lvs_pin": the LVS sign-off gate
    fails the record, and for lvs_device a property mismatch names f.device, for lvs_pin
    the pin-name pairing names every one of f.pins."""
    gate = signoff_failure("lvs", lv, where) is not None
    reasons = [r for r in lv.get("reasons", []) if isinstance(r, str)]
    if kind == "lvs":
        seen = "" if lv.get("match") or not reasons else f": {reasons[0]}"
        kit = "" if lv.get("kit_match", lv.get("match")) == lv.get("match") else \
            f" (the kit's LVS alone: {'match' if lv['kit_match'] else 'mismatch'})"
        return gate, f"LVS {'match' if lv.get('match') is True else 'mismatch'}{seen}{kit}"
    if kind == "lvs_device":
        # the property mismatch: LVS pairs the device with a layout device of other W or L
        tag = f" {f.device.upper()} "
        prop = [r for r in reasons if "device" in r and tag in r.upper() and "=" in r]
        return gate and bool(prop), f"LVS: {prop[0] if prop else f'no property mismatch on {f.device}'}"
    if kind == "lvs_pin":
        named = [r for r in reasons if "pin name" in r]
        every = all(any(re.search(rf"\b{re.escape(pin)}\b", r, re.I) for r in named) for pin in f.pins)
        return gate and every, "LVS pin names: " + ("; ".join(named) if named else "no pin-name reason")
    raise ValueError(f"lvs_verdict: kind {kind!r}; expected lvs, lvs_device or lvs_pin")


def run_fault(key: str, f: PlantedFault) -> FaultResult:
    """A block's planted fault, judged against the block's healthy figures."""
    return run_fault_on(f"block:{key}", flow.paths(key).root / "faults" / f.name, f,
                        healthy_figures=flow.paths(key).figures)


def run_fault_on(ref: str, root: Path, f: PlantedFault, healthy_figures: Path | None = None) -> FaultResult:
    """Plant fault f in a copy of design `ref` in root and judge it (see the module doc):
    each check in f.caught_by gives its own verdict, and the fault is caught only when
    every one of them catches it (a check that misses it leaves it not caught, wherever
    it stands in the list)."""
    b = design(ref)
    s = flow.spec()
    root.mkdir(parents=True, exist_ok=True)
    p = plant(ref, f, root)
    planted = (f"patch {f.patch}" if f.how == "patch" else
               f"labels {f.pins[0]} and {f.pins[1]} swapped in the copy's built layout")
    kinds = {c.split(":", 1)[0] for c in f.caught_by}
    d = flow.drc(b, p.gds, root / "drc", p.drc) if "drc" in kinds else None
    lv = flow.lvs(b, p.gds, p.cdl, root / "lvs", p.lvs) if kinds & {"lvs", "lvs_device", "lvs_pin"} else None
    wake = _extracted_wakeup(b, s, p, root) if "wakeup_extracted" in kinds else None
    if "spec" in kinds:
        if healthy_figures is None or not healthy_figures.is_file():
            raise RuntimeError(f"fault {f.name}: a spec check needs the healthy block's figures "
                               f"({healthy_figures}); run the block's sims first")
        healthy = Figures.from_dict(flow.typical(json.loads(healthy_figures.read_text()), s, "schematic"))
        # the copy's schematic at the typical cell, simulated once for all its spec checks
        figs = simulate_view(b.name, "schematic", p.spice.read_text(), s, p.runs,
                             corners=(s.corner("tt"),), which=FAULT_BENCHES)["tt"].figures
    checks = []
    for c in f.caught_by:
        kind, _, arg = c.partition(":")
        if kind == "drc":
            ok, say = drc_verdict(d, arg, str(p.drc))
        elif kind in ("lvs", "lvs_device", "lvs_pin"):
            ok, say = lvs_verdict(kind, lv, f, str(p.lvs))
        elif kind == "wakeup_extracted":
            ok = not judge(s.row("wakeup_ns"), wake).passed
            say = (f"extracted wake-up {'none (did not wake)' if wake is None else f'{wake:.1f} ns'}"
                   f" -> {'fails' if ok else 'PASSES'}")
        elif kind == "spec":
            ok, say = spec_verdict(s, arg, healthy, figs)
        else:
            raise ValueError(f"fault {f.name}: unknown check {c!r}; use {', '.join(CATCHES)}")
        checks.append(CheckVerdict(c, ok, say))
    return FaultResult(f.name, verdict(checks), "; ".join(f"{v.check}: {v.evidence}" for v in checks),
                       planted, tuple(checks))


def verdict(checks: list[CheckVerdict] | tuple[CheckVerdict, ...]) -> bool:
    """A planted fault is caught only when every check it names catches it; no check, no verdict."""
    if not checks:
        raise ValueError("a planted fault's verdict needs at least one check (caught_by is empty)")
    return all(v.caught for v in checks)


def _extracted_wakeup(b, s, p: flow.BuildPaths, root: Path) -> float | None:
    """The copy's wake-up on its extracted netlist, typical corner (None: it did not wake)."""
    flow.pex(b, p.gds, root / "pex", p.pex)
    figs = simulate_view(b.name, "extracted", p.pex.read_text(), s, p.runs,
                         corners=(s.corner("tt"),), which=FAULT_BENCHES)
    return figs["tt"].figures.wakeup_ns


def spec_verdict(s, row: str, healthy: Figures, figs: Figures) -> tuple[bool, str]:
    """(caught, evidence) of check "spec:<row>" ("spec" alone: any binding row): a row the
    healthy design meets fails on the copy (schematic, typical cell)."""
    rows = [s.row(row)] if row else list(s.binding_rows)

    def num(v: float | None) -> str:
        return "no figure" if v is None else f"{v:.4g}"

    def say(n: str) -> str:
        return f"{n} {num(figs.value(n))} (healthy {num(healthy.value(n))})"
    broke = [r.name for r in rows if judge(r, healthy.value(r.name)).passed and not judge(r, figs.value(r.name)).passed]
    if row:
        r = rows[0]
        if broke:
            return True, f"{say(row)} fails, met by the healthy block"
        why = "met by the copy" if judge(r, figs.value(row)).passed else "the healthy block fails it too"
        return False, f"{say(row)}: not caught, {why}"
    return bool(broke), "rows met by the healthy block that now fail: " + (", ".join(say(n) for n in broke) or "none")


def run_all(key: str) -> list[FaultResult]:
    b = flow.block(key)
    res = [run_fault(key, f) for f in b.planted_faults]
    out = flow.paths(key).root / "faults.json"
    out.write_text(json.dumps([asdict(r) for r in res], indent=2) + "\n")
    return res


def _write_views(argv: list[str]) -> int:
    """In a faulty copy: its design's netlists (and with --layout its GDS) into DIR."""
    import argparse
    ap = argparse.ArgumentParser(prog="python -m heron.faults",
                                 description="write a design's netlists (and layout) with this tree's "
                                             "writers: the planted-fault runner calls it in a faulty copy")
    ap.add_argument("ref", help="block:<key> or spirals:<key>")
    ap.add_argument("dir", type=Path)
    ap.add_argument("--layout", action="store_true")
    a = ap.parse_args(argv)
    b = design(a.ref)
    p = flow.BuildPaths(a.dir, b.name)
    flow.write_netlists(b, p)
    if a.layout:
        flow.write_gds(b, p.gds)
    return 0


if __name__ == "__main__":
    sys.exit(_write_views(sys.argv[1:]))
