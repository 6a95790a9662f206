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
        # the brief's kinds: a mis-sized device, a net opened, a spacing cut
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
