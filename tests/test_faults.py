"""Planted faults as the designs declare them, and how CI plants them: each is a
deliberate test bug applied to a copy of the tree (heron/faults.py), never a switch
in the product. Here: the declarations are well-formed; every patch file opens with
its mark, applies to a copy and changes only the files it names, and never the
product, also from a copy inside this work tree; a patch that does not apply, lacks
its mark or reaches outside heron/ and spec/ is refused; the product's generators
take no fault; the DRC and LVS verdicts fail and pass on records just either side.
The faults themselves run in CI (make faults, and the spirals' sign-off) and fail the
flow when a check does not catch one; what each patch draws is held by
tests/test_layout_c.py and tests/test_spiral_layout.py.
"""
from __future__ import annotations

import hashlib
import inspect
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

os.environ["PDK"] = "ihp-sg13g2"  # the shell may name another kit

from conftest import ROOT, clean_drc_record, clean_lvs_record  # noqa: E402
from heron import faults, flow  # noqa: E402
from heron.faults import apply_patch, drc_verdict, lvs_verdict, swap_labels  # noqa: E402
from heron.planted import PATCH_DIR, PATCH_MARK, PlantedFault  # noqa: E402


#: the comment each patch puts where its bug sits
MARKED = re.compile(r"#\s*deliberate test bug:", re.I)


def _designs() -> list[tuple[str, object]]:
    """Every design CI plants faults in: the blocks and the spirals' probes."""
    out = [(f"block:{k}", flow.block(k)) for k in flow.BLOCKS]
    out.append(("spirals:a", faults.design("spirals:a")))
    return out


def _patches() -> list[tuple[str, PlantedFault]]:
    return [(ref, f) for ref, b in _designs() for f in b.planted_faults if f.how == "patch"]


def _digest(root: Path) -> dict[str, str]:
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest()
            for d in faults.TREE for p in sorted((root / d).rglob("*"))
            if p.is_file() and "__pycache__" not in p.parts}


@pytest.mark.parametrize("kw,message", [
    (dict(how="etch"), "how='etch'"),
    (dict(how="layout"), "how='layout'"),           # the old switch in the layout generator
    (dict(how="resize"), "how='resize'"),           # the old in-memory resize
    (dict(caught_by=()), "caught_by is empty"),
    (dict(caught_by=("drc:M1.b", "eyeball")), "unknown check 'eyeball'"),
    (dict(patch=""), "needs patch"),
    (dict(patch="heron/layout/lna_c.py"), "needs patch"),
    (dict(patch=f"{PATCH_DIR}/lna_c/x.diff"), "needs patch"),
    (dict(how="labels", pins=("rfin", "rfout"), patch=f"{PATCH_DIR}/lna_c/x.patch"), "needs how='patch'"),
    (dict(how="labels", pins=("rfin",), patch=""), "two pins"),
    (dict(caught_by=("lvs_device",)), "needs the device"),
])
def test_a_malformed_fault_is_refused(kw, message):
    base = dict(name="f", what="w", how="patch", caught_by=("lvs",), patch=f"{PATCH_DIR}/lna_c/x.patch")
    with pytest.raises(ValueError, match=re.escape(message)):
        PlantedFault(**{**base, **kw})


def test_every_design_declares_faults_ci_can_plant_and_a_check_can_catch():
    for ref, b in _designs():
        names = [f.name for f in b.planted_faults]
        assert names and len(set(names)) == len(names), (ref, names)
        devices = {d.name for d in b.devices()}
        for f in b.planted_faults:
            if f.how == "patch":
                path = ROOT / f.patch
                assert path.is_file(), (ref, f.name, f.patch)
                assert path.read_text().startswith(PATCH_MARK), (ref, f.name)
            if f.device:
                assert f.device in devices, (ref, f.name, f.device)
            for p in f.pins:
                assert p in b.ports, (ref, f.name, p)
        if ref.startswith("block:"):
            # the specification's kinds: a mis-sized device, a net opened, a spacing cut
            kinds = {c.split(":")[0] for f in b.planted_faults for c in f.caught_by}
            assert {"drc", "lvs", "spec"} <= kinds, ref


def test_every_patch_file_is_a_declared_fault():
    declared = {f.patch for _, f in _patches()}
    on_disk = {str(p.relative_to(ROOT)) for p in (ROOT / PATCH_DIR).rglob("*.patch")}
    assert on_disk == declared


@pytest.mark.parametrize("ref,f", _patches(), ids=lambda x: x if isinstance(x, str) else x.name)
def test_each_patch_applies_to_a_copy_and_changes_only_what_it_names(ref, f, tmp_path):
    copy = faults.copy_tree(tmp_path / "tree")
    before = _digest(copy)
    product = _digest(ROOT)
    changed = apply_patch(ROOT / f.patch, copy)
    after = _digest(copy)
    assert sorted(k for k in after if after[k] != before.get(k)) == sorted(changed), f.patch
    assert _digest(ROOT) == product                          # the product untouched
    for t in changed:                                       # the bug says what it is where it sits
        assert len(MARKED.findall((copy / t).read_text())) > len(MARKED.findall((ROOT / t).read_text())), \
            (f.patch, t)


def test_a_copy_inside_the_work_tree_gets_the_patch_and_the_product_does_not():
    """git apply, run in a subfolder of a repository, resolves the patch's paths against the
    repository and skips them: the copy under build/ is planted all the same (git's ceiling
    is the copy's parent), and the product's file stays as it is."""
    f = next(f for _, f in _patches())
    where = ROOT / "build" / "test_faults_copy"
    shutil.rmtree(where, ignore_errors=True)
    try:
        copy = faults.copy_tree(where / "tree")
        product = _digest(ROOT)
        changed = apply_patch(ROOT / f.patch, copy)
        assert all((copy / t).read_bytes() != (ROOT / t).read_bytes() for t in changed)
        assert _digest(ROOT) == product
    finally:
        shutil.rmtree(where, ignore_errors=True)


def _real_patch() -> str:
    return (ROOT / _patches()[0][1].patch).read_text()


@pytest.mark.parametrize("garble,message", [
    (lambda t: t.replace(PATCH_MARK, "A FIX", 1), "first line must say"),
    (lambda t: "\n" + t, "first line must say"),
    (lambda t: t[:t.index("diff --git")], "not a patch"),
    (lambda t: re.sub(r"^( .*\S)$", r"\1 # changed context", t, count=1, flags=re.M), "no longer applies"),
    (lambda t: t.replace("a/heron/", "a/tests/").replace("b/heron/", "b/tests/")
               .replace("a/spec/", "a/tests/").replace("b/spec/", "b/tests/"), "outside the copy"),
])
def test_a_patch_that_cannot_plant_its_fault_is_refused(tmp_path, garble, message):
    bad = tmp_path / "bad.patch"
    bad.write_text(garble(_real_patch()))
    copy = faults.copy_tree(tmp_path / "tree")
    before = _digest(copy)
    with pytest.raises(RuntimeError, match=message):
        apply_patch(bad, copy)
    assert _digest(copy) == before


def test_a_missing_patch_file_is_refused(tmp_path):
    with pytest.raises(RuntimeError, match="patch file is missing"):
        apply_patch(tmp_path / "gone.patch", faults.copy_tree(tmp_path / "tree"))


def test_a_patch_that_applies_but_changes_nothing_is_refused(tmp_path):
    """A hunk that takes a line away and puts the same line back applies and holds no fault."""
    first, *after = (ROOT / "heron" / "planted.py").read_text().splitlines()[:4]
    bad = tmp_path / "noop.patch"
    bad.write_text(f"{PATCH_MARK}: a patch that changes nothing\n\n"
                   "diff --git a/heron/planted.py b/heron/planted.py\n--- a/heron/planted.py\n"
                   f"+++ b/heron/planted.py\n@@ -1,4 +1,4 @@\n-{first}\n+{first}\n"
                   + "".join(f" {x}\n" for x in after))
    with pytest.raises(RuntimeError, match="unchanged"):
        apply_patch(bad, faults.copy_tree(tmp_path / "tree"))


def test_no_patch_sits_in_the_product():
    """The comment every patch puts at its bug is never in heron/ or spec/ as committed."""
    hits = [str(p.relative_to(ROOT)) for d in faults.TREE for p in (ROOT / d).rglob("*")
            if p.is_file() and p.suffix in (".py", ".toml") and MARKED.search(p.read_text())]
    assert hits == []


# The before-stop hook's test for a switch in the product, and more: a fault parameter, a
# comparison with one, a fault passed on, anywhere in heron/.
SWITCH = re.compile(r"(def [A-Za-z_]+\(.*\bfault\b|\bfault\s*(==|!=)|\bfault=fault\b)")


def test_the_product_holds_no_fault_switch(kit):
    found = [f"{p.relative_to(ROOT)}:{i}: {line.strip()}" for p in sorted((ROOT / "heron").rglob("*.py"))
             for i, line in enumerate(p.read_text().splitlines(), 1) if SWITCH.search(line)]
    assert found == []
    from heron.layout import lna_c, spiral, spiral_probe
    for ref, b in _designs():
        assert list(inspect.signature(b.layout).parameters) == [], ref
    for draw in (lna_c.draw, spiral_probe.draw):
        assert len(inspect.signature(draw).parameters) == 1, draw
    for fn in (spiral.place_spiral, spiral.draw_spiral_cell):
        assert not {"bridge", "w_drawn_scale"} & set(inspect.signature(fn).parameters), fn
    from dataclasses import fields
    from heron.devices import Spiral
    assert [x.name for x in fields(Spiral)] == ["name", "a", "b", "sub", "size"]


@pytest.mark.parametrize("line", [
    "def draw(block, fault: str = 'none') -> db.Layout:",
    "    if fault == \"en_open\":",
    "    if fault != 'ant_unprotected':",
    "    return draw(self, fault=fault)",
    "def layout(self, fault='none'):",
])
def test_the_switch_test_sees_a_switch(line):
    assert SWITCH.search(line)


def test_swap_labels_swaps_both_and_nothing_else(tmp_path):
    ly = kdb.Layout()
    top = ly.create_cell("t")
    li = ly.layer(134, 25)
    for i, s in enumerate(("rfin", "rfout", "en")):
        top.shapes(li).insert(kdb.Text(s, kdb.Trans(i * 1000, 0)))
    gds = tmp_path / "t.gds"
    ly.write(str(gds))
    assert swap_labels(gds, "t", "rfin", "rfout") == 2
    back = kdb.Layout()
    back.read(str(gds))
    got = {t.text.string: t.text.trans.disp.x for t in back.top_cell().shapes(back.layer(134, 25)).each()}
    assert got == {"rfout": 0, "rfin": 1000, "en": 2000}


# ---- the verdicts: a record just either side of each --------------------------------

def test_drc_verdict():
    clean = clean_drc_record()
    assert drc_verdict(clean, "M1.b") == (False, "DRC gate PASSES: 0 items, M1.b*: none")
    one = clean_drc_record(violations=1, by_rule={"M1.b": 1})
    ok, say = drc_verdict(one, "M1.b")
    assert ok and "M1.b=1" in say
    other = clean_drc_record(violations=1, by_rule={"M2.b": 1})
    assert drc_verdict(other, "M1.b")[0] is False          # the gate fails, but not on the rule named
    ant = clean_drc_record(violations=3, by_rule={"Ant.b": 2, "M1.b": 1})
    assert drc_verdict(ant, "Ant.")[0] and drc_verdict(ant, "M1.b")[0] and not drc_verdict(ant, "M2.")[0]
    # items on the rule in a record the gate refuses for another reason still fail the gate
    assert drc_verdict(dict(one, rules_checked=1), "M1.b")[0]


def _lvs(match: bool, reasons: list[str], kit_match: bool | None = None) -> dict:
    return clean_lvs_record(match=match, kit_match=match if kit_match is None else kit_match, reasons=reasons)


def test_lvs_verdicts():
    mn = PlantedFault("mn_narrow", "w", "patch", ("lvs_device",), patch=f"{PATCH_DIR}/x/y.patch", device="mn")
    pins = PlantedFault("pin_swap", "w", "labels", ("lvs_pin",), pins=("rfin", "rfout"))
    assert lvs_verdict("lvs", _lvs(True, []), mn)[0] is False
    assert lvs_verdict("lvs", _lvs(False, ["net en open"]), mn)[0] is True
    assert lvs_verdict("lvs", _lvs(True, ["ports rfin and rfout swapped"], kit_match=True), mn)[0] is True
    prop = ("circuit lna_c/LNA_C: device layout $9 sg13_lv_nmos(L=0.13, W=44, rfmode=0) <> schematic MN "
            "sg13_lv_nmos(L=0.13, W=55, rfmode=0): MatchWithWarning")
    assert lvs_verdict("lvs_device", _lvs(False, [prop]), mn)[0] is True
    assert lvs_verdict("lvs_device", _lvs(False, [prop.replace(" MN ", " MP ")]), mn)[0] is False
    assert lvs_verdict("lvs_device", _lvs(True, []), mn)[0] is False
    both = ["pin name: layout pin rfin sits on the net of schematic pin RFOUT",
            "pin name: layout pin rfout sits on the net of schematic pin RFIN"]
    assert lvs_verdict("lvs_pin", _lvs(False, both), pins)[0] is True
    assert lvs_verdict("lvs_pin", _lvs(False, both[:1] + ["pin name: layout pin en open"]), pins)[0] is True
    assert lvs_verdict("lvs_pin", _lvs(False, ["pin name: layout pin en sits on the net of schematic pin VDD"]),
                       pins)[0] is False
    assert lvs_verdict("lvs_pin", _lvs(True, []), pins)[0] is False
    with pytest.raises(ValueError, match="expected lvs"):
        lvs_verdict("drc", _lvs(True, []), mn)


def test_the_copys_writer_runs_in_the_copy(tmp_path):
    """`python -m heron.faults REF DIR` writes the design's netlists with the tree it runs
    from: a copy whose netlist writer is patched writes the patched netlist."""
    copy = faults.copy_tree(tmp_path / "tree")
    dev = copy / "heron" / "devices.py"
    text = dev.read_text()
    assert text.count('lines.append(f".ends {name}")') == 1
    dev.write_text(text.replace('lines.append(f".ends {name}")',
                                'lines.append("* written by the copy")\n    lines.append(f".ends {name}")'))
    env = dict(os.environ, PYTHONPATH=str(copy))
    r = subprocess.run([sys.executable, "-m", "heron.faults", "block:c", str(tmp_path / "out")], cwd=copy,
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "* written by the copy" in (tmp_path / "out" / "lna_c.spice").read_text()
    assert not (tmp_path / "out" / "lna_c.gds").exists()        # no layout unless asked
    bad = subprocess.run([sys.executable, "-m", "heron.faults", "nosuch:c", str(tmp_path / "o2")], cwd=copy,
                         env=env, capture_output=True, text=True)
    assert bad.returncode != 0 and "use block:<key>" in bad.stderr
