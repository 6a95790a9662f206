"""Independent checks of the two figures the other cross-checks leave out.

ioff: with en low, mb and mpu hold mp's gate at vdd and the stage's leakage is
mp's off current into mn, which sits diode-connected through rf. That pair,
simulated alone from the block's own sizes, must give the block's off-state
current within 15 % (the rest is junction leakage of the small bias devices).

area: the layout's bounding box holds at least the three MIM plates and, for
a compact floorplan, at most 1.6 times them: catches a factor of 2 either way.
"""
from __future__ import annotations

import json

import pytest

from conftest import ROOT
from heron import flow, ngspice
from heron.measure import read_op


def _built():
    p = flow.paths("c")
    if not p.figures.is_file():
        pytest.fail(f"{p.figures} missing: run `make all` before the tests")
    return p, json.loads(p.figures.read_text())


def test_off_current_is_the_off_pair_leakage(kit, tmp_path):
    p, _ = _built()
    b, s = flow.block("c"), flow.spec()
    for c in s.corners:
        mn, mp = b.sizing["mn"], b.sizing["mp"]
        deck = f"""* off pair of lna_c alone: mp gate at vdd, mn diode-connected
.lib cornerMOSlv.lib {c.mos}
.temp {c.temp_c:g}
Xmp d vdd vdd vdd {mp.model} w={mp.w_um}u l={mp.l_um}u ng={mp.ng}
Xmn d d 0 0 {mn.model} w={mn.w_um}u l={mn.l_um}u ng={mn.ng}
Vdd vdd 0 {c.vdd_v:g}
.control
op
let ioff = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata pair.txt ioff
.endc
.end
"""
        run = ngspice.run(ngspice.prepare(tmp_path / c.name, deck, {}, {}), ("pair.txt",))
        pair = float(ngspice.read_wrdata(run.folder / "pair.txt")["ioff"][0].real)
        block = read_op(p.runs / "schematic" / c.name / "op", c.vdd_v).idd_off_a
        assert block == pytest.approx(pair, rel=0.15), (c.name, block, pair)


def test_area_against_the_mim_plates():
    p, figs = _built()
    b = flow.block("c")
    # each MIM's Metal5 plate extends 0.6 um around it (PCell)
    plates_mm2 = sum((d.size.w_um + 1.2) * (d.size.l_um + 1.2) for d in b.devices()
                     if d.size.model == "cap_cmim") * 1e-6
    for corner, f in figs["views"]["extracted"].items():
        assert plates_mm2 <= f["area_mm2"] <= 1.6 * plates_mm2, (corner, f["area_mm2"], plates_mm2)
    assert all(f["area_mm2"] is None for f in figs["views"]["schematic"].values())
