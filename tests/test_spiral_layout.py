"""The spirals' drawing (heron/layout/spiral.py), our coil check (heron/coil_check.py)
and the extraction copy (heron/spiral_pex.py), on layouts made here: no DRC or LVS
run (tests/test_spiral_signoff.py reads those from the build).

* every coil the designs use and a few others: on the 5 nm grid, edges at 0/45/90
  degrees, never narrower than w nor closer than s, the turns counted on the drawing,
  everything inside the marker, the TopMetal2 pieces the kit's LVS counts (nr_r);
* the four lead directions keep terminal a first in the kit's LVS order;
* sizes the drawing cannot hold are refused with the fix;
* the coil check passes the drawn probe and names a bridge, a wider coil, an extra
  turn, a stray marker and a missing coil;
* the extraction copy holds no coil metal and labels the coils' inner nets.
"""
from __future__ import annotations

import klayout.db as db
import pytest

from conftest import ROOT
from heron.flow import spirals_of
from heron.blocks.spiral_probe import SpiralProbe
from heron.coil_check import check_coils, count_turns
from heron.devices import Spiral, SpiralSize
from heron.layout import pcells as pc, spiral as sl
from heron.layout.tech import LAYERS
from heron.sizing import load_spirals
from heron.spiral_pex import cut_coils

SIZES = [z for _, z in load_spirals(ROOT / "spec" / "sizing_a.toml")] + [
    SpiralSize(1, 10.0, 2.0, 140.0), SpiralSize(3, 10.0, 2.0, 200.0), SpiralSize(4, 12.0, 3.0, 260.0),
    SpiralSize(2, 2.0, 2.0, 60.0), SpiralSize(5, 6.0, 2.0, 240.0)]


def _probe() -> SpiralProbe:
    return SpiralProbe.from_files(ROOT / "spec" / "sizing_a.toml", ROOT / "spec" / "sizing_spiral_probe.toml")


@pytest.mark.parametrize("z", SIZES, ids=[f"{z.turns}t_w{z.w_um:g}_s{z.s_um:g}_d{z.d_out_um:g}" for z in SIZES])
def test_coil_drawing(z):
    g = sl.geometry(z.turns, z.w_um, z.s_um, z.d_out_um)
    tm2, tm1, tv2 = sl.coil_regions(g)
    grid = round(0.005 / pc.DBU_UM)
    for r in (tm2, tm1, tv2):
        for poly in r.each():
            for e in poly.each_edge():
                assert e.p1.x % grid == 0 and e.p1.y % grid == 0, e
                dx, dy = abs(e.dx()), abs(e.dy())
                assert dx == 0 or dy == 0 or dx == dy, f"edge {e} is not at 0/45/90 degrees"
    w, s = round(z.w_um / pc.DBU_UM), round(z.s_um / pc.DBU_UM)
    assert tm2.width_check(w - 1).is_empty(), "a TopMetal2 part narrower than w"
    assert tm2.space_check(s - 1).is_empty(), "TopMetal2 parts closer than s"
    assert tm1.width_check(w - 1).is_empty()
    # the turns, counted on the drawing; the pieces the kit's LVS counts as nr_r
    assert count_turns(tm2, g) == z.turns
    assert tm2.merged().count() == sl.tm2_pieces(z.turns)
    # inside the marker but the leads' ends; the metal spans d_out
    marker = db.Region(sl.octagon(g.marker_a, g.marker_c))
    outside = (tm2 - marker)
    assert outside.count() == 2 and all(round(b.height() * pc.DBU_UM, 3) == sl.LEAD_OUT_UM
                                         for b in (p.bbox() for p in outside.each()))
    assert round((tm2 & marker).bbox().width() * pc.DBU_UM, 3) == z.d_out_um
    # the kit's d: the core's extent less 2 (k - 1) s + 2 k w, k the TopMetal2 pieces
    k = sl.tm2_pieces(z.turns)
    assert sl.lvs_d_um(z.turns, z.w_um, z.s_um, z.d_out_um) == pytest.approx(
        z.d_out_um - 2 * (k - 1) * z.s_um - 2 * k * z.w_um)
    if z.turns <= 2:
        assert sl.lvs_d_um(z.turns, z.w_um, z.s_um, z.d_out_um) == pytest.approx(z.d_in_um)


def test_lead_order_in_every_direction():
    """The kit's LVS numbers terminals by pin x, then y: a must come first."""
    ly = pc.open_layout()
    top = ly.create_cell("t")
    for i, orient in enumerate(sl.ORIENTATIONS):
        p = sl.place_spiral(top, f"c{i}", 2, 8.0, 2.5, 188.5, 400.0 * i, 0.0, orient)
        a, b = p.lead_a_um, p.lead_b_um
        assert (a.left_um, a.bottom_um) < (b.left_um, b.bottom_um), orient
    with pytest.raises(ValueError, match="orient 'sideways'"):
        sl.place_spiral(top, "x", 2, 8.0, 2.5, 188.5, 0.0, 0.0, "sideways")


def test_sizes_the_drawing_cannot_hold():
    with pytest.raises(ValueError, match=r"enlarge d_out or use fewer turns"):
        sl.geometry(6, 8.0, 2.5, 120.0)
    with pytest.raises(ValueError, match=r"off the 0.005 um grid"):
        sl.geometry(2, 8.001, 2.5, 188.5)


@pytest.fixture(scope="module")
def probe_gds(kit, tmp_path_factory, planted):
    """The probe drawn, and its two planted faults as CI builds them (each fault's patch
    applied to a copy of the tree, heron/faults.py)."""
    probe = _probe()
    out = {"none": tmp_path_factory.mktemp("probe") / "none.gds"}
    probe.layout().write(str(out["none"]))
    for fault in ("l1_short", "l1_wide"):
        out[fault] = planted("spirals:a", fault)
    return probe, out


def test_coil_check_passes_the_drawn_probe(probe_gds):
    probe, gds = probe_gds
    res = check_coils(gds["none"], probe.name, spirals_of(probe))
    assert [r.name for r in res] == ["l1", "l2", "l3"] and all(r.ok for r in res)
    assert [r.turns_drawn for r in res] == [2, 2, 4]


@pytest.mark.parametrize("fault,layer", [("l1_short", "TopMetal1"), ("l1_wide", "TopMetal2")])
def test_coil_check_names_the_fault(probe_gds, fault, layer):
    probe, gds = probe_gds
    res = {r.name: r for r in check_coils(gds[fault], probe.name, spirals_of(probe))}
    assert res["l2"].ok and res["l3"].ok
    assert not res["l1"].ok and dict(res["l1"].xor_um2)[layer] > 10
    assert any(layer in r and "coil l1" in r for r in res["l1"].reasons)


def test_coil_check_counts_turns_and_strays(probe_gds, tmp_path):
    probe, gds = probe_gds
    # the netlist says 3 turns where 2 are drawn
    devs = tuple(Spiral(d.name, d.a, d.b, d.sub, SpiralSize(3, d.size.w_um, d.size.s_um, d.size.d_out_um))
                 if d.name == "l1" else d for d in spirals_of(probe))
    res = {r.name: r for r in check_coils(gds["none"], probe.name, devs)}
    assert any("2 turns drawn, the netlist has 3" in x for x in res["l1"].reasons)
    # a marker nobody owns, and a coil the layout lacks
    ly = db.Layout()
    ly.read(str(gds["none"]))
    ly.cell(probe.name).shapes(ly.layer(*LAYERS.ind)).insert(db.Box(-900000, -900000, -800000, -800000))
    stray = tmp_path / "stray.gds"
    ly.write(str(stray))
    extra = Spiral("l9", "n", "p1", "vss", SpiralSize(2, 8.0, 2.5, 188.5))
    res = check_coils(stray, probe.name, spirals_of(probe) + (extra,))
    reasons = [x for r in res for x in r.reasons]
    assert any("0 instances of a cell 'l9'" in x for x in reasons)
    assert any("belong to no spiral" in x for x in reasons)


def test_extraction_copy(probe_gds, tmp_path):
    probe, gds = probe_gds
    cut = cut_coils(gds["none"], tmp_path / "cut.gds", probe.name, spirals_of(probe), probe.ports)
    assert cut.coil_metal_um2 == 0 and cut.removed_um2 > 30_000
    assert cut.coil_nets == ("n",)              # p1..p4 are the probe's ports already
    ly = db.Layout()
    ly.read(str(cut.gds))
    top = ly.cell(probe.name)
    assert ly.find_layer(*LAYERS.ind) is None or db.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS.ind))).is_empty()
    labels = [s.text_string for s in top.shapes(ly.layer(*LAYERS.label("TopMetal2"))).each() if s.is_text()]
    assert labels.count("n") == 2 and {"p1", "p2", "p3", "p4"} <= set(labels)
    kept = cut_coils(gds["none"], tmp_path / "kept.gds", probe.name, spirals_of(probe), probe.ports,
                     keep_coil=True)
    assert kept.removed_um2 == 0 and kept.coil_metal_um2 > 30_000


def test_probe_netlists(kit):
    probe = _probe()
    assert probe.ports == ("p1", "p2", "p3", "p4", "vss") and probe.sections == (("p1", "p2"), ("p3", "p4"))
    cdl = probe.cdl()
    assert "Ll1 n p1 vss inductor w=8u s=2.5u d=151.5u nr_r=2" in cdl
    assert "Ll3 p3 p4 vss inductor w=8u s=2.5u d=200u nr_r=2" in cdl   # 4 turns: d and nr_r as the kit counts
    spice = probe.spice()
    assert spice.count(".subckt heron_spiral_") == 3 and "Xl2 n p2 vss heron_spiral_2t_w8_s2p5_d181" in spice
    assert [f.name for f in probe.planted_faults] == ["l1_short", "l1_wide"]
    one = SpiralProbe("x", probe.spirals[:1], probe.sizing)
    assert one.ports == ("p1", "p2", "vss") and "Xl1 p2 p1 vss" in one.spice()
    with pytest.raises(ValueError, match="one to three spirals"):
        SpiralProbe("x", probe.spirals * 2, probe.sizing)
