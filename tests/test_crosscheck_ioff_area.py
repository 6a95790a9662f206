"""Independent checks of the two figures the other cross-checks leave out.

ioff: with en low, mb and mpu hold mp's gate at vdd and the stage's leakage is
mp's off current into mn, which sits diode-connected through rf. That pair,
simulated alone from the block's own sizes, must give the block's off-state
current within 15 % (the rest is junction leakage of the small bias devices),
at every verification cell of the corner box. Where the pair itself leaks only
picoamperes (slow MOS at -40 C: 10.9 pA of 16.8 pA) that rest, about 6 pA, is
no longer small beside it: a floor of 10 pA holds there, five orders below the
off-current target, and every other cell still tells a factor of 2.

rshunt: the op bench runs without `.option rshunt` (1 Tohm from every node to
ground, which the other benches keep). The same extracted deck with it reads
more by the shunts' current, above zero and below the bound of every net of the
netlist at the supply, N * vdd / 1 Tohm; the figure is the deck without it.

area: the layout's bounding box holds at least the three MIM plates and, for
a compact floorplan, at most 1.6 times them: catches a factor of 2 either way.
"""
from __future__ import annotations

import json

import pytest

from conftest import ROOT
from heron import flow, ngspice
from heron.measure import read_op

IOFF_REL = 0.15
IOFF_REST_A = 10e-12        # the other devices' junction leakage where the pair leaks picoamperes


def _built():
    p = flow.paths("c")
    if not p.figures.is_file():
        pytest.fail(f"{p.figures} missing: run `make all` before the tests")
    doc = json.loads(p.figures.read_text())
    assert doc.get("cells"), f"{p.figures} names no verification cells (written before the corner box): " \
                             f"re-run `make all`"
    return p, doc


def test_off_current_is_the_off_pair_leakage(kit, tmp_path):
    """At every verification cell of the schematic (figures.json "cells")."""
    p, figs = _built()
    b, s = flow.block("c"), flow.spec()
    for c in (s.box.cell(n) for n in figs["cells"]):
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
        print(f"{s.cell_label(c.name)}: off current {block * 1e12:.3f} pA, the off pair alone {pair * 1e12:.3f} pA")
        assert block == pytest.approx(pair, rel=IOFF_REL, abs=IOFF_REST_A), \
            (f"{c.name}: the block's off current {block:.4g} A is not the off pair's leakage {pair:.4g} A "
             f"(within {IOFF_REL:.0%} or {IOFF_REST_A:g} A); look at the op bench's enable-low state and "
             f"heron.measure.read_op")


def _nets(netlist: str) -> set[str]:
    """Every net an element of a flat netlist touches (R, C, and X's pins before the model)."""
    nets: set[str] = set()
    for line in netlist.splitlines():
        w = line.split()
        if not w or w[0][0] in "*.+":
            continue
        if w[0][0] in "RC":
            nets.update(w[1:3])
        elif w[0][0] == "X":
            pins = [x for x in w[1:] if "=" not in x]
            nets.update(pins[:-1])
    return nets


def test_off_current_is_read_without_rshunt(kit, tmp_path):
    """The extracted view at the typical cell: with rshunt the off state reads more by the
    shunts' current, which the bound N * vdd / 1 Tohm over the netlist's nets holds."""
    p, figs = _built()
    s = flow.spec()
    tt = s.box.centre
    run = p.runs / "extracted" / tt.name / "op"
    deck = (run / "deck.sp").read_text()
    assert ".option rshunt" not in deck
    with_shunt = deck.replace(".temp", ".option rshunt=1e12\n.temp", 1)
    net = (run / f"{flow.block('c').name}.pex.spice").read_text()
    r = ngspice.run(ngspice.prepare(tmp_path / "op_rshunt", with_shunt, {f"{flow.block('c').name}.pex.spice": net},
                                    {}), ("op_off.txt",))
    shunted = read_op(r.folder, tt.vdd_v).idd_off_a
    plain = read_op(run, tt.vdd_v).idd_off_a
    assert figs["views"]["extracted"][tt.name]["ioff_ua"] == pytest.approx(plain * 1e6, rel=1e-9)
    bound = len(_nets(net)) * tt.vdd_v / 1e12
    print(f"ioff {plain * 1e9:.3f} nA without rshunt, {shunted * 1e9:.3f} nA with it; "
          f"shunts {(shunted - plain) * 1e9:.3f} nA, bound {bound * 1e9:.3f} nA ({len(_nets(net))} nets)")
    assert 0 < shunted - plain <= bound


def test_area_against_the_mim_plates():
    p, figs = _built()
    b = flow.block("c")
    # each MIM's Metal5 plate extends 0.6 um around it (PCell)
    plates_mm2 = sum((d.size.w_um + 1.2) * (d.size.l_um + 1.2) for d in b.devices()
                     if d.size.model == "cap_cmim") * 1e-6
    assert list(figs["views"]["extracted"]) == figs["cells"]
    for cell, f in figs["views"]["extracted"].items():
        assert plates_mm2 <= f["area_mm2"] <= 1.6 * plates_mm2, (cell, f["area_mm2"], plates_mm2)
    assert all(f["area_mm2"] is None for f in figs["views"]["schematic"].values())
