"""Layout of block C (lna_c): the current-reuse resistive-feedback LNA.

Floorplan (x right, y up). The arrangement is fixed here; every device size
comes from the block's device objects.

    +--------+   vss rail (M2/M3) under vdd rail (M4/M5), pins   en +--------+
    |        |  ======= out bus (TopMetal1) ==========================>       |
    |  cin   |  ptap | mn | ptap | rf | ntap |     mp     | ntap  | |  cout  |
    | (gate/ |  ==== gate stack (M1..TM1) ===   == gp stack (M1..M5) | (out/  |
 rfin  rfin) |  gate TopMetal1 plane  |  gp Metal5  |  bias column:  | rfout) rfout
    |        |  +--------------------------------+ rbp rb men mb mpu |        |
    |        |  |      cc (gate top / gp bottom) |  (vdd, vss, en   |        |
    +--------+  +--------------------------------+   straps)        +--------+

RF choices:
* mn and mp sit side by side right above cc, gate straps down towards cc.
  The gate net is a 6 um TopMetal1 bridge joining cin's and cc's top plates
  to a Metal1..TopMetal1 stack under mn's strap; gp is cc's Metal5 bottom
  plate widened up to a Metal1..Metal5 stack under mp's strap: both a few um
  long and as wide as the devices. The stacks start 0.9 um below the Activ
  (Metal1 only in between) to keep their side walls away from the source
  bands; their Metal1 is one Via1 row tall (less capacitance to substrate).
* Source/drain combs: over each device's Activ, the lower third of every
  source strip carries Via1 to a Metal2..Metal4 source band, the upper third
  of every drain strip Via1 to a Metal2..Metal5 drain plate; the
  gap between them (~0.85 um) keeps the out-to-supply side-wall capacitance
  small. Above the drain pads only Metal5 and a 1.8 um TopMetal1 out bus
  remain; the bus runs to cout's top plate right next to mp. Source bands
  leave at both ends into ties (ptaps for mn, ntaps for mp) whose straps
  (Metal2..Metal5 below the rails) rise to the rails; the vss (Metal2/Metal3)
  and vdd (Metal4/Metal5) rails are stacked on each other (a decoupling cap),
  1 um above the out bus, and each pin sits above the middle of the device
  it feeds.
* rf sits between mn's right ptap and mp's NWell: its lower head on the gate
  stack, its upper head stacked to the out bus.
* dant, the gate's antenna diode (dpantenna), sits right of the gate stack,
  under the left end of mp's NWell (merged with it): its p+ anode joins the
  stack's Metal1 band (so it protects the gate from the first metal on), its
  cathode is the NWell, tied to vdd by mp's ntaps.
* The bias column (rbp, rb, men + ptap, mb and mpu in their own NWell + ntap)
  is under mp's right end, between cc and cout; it is DC only.
* Nothing but a cap's own plate connection is under a MIM.

Ports: rfin / rfout on TopMetal2 beside their caps' bottom plates; vss on
Metal3, vdd on Metal5 (rails); en on Metal2 above the rails.

This file draws the block only. The planted faults are deliberate test bugs
that CI plants in a copy of the tree (patches in tests/cases/faults/lna_c/,
applied by heron/faults.py), never switches here.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import klayout.db as db

from . import pcells as pc
from .tech import LAYERS, METALS, RULES, MetalName

# Floorplan constants (um): spacings and widths, never device sizes.
CAP_GAP_UM = 1.0  # Metal5 plate to Metal5 plate between cin and cc
TAP_W_UM = 1.0  # tie width along x
TAP_GAP_UM = 0.45  # tie Activ to device Activ
ROW_GAP_UM = 0.30  # Activ to Activ between the PCells of one device
M5_WIDE_SPACE_UM = 0.7  # M5.f: 0.6 um next to a line wider than 5 um
STACK_H_UM = 1.70  # gate / gp stack height (>= TopMetal1 min width)
STACK_DROP_UM = 0.90  # stack top below the Activ (Metal1 only above it)
STACK_M1_UM = 0.35  # Metal1 part of a stack (its top, one Via1 row): little C to substrate
GATE_BRIDGE_UM = 6.0  # TopMetal1 joining cin's and cc's top plates to the gate stack
OUT_W_UM = 1.8  # out bus (TopMetal1) width
RAIL_W_UM = 4.0  # vdd / vss rail width
STRAP_W_UM = 2.0  # vertical straps at the device ends
PAD_HALF_UM = 0.145  # half of a 0.29 um Via1 landing on a 0.16 um S/D strip
SRC_FRAC = 0.33  # source pads on the lower third of the strips
DRN_FRAC = 0.67  # drain pads from two thirds up
PIN_STACK_UM = 2.0  # RF pin stack width (TopMetal2 min width)
RF_EXT_UM = 4.0  # Metal5 widening of a bottom plate towards its RF pin
EN_W_UM = 0.3  # en wire (Metal1)


def _dn(v: float) -> float:
    g = RULES.grid_um
    return round(math.floor(v / g + 1e-6) * g, 4)


def _up(v: float) -> float:
    g = RULES.grid_um
    return round(math.ceil(v / g - 1e-6) * g, 4)


def _box(l: float, b: float, r: float, t: float) -> pc.BoxUm:
    return pc.BoxUm(round(l, 4), round(b, 4), round(r, 4), round(t, 4))


def _metals(lo: MetalName, hi: MetalName) -> tuple[MetalName, ...]:
    return METALS[METALS.index(lo):METALS.index(hi) + 1]


def _plain(cell: db.Cell, box: pc.BoxLike, lo: MetalName, hi: MetalName) -> None:
    """Metal lo..hi as one box each, no cuts: joins two via stacks without
    putting their cut arrays next to each other."""
    for m in _metals(lo, hi):
        pc.rect(cell, m, box)


def _strip_pads(cell: db.Cell, strips: Sequence[pc.BoxUm], y_lo: float, y_hi: float) -> pc.BoxUm:
    """Via1 on every strip over y_lo..y_hi (a 0.29 um Metal1 landing centred
    on the 0.16 um strip); returns the box spanning the pads."""
    pads = []
    for s in strips:
        cx = (s.left_um + s.right_um) / 2
        pads.append(pc.via_stack(cell, _box(cx - PAD_HALF_UM, y_lo, cx + PAD_HALF_UM, y_hi),
                                 "Metal1", "Metal2"))
    return _box(pads[0].left_um, y_lo, pads[-1].right_um, y_hi)


@dataclass(frozen=True)
class _Row:
    """One MOS device drawn as one PCell per finger group (pc.finger_groups)."""

    parts: tuple[pc.MosPlacement, ...]

    def _span(self, attr: str) -> pc.BoxUm:
        b = [getattr(p, attr) for p in self.parts]
        return _box(b[0].left_um, min(x.bottom_um for x in b), b[-1].right_um,
                    max(x.top_um for x in b))

    @property
    def activ_um(self) -> pc.BoxUm:
        return self._span("activ_um")

    @property
    def gate_um(self) -> pc.BoxUm:
        return self._span("gate_um")


def _place_row(cell: db.Cell, kind: str, x: float, y: float, w: float, l: float, ng: int,
               strap: str) -> _Row:
    place = pc.place_nmos if kind == "nmos" else pc.place_pmos
    parts = []
    for n, wg in pc.finger_groups(w, ng):
        p = place(cell, x, y, wg, l, n, strap=strap)
        parts.append(p)
        x = _up(p.activ_um.right_um + ROW_GAP_UM)
    return _Row(tuple(parts))


def _single(cell: db.Cell, kind: str, x: float, y: float, size, strap: str) -> pc.MosPlacement:
    """A small bias device: one PCell (its W must split evenly over ng)."""
    if len(pc.finger_groups(size.w_um, size.ng)) != 1:
        raise ValueError(f"{kind} w={size.w_um} um ng={size.ng}: the finger width is off the "
                         f"{RULES.grid_um} um grid; choose W/ng on the grid")
    place = pc.place_nmos if kind == "nmos" else pc.place_pmos
    return place(cell, x, y, size.w_um, size.l_um, size.ng, strap=strap)


@dataclass(frozen=True)
class _Bands:
    source: pc.BoxUm  # Metal2 band over the source pads
    drain: pc.BoxUm  # box of the drain pads


def _sd_bands(cell: db.Cell, row: _Row) -> _Bands:
    """Via1 pads: sources on the lower third, drains on the upper third."""
    a = row.activ_um
    h = min(p.activ_um.height_um for p in row.parts)
    lo = (_up(a.bottom_um + 0.05), _dn(a.bottom_um + SRC_FRAC * h))
    hi = (_up(a.bottom_um + DRN_FRAC * h), _dn(a.bottom_um + h))
    src = [_strip_pads(cell, m.source_strips_um, *lo) for m in row.parts]
    drn = [_strip_pads(cell, m.drain_strips_um, *hi) for m in row.parts]
    return _Bands(_box(src[0].left_um, lo[0], src[-1].right_um, lo[1]),
                  _box(drn[0].left_um, hi[0], drn[-1].right_um, hi[1]))


def _gate_stack(cell: db.Cell, row: _Row, right: float, y_bot: float, y_top: float,
                top_metal: MetalName) -> pc.BoxUm:
    """Stack Metal1..top_metal under the strap, Metal1 up to the strap."""
    g = row.gate_um
    y_m1 = round(y_top - STACK_M1_UM, 4)  # Metal1 only where Via1 lands: less C to substrate
    pc.rect(cell, "Metal1", (g.left_um, y_m1, g.right_um, g.top_um))
    pc.via_stack(cell, (g.left_um, y_m1, right, y_top), "Metal1", "Metal2")
    return pc.via_stack(cell, (g.left_um, y_bot, right, y_top), "Metal2", top_metal)


def _sources_to_ties(top: db.Cell, bands, tie_l, tie_r, tie_top: MetalName) -> None:
    """A device's Metal2..Metal4 source band joined at both ends to its ties (stacked to tie_top)."""
    src = bands.source
    pc.via_stack(top, src, "Metal2", "Metal4")
    for t in (tie_l.terminal_um, tie_r.terminal_um):
        pc.via_stack(top, t, "Metal1", tie_top)
    _plain(top, (tie_l.terminal_um.right_um - 0.1, src.bottom_um, src.left_um + 0.1, src.top_um),
           "Metal2", "Metal4")
    _plain(top, (src.right_um - 0.1, src.bottom_um, tie_r.terminal_um.left_um + 0.1, src.top_um),
           "Metal2", "Metal4")


def draw(block) -> db.Layout:
    """The lna_c layout (top cell = block.name)."""
    z = {d.name: d.size for d in block.devices()}
    ly = pc.open_layout()
    top = ly.create_cell(block.name)
    L = LAYERS

    # ------------------------------------------------------------ caps cin, cc
    cin = pc.place_cmim(top, 0.0, 0.0, z["cin"].w_um, z["cin"].l_um)
    x_cc = _up(cin.bottom_plate_um.right_um + CAP_GAP_UM + RULES.m5_enc_mim_um)
    cc = pc.place_cmim(top, x_cc, 0.0, z["cc"].w_um, z["cc"].l_um)

    # ------------------------------------------------------------ main row
    y0 = _up(cc.bottom_plate_um.top_um + M5_WIDE_SPACE_UM + STACK_H_UM + STACK_DROP_UM)
    y_st_top = round(y0 - STACK_DROP_UM, 4)
    y_st_bot = round(y_st_top - STACK_H_UM, 4)
    mn_z, mp_z, rf_z = z["mn"], z["mp"], z["rf"]
    h_n = _up(mn_z.w_um / mn_z.ng)  # the ptaps as tall as mn's fingers

    ptap_l = pc.place_ptap(top, _up(cc.mim_um.left_um + 0.3), y0, TAP_W_UM, h_n)
    mn = _place_row(top, "nmos", _up(ptap_l.activ_um.right_um + TAP_GAP_UM), y0, mn_z.w_um,
                    mn_z.l_um, mn_z.ng, "bottom")
    ptap_r = pc.place_ptap(top, _up(mn.activ_um.right_um + TAP_GAP_UM), y0, TAP_W_UM, h_n)
    x_rf = _up(ptap_r.activ_um.right_um + 1.0)
    rf = pc.place_rppd(top, x_rf, _up(y0 + 0.10), rf_z.w_um, rf_z.l_um)
    x_rf_r = round(x_rf + rf_z.w_um, 4)
    x_nw = _up(x_rf_r + 1.2)
    x_mp = _up(x_nw + RULES.nwell_enc_ntap_um + TAP_W_UM + TAP_GAP_UM)
    mp = _place_row(top, "pmos", x_mp, y0, mp_z.w_um, mp_z.l_um, mp_z.ng, "bottom")
    h_p = mp.activ_um.height_um
    ntap_l = pc.place_ntap(top, _up(x_nw + RULES.nwell_enc_ntap_um), y0, TAP_W_UM, h_p)
    ntap_r = pc.place_ntap(top, _up(mp.activ_um.right_um + TAP_GAP_UM), y0, TAP_W_UM, h_p)
    pc.rect(top, L.nwell, (x_nw, _dn(y0 - RULES.nwell_enc_pactiv_um),
                           ntap_r.nwell_um.right_um,
                           _up(mp.activ_um.top_um + RULES.nwell_enc_pactiv_um)))

    # out bus (TopMetal1) from the drain pads up; only Metal5 under it above
    # the Activ; the rails 1 um higher keep their side walls away from out
    y_out = _up(y0 + DRN_FRAC * min(h_n, h_p))
    y_out_top = round(y_out + OUT_W_UM, 4)
    y_rail = round(y_out_top + 1.0, 4)
    y_rail_top = round(y_rail + RAIL_W_UM, 4)

    # gate: stack under mn (to rf's lower head) + one TopMetal1 plane to the
    # top plates of cin and cc
    gate_stack = _gate_stack(top, mn, x_rf_r, y_st_bot, y_st_top, "TopMetal1")
    pc.rect(top, "TopMetal1", (_dn(cin.top_um.right_um - 1.0), _dn(cc.mim_um.top_um - 2.0),
                               _up(cc.mim_um.left_um + GATE_BRIDGE_UM), y_st_top))
    pc.rect(top, "Metal1", (rf.a_um.left_um, y_st_top - STACK_M1_UM, rf.a_um.right_um,
                            rf.a_um.top_um))
    _antenna_diode(top, z["dant"], gate_stack, round(y_st_top - STACK_M1_UM, 4), y_st_top,
                   x_nw, _dn(y0 - RULES.nwell_enc_pactiv_um))
    # gp: stack under mp + cc's bottom plate widened up to it
    gp_stack = _gate_stack(top, mp, mp.gate_um.right_um, y_st_bot, y_st_top, "Metal5")
    pc.rect(top, "Metal5", (gp_stack.left_um, _up(cc.mim_um.top_um + 0.05),
                            min(gp_stack.right_um, cc.bottom_plate_um.right_um),
                            y_st_bot + 0.1))

    # mn: source band to both ptaps, drain plate up to the out bus
    bn = _sd_bands(top, mn)
    _sources_to_ties(top, bn, ptap_l, ptap_r, "Metal4")
    drain_n = pc.via_stack(top, bn.drain, "Metal2", "Metal5")
    t = ptap_l.terminal_um
    vss_straps = [_box(t.right_um - STRAP_W_UM, t.bottom_um, t.right_um, y_rail_top)]
    t = ptap_r.terminal_um
    vss_straps.append(_box(t.left_um, t.bottom_um, x_rf - 0.25, y_rail_top))
    # rf upper head straight up to the out bus
    pc.via_stack(top, (x_rf, rf.b_um.bottom_um, x_rf_r, y_out_top), "Metal1", "TopMetal1")

    # mp: source band to both ntaps, drain plate, vdd straps
    bp = _sd_bands(top, mp)
    _sources_to_ties(top, bp, ntap_l, ntap_r, "Metal5")
    drain_p = pc.via_stack(top, bp.drain, "Metal2", "Metal5")
    t = ntap_l.terminal_um
    vdd_straps = [_box(x_rf_r + 1.0, t.bottom_um, t.right_um, y_rail_top)]
    t = ntap_r.terminal_um
    vdd_strap_r = _box(t.left_um, t.bottom_um, t.right_um + 1.0, y_rail_top)
    vdd_straps.append(vdd_strap_r)

    # out: TopVia1 onto both drain plates
    for d in (drain_n, drain_p):
        pc.via_stack(top, (d.left_um, y_out, d.right_um, y_out_top), "Metal5", "TopMetal1")

    # ------------------------------------------------------------ bias column
    # under mp's right end, right of cc; vss strap and en wire right of ntap_r
    x0 = _up(cc.bottom_plate_um.right_um + 1.0)
    x_vs = _up(vdd_strap_r.right_um + 0.4)  # bias vss strap (Metal2/Metal3)
    rbp_z, rb_z, men_z, mb_z, mpu_z = z["rbp"], z["rb"], z["men"], z["mb"], z["mpu"]
    rbp = pc.place_rppd(top, x0, _dn(y_st_bot - 0.85 - rbp_z.l_um), rbp_z.w_um, rbp_z.l_um)
    pc.via_stack(top, rbp.b_um, "Metal1", "Metal2")  # gp: up into the gp stack
    pc.rect(top, "Metal2", (rbp.b_um.left_um, rbp.b_um.bottom_um, rbp.b_um.right_um,
                            y_st_bot + 0.5))
    rb = pc.place_rppd(top, _up(x0 + rbp_z.w_um + 1.4), _dn(rbp.body_um.bottom_um - rb_z.l_um),
                       rb_z.w_um, rb_z.l_um)

    # men + ptap at rb's upper head (nb); the ptap under the vss strap
    men_h = _up(men_z.w_um / men_z.ng)
    y_men = _dn(rb.b_um.top_um + 0.3 - men_h)
    ptap_b = pc.place_ptap(top, x_vs, y_men, TAP_W_UM, men_h)
    men = _single(top, "nmos", _dn(x_vs - TAP_GAP_UM - _activ_w("nmos", men_z)), y_men, men_z,
                  "bottom")
    pc.via_stack(top, rb.b_um, "Metal1", "Metal2")
    dpad = _strip_pads(top, men.drain_strips_um, _dn(rb.b_um.bottom_um - 0.1),
                       _dn(men.activ_um.top_um))
    pc.rect(top, "Metal2", (rb.b_um.left_um, rb.b_um.bottom_um, dpad.right_um, rb.b_um.top_um))
    spad = _strip_pads(top, men.source_strips_um, _up(y_men + 0.05), _up(y_men + 0.5))
    tb = ptap_b.terminal_um
    pc.via_stack(top, tb, "Metal1", "Metal3")
    pc.rect(top, "Metal2", (spad.left_um, spad.bottom_um, tb.left_um + 0.1, spad.top_um))
    vss_straps.append(_box(tb.left_um, tb.bottom_um, tb.right_um, y_rail_top))

    # mb, mpu + ntap in their own NWell below rb's lower head (pb); the ntap
    # under the downward extension of ntap_r's vdd strap
    mb_h = _up(mb_z.w_um / mb_z.ng)
    hub = _box(x0, _dn(rb.a_um.bottom_um - 0.05), 0.0, _up(rb.a_um.top_um + 0.05))
    y_mb = _dn(hub.bottom_um - 0.6 - 0.48 - mb_h)
    x_ntb = vdd_strap_r.left_um
    x_mpu = _dn(x_ntb - TAP_GAP_UM - _activ_w("pmos", mpu_z))
    mb = _single(top, "pmos", _dn(x_mpu - 0.8 - _activ_w("pmos", mb_z)), y_mb, mb_z, "top")
    mpu = _single(top, "pmos", x_mpu, y_mb, mpu_z, "bottom")
    mpu_h = mpu.activ_um.height_um
    ntap_b = pc.place_ntap(top, x_ntb, y_mb, TAP_W_UM, max(mpu_h, 1.0))
    pc.rect(top, L.nwell, (mb.nwell_um.left_um, mb.nwell_um.bottom_um,
                           ntap_b.nwell_um.right_um, mb.nwell_um.top_um))
    sb = _strip_pads(top, list(mb.source_strips_um) + list(mpu.source_strips_um),
                     _up(y_mb + 0.05), _up(y_mb + 0.4))
    tn = ntap_b.terminal_um
    pc.via_stack(top, tn, "Metal1", "Metal5")
    pc.rect(top, "Metal2", (sb.left_um, sb.bottom_um, tn.left_um + 0.1, sb.top_um))
    _plain(top, (vdd_strap_r.left_um, tn.bottom_um, vdd_strap_r.right_um, vdd_strap_r.bottom_um),
           "Metal4", "Metal5")
    # pb hub (Metal2): rbp lower head, rb lower head, mb gate + drain, mpu drain
    pc.via_stack(top, rbp.a_um, "Metal1", "Metal2")
    pc.via_stack(top, rb.a_um, "Metal1", "Metal2")
    dmb = _strip_pads(top, mb.drain_strips_um, _up(y_mb + 0.65), _dn(y_mb + mb_h - 0.05))
    dmpu = _strip_pads(top, mpu.drain_strips_um, _up(y_mb + 0.65), _dn(y_mb + mpu_h))
    gmb = pc.via_stack(top, mb.gate_um, "Metal1", "Metal2")
    pc.rect(top, "Metal2", (x0, hub.bottom_um, dmpu.right_um, hub.top_um))
    pc.rect(top, "Metal2", (x0, hub.bottom_um, x0 + rbp_z.w_um, rbp.a_um.top_um))
    for b in (dmb, gmb, dmpu):
        pc.rect(top, "Metal2", (b.left_um, b.bottom_um, b.right_um, hub.top_um))

    # en: Metal1 from both gate straps to one vertical Metal1 wire up to the pin
    x_en = _up(x_vs + TAP_W_UM + 0.5)
    y_pin_en = _up(y_rail_top + 0.5)
    for g in (men.gate_um, mpu.gate_um):
        pc.rect(top, "Metal1", (g.left_um, g.bottom_um, x_en + EN_W_UM, g.top_um))
    y_en_bot = mpu.gate_um.bottom_um
    pc.rect(top, "Metal1", (x_en, y_en_bot, x_en + EN_W_UM, y_pin_en + 0.6))
    en_pad = pc.via_stack(top, (x_en - 0.15, y_pin_en, x_en + EN_W_UM + 0.15, y_pin_en + 0.6),
                          "Metal1", "Metal2")
    pc.pin(top, "Metal2", en_pad, "en")

    # ------------------------------------------------------------ rails, supply pins
    rail = _box(vss_straps[0].left_um, y_rail, vss_straps[-1].right_um, y_rail_top)
    pc.via_stack(top, rail, "Metal2", "Metal3")
    pc.via_stack(top, rail, "Metal4", "Metal5")
    for s in vss_straps:
        _plain(top, s, "Metal2", "Metal3")
    for s in vdd_straps:
        _plain(top, s, "Metal4", "Metal5")
    # below the rails the device-end straps use all of Metal2..Metal5
    for s in vss_straps[:2] + vdd_straps:
        lo = _box(s.left_um, _up(y0 + max(h_n, h_p) + 0.3), s.right_um, round(y_rail - 0.3, 4))
        pc.via_stack(top, lo, "Metal2", "Metal5")
    for name, metal, dev in (("vss", "Metal3", mn), ("vdd", "Metal5", mp)):
        cx = _dn(dev.activ_um.center_um[0])
        pc.pin(top, metal, (cx - 1.0, y_rail, cx + 1.0, y_rail_top), name)

    # ------------------------------------------------------------ cout, out bus
    x_co = _up(x_en + EN_W_UM + 1.5 + RULES.m5_enc_mim_um)
    cout = pc.place_cmim(top, x_co, 0.0, z["cout"].w_um, z["cout"].l_um)
    pc.rect(top, "TopMetal1", (drain_n.left_um, y_out, _up(cout.mim_um.left_um + 2.0), y_out_top))

    # ------------------------------------------------------------ RF pins
    for cap, name, side in ((cin, "rfin", "l"), (cout, "rfout", "r")):
        bpl = cap.bottom_plate_um
        yc = _dn(cap.mim_um.center_um[1])
        if side == "l":
            ext = _box(bpl.left_um - RF_EXT_UM, yc - 5.0, bpl.left_um + 0.1, yc + 5.0)
            stack = _box(ext.left_um, ext.bottom_um, ext.left_um + PIN_STACK_UM, ext.top_um)
        else:
            ext = _box(bpl.right_um - 0.1, yc - 5.0, bpl.right_um + RF_EXT_UM, yc + 5.0)
            stack = _box(ext.right_um - PIN_STACK_UM, ext.bottom_um, ext.right_um, ext.top_um)
        pc.rect(top, "Metal5", ext)
        pc.via_stack(top, stack, "Metal5", "TopMetal2")
        pc.pin(top, "TopMetal2", stack, name)
    return ly


def _antenna_diode(top: db.Cell, size, stack: pc.BoxUm, y_m1: float, y_top: float,
                   x_nw: float, y_nw: float) -> pc.DiodePlacement:
    """The gate's dpantenna just right of the gate stack, under the left end of
    mp's NWell (left edge x_nw, bottom y_nw): its p+ anode joins the stack's
    Metal1 band (y_m1..y_top) by a Metal1 strap, so it protects the gate from
    the first metal on; its NWell is merged with mp's, which mp's ntaps tie to
    vdd (the cathode). Nothing else of the layout moves."""
    if size.model != "dpantenna":
        raise ValueError(f"lna_c's layout draws the antenna diode as dpantenna (p+ in mp's NWell), "
                         f"not {size.model!r}: a dantenna on this gate sits at the kit model's "
                         f"step near 0 V when the block is off (spec/sizing_c.toml [dant])")
    enc = RULES.nwell_enc_pactiv_um  # the PCell's NWell around its Activ
    y = _dn((y_m1 + y_top) / 2 - size.l_um / 2)
    d = pc.place_antenna_diode(top, "dpantenna", _up(x_nw + enc), y, size.w_um, size.l_um)
    nw = d.nwell_um
    if nw is None or nw.top_um >= y_nw:
        raise ValueError(f"dpantenna l={size.l_um} um reaches into mp's NWell row; keep it small")
    pc.rect(top, LAYERS.nwell, (x_nw, nw.bottom_um, nw.right_um, y_nw + 0.1))  # one NWell with mp's
    t = d.terminal_um  # M1.c1: Metal1 beyond the contact by the endcap on all sides
    e = RULES.m1_endcap_enc_cont_um
    pc.rect(top, "Metal1", (round(stack.right_um - 0.1, 4), min(y_m1, _dn(t.bottom_um - e)),
                            _up(t.right_um + e), max(y_top, _up(t.top_um + e))))
    return d


def _activ_w(kind: str, size) -> float:
    """Activ width of a one-PCell device, measured on a scratch layout."""
    ly = pc.open_layout()
    return _single(ly.create_cell("probe"), kind, 0.0, 0.0, size, "top").activ_um.width_um
