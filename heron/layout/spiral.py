"""Octagonal spiral inductor drawn by our own code (TopMetal2 turns, TopMetal1 underpass).

Geometry (x right, y up, origin at the coil's centre; every number on the 5 nm grid):

* Turn i (0 = outermost) is an octagonal ring between the octagon of half-width
  A_i = d_out/2 - i (w + s) (its outer edge, flat to the centre) and A_i - w.
  An octagon is drawn from its half-width A and its diagonal constant C
  (|x| + |y| = C on the 45-degree edges), so every diagonal edge is exactly
  45 degrees on the grid (the kit's angle and off-grid rules). C steps by
  ceil(w sqrt 2) across a turn and by ceil(s sqrt 2) across a gap: the drawn
  width and space are never below w and s.
* On the bottom flat side each turn is cut open; a 45-degree step of width w
  joins turn i to turn i + 1. Successive steps sit (w + s)(sqrt 2 - 1) further
  left so that the parallel steps keep the space s.
* The outer end (terminal "b") leaves the outer turn downwards on TopMetal2.
  The inner end (terminal "a") drops through a TopVia2 array onto a TopMetal1
  underpass of width w that runs down under the other turns to a TopVia2
  landing s below the outer turn, and leaves on TopMetal2 beside b.
* The IND marker (27/0) is the coil's octagon grown by the keep-out margin;
  both leads cross its bottom edge, where each carries an IND pin box (27/2)
  straddling the edge and its IND label (27/25): "LA" on a, "LB" on b. The
  text "inductor2" on TEXT (63/0) over the marker names the kit's LVS device.
  These are what the kit's LVS reads (rule_decks/ind_derivations.lvs):
  inside the marker TopMetal1/2 leave the net connectivity and become the
  device's core; the pins join the device to TopMetal2 outside.
* Keep-out: nothing but the coil inside the marker. PWell:block and the
  fill-blocking layers (Activ..TopMetal2 "nofill") cover the marker, as for
  the kit's own inductor cells, so neither the p-well implant nor any fill
  sits under or beside the turns: the substrate under the coil stays at the
  wafer's resistivity, which the lumped model assumes (heron/spiral_model.py).
  No patterned ground shield: the README (Spirals) gives the reason.

The kit's LVS numbers its inductor terminals by the x of their pins (left
first): a (the underpass lead) is left of b, so a netlist writes a first.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from . import pcells as pc
from .tech import LAYERS, RULES

DBU_UM = pc.DBU_UM
_G = round(RULES.grid_um / DBU_UM)          # 5 dbu
SQRT2 = math.sqrt(2.0)
TAN_PI_8 = math.tan(math.pi / 8)

#: keep-out: the IND marker (and the blocking layers) reach this far beyond the outer turn
KEEPOUT_UM = 20.0
#: the leads run this far outside the marker, where a block's routing takes them over
LEAD_OUT_UM = 2.0
#: IND pin boxes straddle the marker edge by this much on each side (as the kit's cells)
PIN_HALF_UM = 1.0

# the kit's layers beyond tech.LAYERS (layers_def.drc / layers_definitions.lvs)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
PWELL_BLOCK = (46, 21)
NOFILL = ((1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23))
DEVICE_TEXT = "inductor2"


def _ceil(v_dbu: float) -> int:
    return int(math.ceil(v_dbu / _G - 1e-9)) * _G


def _floor(v_dbu: float) -> int:
    return int(math.floor(v_dbu / _G + 1e-9)) * _G


def _dbu(v_um: float) -> int:
    d = round(v_um / DBU_UM)
    if abs(d * DBU_UM - v_um) > 1e-7 or d % _G:
        raise ValueError(f"{v_um} um is off the {RULES.grid_um} um grid; give spiral sizes on the grid")
    return d


def octagon(a: int, c: int) -> db.Polygon:
    """Octagon (dbu) of half-width a (flat sides at x, y = +-a) and diagonal |x| + |y| = c."""
    b = c - a
    if not 0 < b < a:
        raise ValueError(f"octagon a={a} c={c}: the flat half-length {b} must lie in (0, a)")
    pts = [(-b, -a), (b, -a), (a, -b), (a, b), (b, a), (-b, a), (-a, b), (-a, -b)]
    return db.Polygon([db.Point(x, y) for x, y in pts])


@dataclass(frozen=True)
class SpiralGeometry:
    """The drawn coil in dbu, centred on (0, 0); a pure function of the size."""
    turns: int
    w: int
    s: int
    outer_a: tuple[int, ...]        # A_i of every turn's outer edge
    outer_c: tuple[int, ...]        # C_i of every turn's outer edge
    steps_e: tuple[int, ...]        # e_i: x where turn i's bottom band ends and its step starts
    x_b: int                        # left x of the outer lead (terminal b)
    x_a: int                        # left x of the inner lead / underpass (terminal a)
    marker_a: int
    marker_c: int
    y_pin: int                      # the marker's bottom edge (pins straddle it)

    @property
    def k_w(self) -> int:
        return _ceil(self.w * SQRT2)

    @property
    def k_s(self) -> int:
        return _ceil(self.s * SQRT2)


def geometry(turns: int, w_um: float, s_um: float, d_out_um: float,
             keepout_um: float = KEEPOUT_UM) -> SpiralGeometry:
    """Lay out the coil (see the module doc); ValueError names what does not fit."""
    w, s = _dbu(w_um), _dbu(s_um)
    r = _dbu(d_out_um / 2)
    p = w + s
    k_w, k_s = _ceil(w * SQRT2), _ceil(s * SQRT2)
    oa = tuple(r - i * p for i in range(turns))
    oc = [r + _floor(r * TAN_PI_8)]
    for _ in range(1, turns):
        oc.append(oc[-1] - k_w - k_s)
    d_e = k_s + k_w - p                      # step-to-step shift (parallel steps keep s)
    if d_e < _G:
        d_e = _G
    # the pattern on the bottom side, left to right: inner pad [x_a, x_a + w],
    # steps e_{n-1} < ... < e_0, outer lead [x_b, x_b + w]; centred on x = 0
    span = w + (turns - 1) * d_e + w + k_s + w if turns > 1 else w + k_s + w
    e_last = _floor(-span / 2) + w
    steps = tuple(e_last + (turns - 1 - i) * d_e for i in range(turns))   # e_0 .. e_{n-1}
    x_b = steps[0] + w + k_s
    x_a = steps[-1] - w
    m = _dbu(keepout_um)
    ma, mc = r + m, oc[0] + _ceil(m * SQRT2)
    g = SpiralGeometry(turns, w, s, oa, tuple(oc), steps, x_b, x_a, ma, mc, -ma)
    _check_fit(g)
    return g


def _check_fit(g: SpiralGeometry) -> None:
    """Every cut, step and lead must sit on the flat bottom side of the octagons it touches."""
    where = f"spiral {g.turns} turns, w {g.w * DBU_UM:g} um, s {g.s * DBU_UM:g} um"
    for i in range(g.turns):
        flat = g.outer_c[i] - g.k_w - (g.outer_a[i] - g.w)    # inner edge's flat half-length
        lo = g.steps_e[i] - g.k_w if i < g.turns - 1 else g.x_a
        hi = (g.x_b + g.w) if i == 0 else g.steps_e[i - 1] + g.s + 2 * g.w
        if lo < -flat or hi > flat:
            raise ValueError(f"{where}, d_out {2 * g.outer_a[0] * DBU_UM:g} um: the steps and leads need "
                             f"x in {lo * DBU_UM:.2f}..{hi * DBU_UM:.2f} um on turn {i}, whose flat side spans "
                             f"+-{flat * DBU_UM:.2f} um; enlarge d_out or use fewer turns")
    inner_a = g.outer_a[-1] - g.w
    if g.outer_c[-1] - g.k_w - inner_a <= 0:
        raise ValueError(f"{where}: the inner turn closes on itself; enlarge d_out")


def coil_regions(g: SpiralGeometry) -> tuple[db.Region, db.Region, db.Region]:
    """(TopMetal2, TopMetal1, TopVia2) of the coil and its leads down to the marker's
    bottom edge plus LEAD_OUT_UM, in dbu, centred on (0, 0)."""
    tm2, tm1, tv2 = db.Region(), db.Region(), db.Region()
    n, w, s = g.turns, g.w, g.s
    y_out = g.y_pin - _dbu(LEAD_OUT_UM)
    for i in range(n):
        a, c = g.outer_a[i], g.outer_c[i]
        ring = db.Region(octagon(a, c)) - db.Region(octagon(a - w, c - g.k_w))
        # cut the bottom band open between this turn's step (or inner end) and where
        # the previous step (or the outer lead) lands
        left = g.steps_e[i]
        right = g.x_b if i == 0 else g.steps_e[i - 1] + w + s
        ring -= db.Region(db.Box(left, -a, right, -a + w))
        tm2 += ring
        if i < n - 1:
            e, y0 = g.steps_e[i], -a
            y1 = y0 + w + s + w
            tm2 += db.Region(db.Polygon([db.Point(e - g.k_w, y0), db.Point(e, y0),
                                         db.Point(e + (y1 - y0), y1), db.Point(e + (y1 - y0) - g.k_w, y1)]))
    a0 = g.outer_a[0]
    # outer lead (b): down from the outer turn
    tm2 += db.Region(db.Box(g.x_b, y_out, g.x_b + w, -a0 + w))
    if n == 1:
        # one turn: the inner end is the outer turn's other end; straight down
        tm2 += db.Region(db.Box(g.x_a, y_out, g.x_a + w, -a0 + w))
        return tm2.merged(), tm1, tv2
    ai = g.outer_a[-1]
    pad_in = db.Box(g.x_a, -ai, g.x_a + w, -ai + w)
    pad_out = db.Box(g.x_a, -a0 - s - w, g.x_a + w, -a0 - s)
    tm1 += db.Region(db.Box(g.x_a, pad_out.bottom, g.x_a + w, pad_in.top))
    tm2 += db.Region(db.Box(g.x_a, y_out, g.x_a + w, pad_out.top))
    for pad in (pad_in, pad_out):
        tv2 += _tv2_array(pad)
    return tm2.merged(), tm1, tv2


def lead_stub(g: SpiralGeometry, terminal: str) -> db.Box:
    """Local box (dbu) of a lead's TopMetal2 outside the marker: where routing takes it."""
    x = g.x_a if terminal == "a" else g.x_b
    return db.Box(x, g.y_pin - _dbu(LEAD_OUT_UM), x + g.w, g.y_pin)


def tm2_pieces(turns: int) -> int:
    """Separate TopMetal2 polygons of the drawn coil: the turns with lead b, and (from
    two turns on) the underpass's landing with lead a."""
    return 1 if turns == 1 else 2


def lvs_d_um(turns: int, w_um: float, s_um: float, d_out_um: float) -> float:
    """The `d` the kit's LVS extracts from this drawing (custom_extractor.lvs,
    calc_ind_params): the core's extent d_out less 2 (k - 1) s + 2 k w, where k,
    its "turns", is the count of separate TopMetal2 polygons (tm2_pieces), not
    the turns: the inner diameter for one or two turns, more for more turns."""
    k = tm2_pieces(turns)
    return round(d_out_um - 2 * (k - 1) * s_um - 2 * k * w_um, 6)


def _tv2_array(pad: db.Box) -> db.Region:
    r = RULES
    size, space, enc = _dbu(r.topvia2_size_um), _dbu(r.topvia2_min_space_um), _dbu(
        max(r.topvia2_tm1_enc_um, r.topvia2_tm2_enc_um))
    span = pad.width() - 2 * enc
    n = (span + space) // (size + space)
    if n < 1:
        raise ValueError(f"spiral width {pad.width() * DBU_UM:g} um holds no TopVia2 "
                         f"({r.topvia2_size_um} um, {enc * DBU_UM:g} um enclosure)")
    used = n * size + (n - 1) * space
    x0 = pad.left + _floor((pad.width() - used) / 2)
    y0 = pad.bottom + _floor((pad.height() - used) / 2)
    out = db.Region()
    for i in range(n):
        for j in range(n):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            out.insert(db.Box(x, y, x + size, y + size))
    return out


#: where the leads leave the coil -> the placement's transformation. The kit's LVS
#: numbers the terminals by their pins' x, then y: each of these keeps a (the
#: underpass lead) first (down: a left; up, mirrored at the x axis: a left; right,
#: turned 90 degrees: a lower; left, mirrored at the diagonal: a lower). The
#: two other turns would put b first.
ORIENTATIONS = {"down": db.Trans.R0, "up": db.Trans.M0, "right": db.Trans.R90, "left": db.Trans.M45}


@dataclass(frozen=True)
class SpiralPlacement:
    """A drawn spiral, in the parent cell's um coordinates."""
    name: str
    cell: str                      # its subcell
    orient: str                    # where its leads leave (ORIENTATIONS)
    marker: db.Polygon             # IND marker (dbu, parent coordinates)
    lead_a_um: pc.BoxUm            # TopMetal2 end of lead a outside the marker (route here)
    lead_b_um: pc.BoxUm            # same for lead b
    bbox_um: pc.BoxUm              # leads included


def instances_of(top: db.Cell, cell_name: str) -> list[db.ICplxTrans]:
    """Every placement, through the hierarchy under top, of the cell named cell_name."""
    cell = top.layout().cell(cell_name)
    if cell is None:
        return []
    out = []
    it = top.begin_instances_rec()
    it.targets = [cell.cell_index()]
    while not it.at_end():
        out.append(it.trans() * it.inst_trans())
        it.next()
    return out


def draw_spiral_cell(layout: db.Layout, cell_name: str, g: SpiralGeometry) -> db.Cell:
    """The coil, its marker, pins, texts and blocking layers in a cell of its own,
    centred on (0, 0) with the leads leaving downwards."""
    sub = layout.create_cell(cell_name)
    tm2, tm1, tv2 = coil_regions(g)
    sub.shapes(layout.layer(*LAYERS.topmetal2)).insert(tm2.merged())
    sub.shapes(layout.layer(*LAYERS.topmetal1)).insert(tm1.merged())
    sub.shapes(layout.layer(*LAYERS.topvia2)).insert(tv2)
    marker = octagon(g.marker_a, g.marker_c)
    for spec in (LAYERS.ind, PWELL_BLOCK) + NOFILL:
        sub.shapes(layout.layer(*spec)).insert(marker)
    ph = _dbu(PIN_HALF_UM)
    for label, x in (("LA", g.x_a), ("LB", g.x_b)):
        pin_box = db.Box(x, g.y_pin - ph, x + g.w, g.y_pin + ph)
        sub.shapes(layout.layer(*IND_PIN)).insert(pin_box)
        sub.shapes(layout.layer(*IND_TEXT)).insert(db.Text(label, db.Trans(pin_box.center())))
    sub.shapes(layout.layer(*LAYERS.text)).insert(
        db.Text(DEVICE_TEXT, db.Trans(db.Point(0, g.outer_a[-1] // 2))))
    return sub


def place_spiral(cell: db.Cell, name: str, turns: int, w_um: float, s_um: float, d_out_um: float,
                 x_um: float, y_um: float, orient: str = "down",
                 keepout_um: float = KEEPOUT_UM) -> SpiralPlacement:
    """Draw the spiral in its own subcell `name` with its centre at (x, y), its leads
    leaving towards `orient`.

    Its own cell: the kit's LVS flattens it into the block (the netlist has no
    such subcircuit), and our coil check finds each coil by its cell's name (the
    netlist's device name)."""
    if orient not in ORIENTATIONS:
        raise ValueError(f"orient {orient!r}: use one of {', '.join(ORIENTATIONS)}")
    g = geometry(turns, w_um, s_um, d_out_um, keepout_um)
    sub = draw_spiral_cell(cell.layout(), name, g)
    t = db.Trans(db.Vector(_dbu(x_um), _dbu(y_um))) * db.Trans(ORIENTATIONS[orient])
    cell.insert(db.CellInstArray(sub.cell_index(), t))
    ph = _dbu(PIN_HALF_UM)
    y_out = g.y_pin - _dbu(LEAD_OUT_UM)

    def lead(x: int) -> pc.BoxUm:
        return pc._um(db.Box(x, y_out, x + g.w, g.y_pin - ph).transformed(t))

    return SpiralPlacement(name=name, cell=sub.name, orient=orient,
                           marker=octagon(g.marker_a, g.marker_c).transformed(t), lead_a_um=lead(g.x_a),
                           lead_b_um=lead(g.x_b), bbox_um=pc._um(sub.bbox().transformed(t)))
