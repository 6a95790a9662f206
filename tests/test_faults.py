"""Planted faults as the blocks declare them: well-formed, drawable, and the
label swap the pin_swap fault uses. The faults themselves run in CI (make
faults) and fail the flow when a check does not catch one.
"""
from __future__ import annotations

import importlib
import os

import klayout.db as kdb
import pytest

os.environ["PDK"] = "ihp-sg13g2"  # the shell may name another kit

from heron import flow  # noqa: E402
from heron.faults import swap_labels  # noqa: E402
from heron.planted import PlantedFault  # noqa: E402


@pytest.mark.parametrize("kw,message", [
    (dict(how="etch"), "how='etch'"),
    (dict(caught_by=()), "caught_by is empty"),
    (dict(caught_by=("drc:M1.b", "eyeball")), "unknown check 'eyeball'"),
    (dict(how="labels", pins=("rfin",)), "two pins"),
    (dict(how="resize", device="rf", w_scale=1.0), "w_scale other than 1"),
    (dict(how="resize", device="", w_scale=0.5), "needs a device"),
])
def test_a_malformed_fault_is_refused(kw, message):
    base = dict(name="f", what="w", how="layout", caught_by=("lvs",))
    with pytest.raises(ValueError, match=message):
        PlantedFault(**{**base, **kw})


def test_every_block_fault_is_drawable_and_caught_by_a_named_check():
    for key in flow.BLOCKS:
        b = flow.block(key)
        names = [f.name for f in b.planted_faults]
        assert len(set(names)) == len(names), names
        drawn = importlib.import_module(f"heron.layout.{b.name}").FAULTS
        for f in b.planted_faults:
            if f.how == "layout":
                assert f.name in drawn, (key, f.name)
            if f.how in ("resize",) or "lvs_device" in f.caught_by:
                b.sizing[f.device]  # the device exists
            for p in f.pins:
                assert p in b.ports, (key, f.name, p)
        # the specification's kinds: a mis-sized device, a net opened, a spacing cut
        kinds = {c.split(":")[0] for f in b.planted_faults for c in f.caught_by}
        assert {"drc", "lvs", "spec"} <= kinds, key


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


def test_a_short_joins_the_spirals_terminals_in_the_netlist_only(kit):
    """shorted_spice (A's "interstage inductor shorted" will plant it): the ngspice netlist
    gets a 1 mohm across the spiral, its model stays; a non-spiral is refused."""
    from heron.faults import shorted_spice
    from heron.spirals import probe_for
    probe = probe_for("a")
    text = shorted_spice(probe, "l2")
    assert "Xl2 n p2 vss heron_spiral_" in text and "Rl2_short n p2 1e-3" in text
    assert text.count("_short ") == 1 and "Rl1_short" not in text
    assert "Rl2_short" not in probe.spice()
    with pytest.raises(ValueError, match="no spiral 'mt'"):
        shorted_spice(probe, "mt")


def test_every_probe_fault_is_a_layout_fault_the_drawing_knows(kit):
    """What each one draws is held by tests/test_spiral_layout.py (the coil check names it)."""
    from heron.layout.spiral_probe import draw
    from heron.spirals import probe_for
    probe = probe_for("a")
    assert [(f.name, f.how) for f in probe.planted_faults] == [("l1_short", "layout"), ("l1_wide", "layout")]
    with pytest.raises(ValueError, match="unknown layout fault 'l9_short'"):
        draw(probe, "l9_short")
