"""Fast checks of block C's drawn layout, without the kit's DRC/LVS/PEX tools.

The layout is drawn with the kit's device PCells, so the kit must be present:
without it every test fails with 'nokit' (skips are not allowed here).
"""

from __future__ import annotations

import os
from functools import cache

import klayout.db as db
import pytest

os.environ["PDK"] = "ihp-sg13g2"  # the shell may name another kit

from heron import flow  # noqa: E402
from heron.layout import lna_c as lay  # noqa: E402
from heron.layout import tech  # noqa: E402

L = tech.LAYERS
DBU = 0.001


def _require_kit() -> None:
    try:
        tech.kit_root()
    except tech.KitNotFound as e:
        pytest.fail(str(e))  # message starts with 'nokit'


@cache
def _block():
    return flow.block("c")


@cache
def _layout() -> db.Layout:
    _require_kit()
    return lay.draw(_block())


@pytest.fixture(scope="module")
def fault_layout(planted):
    """fault_layout(name): the layout lna_c's planted fault draws (a patch applied to a copy
    of the tree, heron/faults.py), read back from its GDS with its PCells."""
    got: dict[str, db.Layout] = {}

    def read(name: str) -> db.Layout:
        if name not in got:
            ly = db.Layout()
            ly.read(str(planted("block:c", name)))
            got[name] = ly
        return got[name]
    return read


def _top(ly: db.Layout) -> db.Cell:
    tops = ly.top_cells()
    assert len(tops) == 1, [c.name for c in tops]
    return tops[0]


def _region(ly: db.Layout, spec: tuple[int, int]) -> db.Region:
    li = ly.find_layer(*spec)
    if li is None:
        return db.Region()
    return db.Region(_top(ly).begin_shapes_rec(li)).merged()


def _texts(ly: db.Layout, spec: tuple[int, int]) -> list[tuple[str, db.Point]]:
    li = ly.find_layer(*spec)
    out = []
    if li is None:
        return out
    it = _top(ly).begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.append((t.string, t.trans.disp.to_p()))
        it.next()
    return out


def _pcell_instances(ly: db.Layout, name: str) -> list[tuple[db.Instance, db.Cell]]:
    top = _top(ly)
    found = []
    for inst in top.each_inst():
        cell = ly.cell(inst.cell_index)
        if cell.is_library_cell() or cell.is_proxy():
            base = cell.basic_name() if hasattr(cell, "basic_name") else cell.name
            if base == name:
                found.append((inst, cell))
    return found


def _nmos_drawn_w_um(ly: db.Layout) -> list[float]:
    """Drawn W (ng x Activ height) of every nmos PCell instance."""
    out = []
    act = ly.find_layer(*L.activ)
    for inst, cell in _pcell_instances(ly, "nmos"):
        ng = int(round(float(cell.pcell_parameters_by_name()["ng"])))
        h = cell.bbox_per_layer(act).height() * DBU
        out.append(round(ng * h, 4))
    return out


def test_top_cell_is_block_name() -> None:
    assert _top(_layout()).name == _block().name == "lna_c"


@pytest.mark.parametrize("port", ["rfin", "rfout", "en", "vdd", "vss"])
def test_port_label_over_pin_over_metal(port: str) -> None:
    ly = _layout()
    hits = []
    for metal in tech.METALS:
        for name, p in _texts(ly, L.label(metal)):
            if name == port:
                hits.append((metal, p))
    assert len(hits) == 1, f"{port}: labels {hits}"
    metal, p = hits[0]
    probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    assert not (probe & _region(ly, L.pin(metal))).is_empty(), f"{port}: no pin shape under label"
    assert not (probe & _region(ly, L.metal(metal))).is_empty(), f"{port}: no {metal} under label"


def test_only_the_five_ports_are_labelled() -> None:
    ly = _layout()
    names = sorted(n for metal in tech.METALS for n, _ in _texts(ly, L.label(metal)))
    assert names == sorted(_block().ports)


def test_every_device_is_drawn() -> None:
    ly = _layout()
    counts = {n: len(_pcell_instances(ly, n)) for n in ("nmos", "pmos", "rppd", "cmim", "dpantenna")}
    devs = _block().devices()
    assert counts["rppd"] == sum(1 for d in devs if d.size.model == "rppd")
    assert counts["cmim"] == sum(1 for d in devs if d.size.model == "cap_cmim")
    assert counts["dpantenna"] == sum(1 for d in devs if d.size.model == "dpantenna") == 1
    # a device may be drawn as several PCells (finger groups): at least one each
    assert counts["nmos"] >= sum(1 for d in devs if getattr(d.size, "model", "") == "sg13_lv_nmos")
    assert counts["pmos"] >= sum(1 for d in devs if getattr(d.size, "model", "") == "sg13_lv_pmos")


def _mn_w(ly: db.Layout) -> float:
    z = {d.name: d.size for d in _block().devices()}
    ws = _nmos_drawn_w_um(ly)
    assert z["men"].w_um in ws, ws  # men drawn at its sizing W
    ws.remove(z["men"].w_um)
    return round(sum(ws), 4)


def test_mn_drawn_w_is_sizing_w() -> None:
    mn = {d.name: d.size for d in _block().devices()}["mn"]
    assert _mn_w(_layout()) == pytest.approx(mn.w_um, abs=1e-3)


def test_mn_narrow_fault_draws_0p8_w_same_ng(fault_layout) -> None:
    mn = {d.name: d.size for d in _block().devices()}["mn"]
    ly = fault_layout("mn_narrow")
    assert _mn_w(ly) == pytest.approx(0.8 * mn.w_um, abs=1e-3)
    ng = sum(int(round(float(c.pcell_parameters_by_name()["ng"])))
             for _, c in _pcell_instances(ly, "nmos"))
    ng_none = sum(int(round(float(c.pcell_parameters_by_name()["ng"])))
                  for _, c in _pcell_instances(_layout(), "nmos"))
    assert ng == ng_none


def test_mp_drawn_w_is_sizing_w_exactly() -> None:
    """136u over 54 fingers is off the grid per finger: drawn as two finger
    groups whose total is exact (LVS compares W)."""
    z = {d.name: d.size for d in _block().devices()}
    ly = _layout()
    act = ly.find_layer(*L.activ)
    ws, ngs = [], []
    for _, cell in _pcell_instances(ly, "pmos"):
        ng = int(round(float(cell.pcell_parameters_by_name()["ng"])))
        ws.append(ng * cell.bbox_per_layer(act).height() * DBU)
        ngs.append(ng)
    small = z["mb"].w_um + z["mpu"].w_um
    assert sum(ws) - small == pytest.approx(z["mp"].w_um, abs=1e-3)
    assert sum(ngs) - z["mb"].ng - z["mpu"].ng == z["mp"].ng


def test_nothing_under_the_mims() -> None:
    """Only a cap's own plates (Metal5 bottom, TopMetal1 top) may overlap its MIM."""
    ly = _layout()
    mim = _region(ly, L.mim)
    assert mim.count() == sum(1 for d in _block().devices() if d.size.model == "cap_cmim")
    for spec in (L.activ, L.gatpoly, L.cont, L.nwell, L.psd, L.metal1, L.via1, L.metal2,
                 L.via2, L.metal3, L.via3, L.metal4, L.via4, L.topvia1):
        assert (_region(ly, spec) & mim).is_empty(), spec


def _m1_pairs_below(ly: db.Layout, d_um: float) -> db.EdgePairs:
    return _region(ly, L.metal1).space_check(round(d_um / DBU))


def test_m1_spacing_fault_adds_one_pair_at_0p10(fault_layout) -> None:
    good = _m1_pairs_below(_layout(), tech.RULES.m1_min_space_um)
    assert good.is_empty(), "the healthy layout has Metal1 below M1.b"
    bad = _m1_pairs_below(fault_layout("m1_spacing"), tech.RULES.m1_min_space_um)
    assert not bad.is_empty()
    dists = {round(ep.distance() * DBU, 4) for ep in bad.each()}
    assert dists == {0.10}  # the patch's gap, against M1.b's 0.18 um
    extra = _region(fault_layout("m1_spacing"), L.metal1) - _region(_layout(), L.metal1)
    assert extra.count() == 1  # one added shape, floating: no short


def _en_net_poly(ly: db.Layout) -> db.Region:
    """GatPoly reached from the en label through Metal2/Via1/Metal1/Cont."""
    top = _top(ly)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layers = {}
    for name, spec in (("poly", L.gatpoly), ("cont", L.cont), ("m1", L.metal1),
                       ("v1", L.via1), ("m2", L.metal2)):
        layers[name] = l2n.make_layer(ly.layer(*spec), name)
    m2t = l2n.make_text_layer(ly.layer(*L.label("Metal2")), "m2t")
    for n in layers.values():
        l2n.connect(n)
    for a, b in (("poly", "cont"), ("cont", "m1"), ("m1", "v1"), ("v1", "m2")):
        l2n.connect(layers[a], layers[b])
    l2n.connect(layers["m2"], m2t)
    l2n.extract_netlist()
    en = [p for n, p in _texts(ly, L.label("Metal2")) if n == "en"]
    assert len(en) == 1
    net = l2n.probe_net(layers["m2"], db.DPoint(en[0].x * DBU, en[0].y * DBU))
    assert net is not None, "no Metal2 under the en label"
    return l2n.shapes_of_net(net, layers["poly"], True)


def test_en_reaches_the_men_and_mpu_gates() -> None:
    poly = _en_net_poly(_layout())
    assert poly.count() >= 2  # the gate straps of men and mpu


def test_en_open_fault_disconnects_en_from_the_gates(fault_layout) -> None:
    ly = fault_layout("en_open")
    assert _en_net_poly(ly).is_empty()
    # devices stay: same PCells as the healthy layout
    for n in ("nmos", "pmos", "rppd", "cmim"):
        assert len(_pcell_instances(ly, n)) == len(_pcell_instances(_layout(), n))


def test_faults_change_nothing_else(fault_layout) -> None:
    """Each planted fault differs from the healthy layout only where planted."""
    good = _layout()
    for fault, changed in (("en_open", {L.metal1}), ("m1_spacing", {L.metal1}),
                           ("ant_unprotected", {L.activ, L.cont, L.metal1, L.recog_diode, L.psd,
                                                L.nwell})):
        bad = fault_layout(fault)
        for li in good.layer_indexes():
            info = good.get_info(li)
            spec = (info.layer, info.datatype)
            a, b = _region(good, spec), _region(bad, spec)
            if spec in changed:
                assert not (a ^ b).is_empty(), (fault, spec)
            else:
                assert (a ^ b).is_empty(), (fault, spec)


# ---------------------------------------------------------------- antenna diode

_STACK = (("cont", L.cont), ("m1", L.metal1), ("v1", L.via1), ("m2", L.metal2), ("v2", L.via2),
          ("m3", L.metal3), ("v3", L.via3), ("m4", L.metal4), ("v4", L.via4), ("m5", L.metal5),
          ("tv1", L.topvia1), ("tm1", L.topmetal1))


def _diode_net(ly: db.Layout) -> tuple[db.Region, db.Region, db.Region, db.Region, db.Region]:
    """The net of the antenna diode's n+ Activ (Activ under Recog.diode), through
    Cont and every metal up to TopMetal1 and down to GatPoly, as the antenna deck
    connects it: (diode Activ, GatPoly, gate area = GatPoly over Activ, Metal1,
    TopMetal1) of the net, merged."""
    top = _top(ly)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    diode_r = _region(ly, L.activ) & _region(ly, L.recog_diode)
    diode = l2n.make_layer(ly.layer(*L.activ), "activ") & l2n.make_layer(ly.layer(*L.recog_diode), "recog")
    l2n.register(diode, "diode")
    poly = l2n.make_layer(ly.layer(*L.gatpoly), "poly")
    layers = [diode, poly] + [l2n.make_layer(ly.layer(*spec), n) for n, spec in _STACK]
    for n in layers:
        l2n.connect(n)
    l2n.connect(diode, layers[2])  # diode - cont
    l2n.connect(poly, layers[2])  # poly - cont
    for a, b in zip(layers[2:], layers[3:]):
        l2n.connect(a, b)
    l2n.extract_netlist()
    assert diode_r.count() == 1, f"{diode_r.count()} antenna diodes"
    c = diode_r.bbox().center()
    net = l2n.probe_net(diode, db.DPoint(c.x * DBU, c.y * DBU))
    assert net is not None
    net_poly = l2n.shapes_of_net(net, poly, True).merged()
    return (diode_r, net_poly, net_poly & _region(ly, L.activ),
            l2n.shapes_of_net(net, layers[3], True).merged(),
            l2n.shapes_of_net(net, layers[-1], True).merged())


def test_antenna_diode_is_drawn_on_the_gate_net() -> None:
    """The diode's n+ reaches mn's gate (all of it) and the MIM top plates of cin and cc."""
    ly = _layout()
    z = {d.name: d.size for d in _block().devices()}
    diode, poly, gate, m1, tm1 = _diode_net(ly)
    um2 = DBU * DBU
    assert diode.area() * um2 == pytest.approx(z["dant"].w_um * z["dant"].l_um, abs=1e-6)
    assert gate.area() * um2 == pytest.approx(z["mn"].w_um * z["mn"].l_um, rel=1e-3)  # mn alone
    plates = z["cin"].w_um * z["cin"].l_um + z["cc"].w_um * z["cc"].l_um
    assert tm1.area() * um2 > 0.9 * plates
    # joined at Metal1: the diode's Metal1 is one piece with mn's gate strap (no via on the
    # way), so the diode protects the gate from the first metal on
    piece = m1.interacting(diode)
    assert piece.count() == 1
    assert not piece.interacting(poly).is_empty()


def test_antenna_diode_sits_in_mps_nwell() -> None:
    """dpantenna: p+ (psd) in an NWell that is one piece with mp's, so mp's ntaps
    tie its cathode to vdd; within a few um of mn's gate stack and of an ntap."""
    ly = _layout()
    diode = _region(ly, L.activ) & _region(ly, L.recog_diode)
    assert diode.count() == 1
    assert (diode - _region(ly, L.psd)).is_empty()
    nwell = _region(ly, L.nwell).interacting(diode)
    assert nwell.count() == 1
    pmos_gate = _region(ly, L.gatpoly) & _region(ly, L.activ) & nwell
    assert pmos_gate.area() > 0                       # the same NWell as mp
    ntaps = (_region(ly, L.activ) - _region(ly, L.psd)) & nwell
    near = db.Region(diode.bbox().enlarged(round(5.0 / DBU), round(5.0 / DBU)))
    assert not (near & ntaps).is_empty()
    gate = _region(ly, L.gatpoly) & _region(ly, L.activ) - _region(ly, L.nwell)
    assert not (db.Region(diode.bbox().enlarged(round(25.0 / DBU), round(25.0 / DBU))) & gate).is_empty()


def test_ant_unprotected_fault_has_no_diode(fault_layout) -> None:
    ly = fault_layout("ant_unprotected")
    assert _pcell_instances(ly, "dpantenna") == []
    assert _region(ly, L.recog_diode).is_empty()
    assert (_region(ly, L.activ) - _region(_layout(), L.activ)).is_empty()
    # every other device stays
    for n in ("nmos", "pmos", "rppd", "cmim"):
        assert len(_pcell_instances(ly, n)) == len(_pcell_instances(_layout(), n))
