"""Place SG13G2 device PCells (library SG13_dev) and route between them.

Coordinates: every argument and every returned box is in um, in the
coordinates of the cell the device is placed in (lower-left origin of the
PCell at (x_um, y_um), no rotation). Geometry must sit on the kit's 5 nm grid
(offgrid rules); off-grid input raises ValueError instead of being snapped,
so nothing moves silently.

Only the kit's device PCells are instantiated; gate straps, taps, vias and
pins are drawn here from the rules in tech.RULES.
"""

from __future__ import annotations

import math
import sys
import tempfile
from dataclasses import dataclass
from typing import Literal, Sequence

import klayout.db as db

from .tech import LAYERS, METALS, RULES, LayerSpec, MetalName, klayout_tech_dir

LIB_NAME = "SG13_dev"
DBU_UM = 0.001
_GRID_DBU = round(RULES.grid_um / DBU_UM)  # 5


# ---------------------------------------------------------------- boxes


@dataclass(frozen=True)
class BoxUm:
    """Axis-aligned box in um."""

    left_um: float
    bottom_um: float
    right_um: float
    top_um: float

    @property
    def width_um(self) -> float:
        return round(self.right_um - self.left_um, 6)

    @property
    def height_um(self) -> float:
        return round(self.top_um - self.bottom_um, 6)

    @property
    def center_um(self) -> tuple[float, float]:
        return ((self.left_um + self.right_um) / 2, (self.bottom_um + self.top_um) / 2)

    def moved(self, dx_um: float, dy_um: float) -> "BoxUm":
        return BoxUm(self.left_um + dx_um, self.bottom_um + dy_um,
                     self.right_um + dx_um, self.top_um + dy_um)

    def enlarged(self, d_um: float) -> "BoxUm":
        return BoxUm(self.left_um - d_um, self.bottom_um - d_um,
                     self.right_um + d_um, self.top_um + d_um)


BoxLike = BoxUm | tuple[float, float, float, float]
LayerLike = MetalName | LayerSpec


def _to_dbu(v_um: float) -> int:
    """um -> dbu; refuses values off the 5 nm grid (DRC offgrid rules)."""
    d = round(v_um / DBU_UM)
    if abs(d * DBU_UM - v_um) > 1e-7 or d % _GRID_DBU:
        raise ValueError(f"{v_um} um is off the {RULES.grid_um} um grid")
    return d


def _ibox(box: BoxLike) -> db.Box:
    b = box if isinstance(box, BoxUm) else BoxUm(*box)
    ib = db.Box(_to_dbu(b.left_um), _to_dbu(b.bottom_um), _to_dbu(b.right_um), _to_dbu(b.top_um))
    if ib.empty() or ib.width() <= 0 or ib.height() <= 0:
        raise ValueError(f"empty or inverted box {box}")
    return ib


def _um(ib: db.Box) -> BoxUm:
    return BoxUm(round(ib.left * DBU_UM, 6), round(ib.bottom * DBU_UM, 6),
                 round(ib.right * DBU_UM, 6), round(ib.top * DBU_UM, 6))


def _layer_index(layout: db.Layout, layer: LayerLike) -> int:
    spec = LAYERS.metal(layer) if isinstance(layer, str) else layer
    return layout.layer(spec[0], spec[1])


# ---------------------------------------------------------------- layout


def _register_sg13_dev() -> None:
    if db.Library.library_by_name(LIB_NAME) is not None:
        return
    py = klayout_tech_dir() / "python"
    for p in (py / "pycell4klayout-api" / "source" / "python", py):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    # The import writes preprocessed modules to the default temp folder and
    # deletes them; parallel processes sharing /tmp race on those names.
    old = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13_pycell_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = old
    if db.Library.library_by_name(LIB_NAME) is None:
        raise RuntimeError(f"importing sg13g2_pycell_lib from {py} did not register {LIB_NAME}")


def open_layout() -> db.Layout:
    """Empty layout: technology sg13g2, dbu 0.001 um, SG13_dev registered.
    Keep a reference to the Layout: a Cell does not keep it alive, and
    `open_layout().create_cell(..)` fails later with "Object has been destroyed"."""
    _register_sg13_dev()
    if not db.Technology.has_technology("sg13g2"):
        lyt = klayout_tech_dir() / "tech" / "sg13g2.lyt"
        db.Technology.register_technology(db.Technology.technology_from_xml(lyt.read_text()))
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = DBU_UM
    return layout


def _pcell(layout: db.Layout, name: str, params: dict[str, str]) -> db.Cell:
    # Names are lower case and values carry units ("4u"): the library ignores
    # unknown names silently and reads a bare number as metres.
    decl = db.Library.library_by_name(LIB_NAME).layout().pcell_declaration(name)
    known = {p.name for p in decl.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise ValueError(f"{name}: unknown PCell parameters {sorted(unknown)}")
    cell = layout.create_cell(name, LIB_NAME, params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name!r}")
    return cell


def _place(cell: db.Cell, device: db.Cell, x_um: float, y_um: float) -> db.Vector:
    v = db.Vector(_to_dbu(x_um), _to_dbu(y_um))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(v)))
    return v


def _boxes(device: db.Cell, layer: LayerSpec, at: db.Vector) -> list[db.Box]:
    """Distinct boxes of `layer` in the PCell, moved to the placement, by x then y."""
    li = device.layout().find_layer(layer[0], layer[1])
    if li is None:
        return []
    found: set[tuple[int, int, int, int]] = set()
    it = device.begin_shapes_rec(li)
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().bbox().transformed(it.trans()).moved(at)
            found.add((b.left, b.bottom, b.right, b.top))
        it.next()
    return [db.Box(*t) for t in sorted(found)]


def _bbox(device: db.Cell, layer: LayerSpec, at: db.Vector) -> db.Box:
    li = device.layout().find_layer(layer[0], layer[1])
    if li is None:
        raise RuntimeError(f"PCell {device.name} has no layer {layer}")
    return device.bbox_per_layer(li).moved(at)


def _unit(v_um: float) -> str:
    return f"{v_um:.6g}u"


# ---------------------------------------------------------------- drawing


def rect(cell: db.Cell, layer: LayerLike, box_um: BoxLike) -> BoxUm:
    """Draw one box on a metal name or a (layer, datatype)."""
    ib = _ibox(box_um)
    cell.shapes(_layer_index(cell.layout(), layer)).insert(ib)
    return _um(ib)


def wire(cell: db.Cell, layer: LayerLike, points_um: Sequence[tuple[float, float]],
         width_um: float) -> None:
    """Manhattan path with square ends extended by width/2 (corners stay filled).
    width_um must be a multiple of 10 nm so the outline stays on the 5 nm grid."""
    w = _to_dbu(width_um)
    if w % (2 * _GRID_DBU):
        raise ValueError(f"wire width {width_um} um: use a multiple of 0.01 um")
    if isinstance(layer, str) and width_um < RULES.metal_min_width_um(layer) - 1e-9:
        raise ValueError(f"{layer} wire {width_um} um < min width "
                         f"{RULES.metal_min_width_um(layer)} um")
    pts = [db.Point(_to_dbu(x), _to_dbu(y)) for x, y in points_um]
    if len(pts) < 2:
        raise ValueError("wire needs at least two points")
    for a, b in zip(pts, pts[1:]):
        if a.x != b.x and a.y != b.y:
            raise ValueError(f"wire segment {a}->{b} is not Manhattan")
    path = db.Path(pts, w, w // 2, w // 2)
    cell.shapes(_layer_index(cell.layout(), layer)).insert(path.polygon())


def _cut_array(cell: db.Cell, layer: LayerSpec, area: db.Box, size: int, space: int,
               array_space: int, max_plain: int) -> int:
    """Centre an array of square cuts in `area` (dbu); returns the count.
    Arrays larger than max_plain x max_plain use array_space (Cnt.b1, Vn.b1)."""
    def count(span: int, sp: int) -> int:
        return (span - size) // (size + sp) + 1 if span >= size else 0

    nx, ny = count(area.width(), space), count(area.height(), space)
    if nx > max_plain and ny > max_plain:
        space = array_space
        nx, ny = count(area.width(), space), count(area.height(), space)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a {size * DBU_UM} um cut on {layer} in "
                         f"{_um(area)}")

    def start(lo: int, span: int, n: int) -> int:
        used = n * size + (n - 1) * space
        off = (span - used) // 2
        return lo + off - off % _GRID_DBU

    x0, y0 = start(area.left, area.width(), nx), start(area.bottom, area.height(), ny)
    shapes = cell.shapes(cell.layout().layer(*layer))
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            shapes.insert(db.Box(x, y, x + size, y + size))
    return nx * ny


def _cont_array(cell: db.Cell, area: db.Box) -> int:
    r = RULES
    return _cut_array(cell, LAYERS.cont, area, _to_dbu(r.cont_size_um),
                      _to_dbu(r.cont_min_space_um), _to_dbu(r.cont_array_space_um), 4)


def via_stack(cell: db.Cell, box_um: BoxLike, bottom_metal: MetalName,
              top_metal: MetalName) -> BoxUm:
    """Every metal from bottom_metal to top_metal drawn as box_um, with an
    array of cuts between each pair sized to the box. Via1..Via4 keep 0.05 um
    (endcap rule) on all sides; TopVia1/TopVia2 keep their own enclosures.
    Raises ValueError when the box is below a metal's min width, an
    intermediate metal's min area, or cannot hold one cut."""
    i0, i1 = METALS.index(bottom_metal), METALS.index(top_metal)
    if i1 <= i0:
        raise ValueError(f"via_stack {bottom_metal}->{top_metal}: top must be above bottom")
    ib = _ibox(box_um)
    w_um, h_um = ib.width() * DBU_UM, ib.height() * DBU_UM
    for k, metal in enumerate(METALS[i0:i1 + 1]):
        mw = RULES.metal_min_width_um(metal)
        if min(w_um, h_um) < mw - 1e-9:
            raise ValueError(f"via_stack box {w_um:.3f}x{h_um:.3f} um is narrower than "
                             f"{metal} min width {mw} um")
        if 0 < k < i1 - i0 and w_um * h_um < RULES.metal_min_area_um2(metal) - 1e-9:
            raise ValueError(f"via_stack box area {w_um * h_um:.4f} um2 is below "
                             f"{metal} min area {RULES.metal_min_area_um2(metal)} um2")
        cell.shapes(_layer_index(cell.layout(), metal)).insert(ib)
    for metal in METALS[i0:i1]:
        size, space, aspace, enc_lo, enc_hi = RULES.via_geometry_um(metal)
        area = ib.enlarged(-_to_dbu(max(enc_lo, enc_hi)))
        if area.empty() or area.width() <= 0 or area.height() <= 0:
            raise ValueError(f"via_stack box too small for the cut above {metal}")
        _cut_array(cell, LAYERS.via_above(metal), area, _to_dbu(size), _to_dbu(space),
                   _to_dbu(aspace), 3)
    return _um(ib)


def pin(cell: db.Cell, metal: MetalName, box_um: BoxLike, name: str) -> BoxUm:
    """Port: drawn metal + pin shape (x/2) + label (x/25) at the box centre.
    LVS reads the x/25 label; klayout-pex takes a label as a port only over x/2."""
    ib = _ibox(box_um)
    layout = cell.layout()
    cell.shapes(_layer_index(layout, metal)).insert(ib)
    cell.shapes(_layer_index(layout, LAYERS.pin(metal))).insert(ib)
    cell.shapes(_layer_index(layout, LAYERS.label(metal))).insert(
        db.Text(name, db.Trans(ib.center())))
    return _um(ib)


# ---------------------------------------------------------------- MOS


@dataclass(frozen=True)
class MosPlacement:
    """Terminals of a placed nmos/pmos; all boxes are Metal1 unless named."""

    model: str
    w_um: float  # total width, all fingers
    l_um: float
    ng: int
    finger_pitch_um: float  # strip-to-strip (= gate-to-gate) pitch
    sd_strips_um: tuple[BoxUm, ...]  # ng+1 Metal1 strips, left to right
    source_strips_um: tuple[BoxUm, ...]  # strips 0, 2, 4, ... (S/D are symmetric)
    drain_strips_um: tuple[BoxUm, ...]  # strips 1, 3, ...
    gate_fingers_um: tuple[BoxUm, ...]  # GatPoly fingers
    gate_um: BoxUm  # Metal1 gate strap (one terminal for all fingers)
    activ_um: BoxUm
    nwell_um: BoxUm | None  # pmos only (from the PCell)
    bbox_um: BoxUm  # PCell plus strap


def _gate_strap(cell: db.Cell, activ: db.Box, fingers: list[db.Box],
                side: Literal["top", "bottom"]) -> db.Box:
    """GatPoly bar over all finger ends + Cont row + Metal1 strap.
    Offsets from the Activ edge (um): Cont from 0.18 (M1.b to the S/D strips,
    also > Cnt.e 0.14), poly bar encloses Cont by Cnt.d 0.07 (its edge at 0.11
    keeps Gat.d 0.07 and Cnt.f 0.11 to the S/D contacts), Metal1 0.30 tall so
    a Via1 with endcaps fits on it."""
    r = RULES
    c0 = _to_dbu(max(r.m1_min_space_um, r.cont_on_gatpoly_to_activ_um))
    cs = _to_dbu(r.cont_size_um)
    pe = _to_dbu(r.gatpoly_enc_cont_um)
    # Tall enough for Via1 with endcaps (0.29) and, for the shortest strap
    # (0.30 wide, one finger), for M1.d 0.09 um2: 0.30 um.
    m1_h = max(_to_dbu(r.via_size_um) + 2 * _to_dbu(r.via_endcap_enc_um),
               math.ceil(math.sqrt(r.m1_min_area_um2) / RULES.grid_um - 1e-9) * _GRID_DBU)
    left, right = fingers[0].left, fingers[-1].right
    min_len = cs + 2 * pe
    if right - left < min_len:  # a single short finger: widen the bar
        left = (left + right) // 2 - min_len // 2
        left -= left % _GRID_DBU
        right = max(left + min_len, fingers[-1].right)

    def band(lo: int, hi: int) -> tuple[int, int]:
        return (activ.top + lo, activ.top + hi) if side == "top" else (activ.bottom - hi, activ.bottom - lo)

    py = band(c0 - pe, c0 + cs + pe)
    cy = band(c0, c0 + cs)
    my = band(c0, c0 + m1_h)
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS.gatpoly)).insert(db.Box(left, py[0], right, py[1]))
    n = _cont_array(cell, db.Box(left + pe, cy[0], right - pe, cy[1]))
    assert n >= 1
    endcap = _to_dbu(r.m1_endcap_enc_cont_um)
    m1 = db.Box(left + pe - endcap, my[0], right - pe + endcap, my[1])
    m1 = m1 + db.Box(left, my[0], right, my[1])
    cell.shapes(layout.layer(*LAYERS.metal1)).insert(m1)
    return m1


def _place_mos(cell: db.Cell, kind: Literal["nmos", "pmos"], x_um: float, y_um: float,
               w_um: float, l_um: float, ng: int, strap: Literal["top", "bottom"]) -> MosPlacement:
    if ng < 1:
        raise ValueError("ng must be >= 1")
    dev = _pcell(cell.layout(), kind, {"w": _unit(w_um), "l": _unit(l_um), "ng": str(ng)})
    at = _place(cell, dev, x_um, y_um)
    strips = _boxes(dev, LAYERS.metal1, at)
    fingers = _boxes(dev, LAYERS.gatpoly, at)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise RuntimeError(f"{kind} PCell gave {len(strips)} Metal1 strips and "
                           f"{len(fingers)} gate fingers for ng={ng}; the PCell changed")
    activ = _bbox(dev, LAYERS.activ, at)
    gate = _gate_strap(cell, activ, fingers, strap)
    nwell = _bbox(dev, LAYERS.nwell, at) if kind == "pmos" else None
    pitch = (strips[1].left - strips[0].left) * DBU_UM
    ub = [_um(b) for b in strips]
    return MosPlacement(
        model=f"sg13_lv_{kind}", w_um=w_um, l_um=l_um, ng=ng,
        finger_pitch_um=round(pitch, 6),
        sd_strips_um=tuple(ub), source_strips_um=tuple(ub[0::2]),
        drain_strips_um=tuple(ub[1::2]),
        gate_fingers_um=tuple(_um(b) for b in fingers), gate_um=_um(gate),
        activ_um=_um(activ), nwell_um=_um(nwell) if nwell else None,
        bbox_um=_um(dev.bbox().moved(at) + gate),
    )


def place_nmos(cell: db.Cell, x_um: float, y_um: float, w_um: float, l_um: float,
               ng: int = 1, strap: Literal["top", "bottom"] = "top") -> MosPlacement:
    """sg13_lv_nmos; w_um is the total width (the PCell splits it over ng)."""
    return _place_mos(cell, "nmos", x_um, y_um, w_um, l_um, ng, strap)


def place_pmos(cell: db.Cell, x_um: float, y_um: float, w_um: float, l_um: float,
               ng: int = 1, strap: Literal["top", "bottom"] = "top") -> MosPlacement:
    """sg13_lv_pmos with the PCell's own NWell; the ntap (and an NWell that
    covers both) is the caller's."""
    return _place_mos(cell, "pmos", x_um, y_um, w_um, l_um, ng, strap)


# ---------------------------------------------------------------- passives


@dataclass(frozen=True)
class ResPlacement:
    """rppd: two Metal1 terminal pads; the third (bulk) terminal is the
    substrate/well under the body, which LVS compares too."""

    w_um: float
    l_um: float
    a_um: BoxUm  # Metal1, bottom end (y below the body)
    b_um: BoxUm  # Metal1, top end
    body_um: BoxUm  # GatPoly between the heads (length l_um)
    bbox_um: BoxUm


def place_rppd(cell: db.Cell, x_um: float, y_um: float, w_um: float, l_um: float) -> ResPlacement:
    """rppd, body vertical from (x, y) to (x + w, y + l), b=0 (no bends)."""
    if w_um < RULES.rppd_min_width_um:
        raise ValueError(f"rppd w {w_um} um < Rppd.a {RULES.rppd_min_width_um} um")
    dev = _pcell(cell.layout(), "rppd", {"w": _unit(w_um), "l": _unit(l_um), "b": "0"})
    at = _place(cell, dev, x_um, y_um)
    pads = sorted(_boxes(dev, LAYERS.metal1, at), key=lambda b: b.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"rppd PCell gave {len(pads)} Metal1 pads; expected 2")
    body = db.Box(at.x, at.y, at.x + _to_dbu(w_um), at.y + _to_dbu(l_um))
    return ResPlacement(w_um=w_um, l_um=l_um, a_um=_um(pads[0]), b_um=_um(pads[1]),
                        body_um=_um(body), bbox_um=_um(dev.bbox().moved(at)))


@dataclass(frozen=True)
class CapPlacement:
    """cmim. The PCell has no pins: the top plate is its TopMetal1 (over MIM,
    Vmim array between), the bottom plate its Metal5 which extends MIM.c
    0.6 um beyond MIM on every side."""

    w_um: float
    l_um: float
    top_um: BoxUm  # TopMetal1 top plate: route on TopMetal1 or TopVia2 up
    bottom_um: BoxUm  # Metal5 band below the MIM (0.6 um tall): route here on
    # Metal5 outward or with Via4 from Metal4, away from the MIM
    bottom_plate_um: BoxUm  # whole Metal5 plate
    mim_um: BoxUm
    bbox_um: BoxUm


def place_cmim(cell: db.Cell, x_um: float, y_um: float, w_um: float, l_um: float) -> CapPlacement:
    """cap_cmim with MIM from (x, y) to (x + w, y + l)."""
    if min(w_um, l_um) < RULES.mim_min_width_um or w_um * l_um < RULES.mim_min_area_um2:
        raise ValueError(f"cmim {w_um}x{l_um} um below MIM.a {RULES.mim_min_width_um} um "
                         f"or MIM.f {RULES.mim_min_area_um2} um2")
    dev = _pcell(cell.layout(), "cmim", {"w": _unit(w_um), "l": _unit(l_um)})
    at = _place(cell, dev, x_um, y_um)
    mim = _bbox(dev, LAYERS.mim, at)
    m5 = _bbox(dev, LAYERS.metal5, at)
    tm1 = _bbox(dev, LAYERS.topmetal1, at)
    # The PCell sizes TopMetal1 to its Vmim array (1.26 um pitch): below about
    # 2.4 um a side that is 1.26 um wide, under TM1.a. Widen it about the MIM
    # centre; edges a few 10 nm outside the MIM face away from it (MIM.e).
    tmw = _to_dbu(RULES.tm1_min_width_um)
    if tm1.width() < tmw or tm1.height() < tmw:
        c = mim.center()
        hx, hy = max(tmw, tm1.width()) // 2, max(tmw, tm1.height()) // 2
        tm1 = tm1 + db.Box(c.x - hx, c.y - hy, c.x + hx, c.y + hy)
        cell.shapes(cell.layout().layer(*LAYERS.topmetal1)).insert(tm1)
    band = db.Box(m5.left, m5.bottom, m5.right, mim.bottom)
    return CapPlacement(w_um=w_um, l_um=l_um, top_um=_um(tm1), bottom_um=_um(band),
                        bottom_plate_um=_um(m5), mim_um=_um(mim),
                        bbox_um=_um(dev.bbox().moved(at) + tm1))


# ---------------------------------------------------------------- diodes


ANTENNA_DIODES = ("dantenna", "dpantenna")


@dataclass(frozen=True)
class DiodePlacement:
    """A kit protection diode: its Activ with Cont and Metal1 over it.

    dantenna: n+ in the substrate; the Activ is the cathode, the anode the
    substrate (the caller's ptaps, vss). dpantenna: p+ in the PCell's own
    NWell; the Activ is the anode, the cathode the NWell (the caller merges it
    with a tied NWell). The other terminal has no drawn shape, as the kit's LVS
    extracts it."""

    model: str
    w_um: float
    l_um: float
    terminal_um: BoxUm  # Metal1 over the contact(s): join the protected net here
    activ_um: BoxUm  # the diode (its area and perimeter are what LVS compares)
    recog_um: BoxUm  # Recog.diode marker (99/31)
    nwell_um: BoxUm | None  # dpantenna: the PCell's NWell around the Activ
    bbox_um: BoxUm


def place_antenna_diode(cell: db.Cell, model: str, x_um: float, y_um: float, w_um: float,
                        l_um: float) -> DiodePlacement:
    """dantenna or dpantenna with its Activ from (x, y) to (x + w, y + l).
    The PCell draws a size below its minimum at the minimum without an error;
    refuse it here so the layout cannot drift from the netlist."""
    if model not in ANTENNA_DIODES:
        raise ValueError(f"{model!r} is not a kit protection diode; use {' or '.join(ANTENNA_DIODES)}")
    dev = _pcell(cell.layout(), model, {"w": _unit(w_um), "l": _unit(l_um)})
    at = _place(cell, dev, x_um, y_um)
    activ = _bbox(dev, LAYERS.activ, at)
    if (activ.width(), activ.height()) != (_to_dbu(w_um), _to_dbu(l_um)):
        raise ValueError(f"{model} {w_um}x{l_um} um drawn as {_um(activ)}: below the PCell "
                         "minimum; enlarge it")
    nwell = _um(_bbox(dev, LAYERS.nwell, at)) if model == "dpantenna" else None
    return DiodePlacement(model=model, w_um=w_um, l_um=l_um,
                          terminal_um=_um(_bbox(dev, LAYERS.metal1, at)), activ_um=_um(activ),
                          recog_um=_um(_bbox(dev, LAYERS.recog_diode, at)), nwell_um=nwell,
                          bbox_um=_um(dev.bbox().moved(at)))


# ---------------------------------------------------------------- taps


@dataclass(frozen=True)
class TapPlacement:
    """Drawn substrate (ptap) or NWell (ntap) tie."""

    terminal_um: BoxUm  # Metal1 over the contact array
    activ_um: BoxUm
    psd_um: BoxUm | None  # ptap: P+ implant
    nwell_um: BoxUm | None  # ntap: NWell (merge it with the PMOS well)


def _tap(cell: db.Cell, x_um: float, y_um: float, w_um: float, l_um: float) -> tuple[db.Box, db.Box]:
    r = RULES
    one_cont = r.cont_size_um + 2 * r.activ_enc_cont_um
    if min(w_um, l_um) < one_cont - 1e-9 or w_um * l_um < r.activ_min_area_um2 - 1e-9:
        raise ValueError(f"tap {w_um}x{l_um} um: each side >= {one_cont} um (Cnt.a + 2 Cnt.c) "
                         f"and area >= Act.d {r.activ_min_area_um2} um2")
    activ = _ibox((x_um, y_um, x_um + w_um, y_um + l_um))
    enc = _to_dbu(r.activ_enc_cont_um)
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS.activ)).insert(activ)
    _cont_array(cell, activ.enlarged(-enc))
    # Metal1 keeps the M1.c1 endcap on every side of the contact array; it is
    # grown outward if needed to reach M1.d min area.
    m1 = activ.enlarged(-(enc - _to_dbu(r.m1_endcap_enc_cont_um)))
    m1 = _grow_to_area(m1, r.m1_min_area_um2)
    cell.shapes(layout.layer(*LAYERS.metal1)).insert(m1)
    return activ, m1


def _grow_to_area(b: db.Box, area_um2: float, min_side_um: float = 0.0) -> db.Box:
    """Enlarge b evenly, in grid steps, until it has the area and min side."""
    need = area_um2 / DBU_UM ** 2
    side = _to_dbu(min_side_um) if min_side_um else 0
    while b.width() * b.height() < need - 1e-6 or min(b.width(), b.height()) < side:
        b = b.enlarged(_GRID_DBU)
    return b


def place_ptap(cell: db.Cell, x_um: float, y_um: float, w_um: float = 0.78,
               l_um: float = 0.78) -> TapPlacement:
    """Substrate tie: P+ Activ (pSD, pSD.c1) with contacts and Metal1.
    Drawn rather than the ptap1 PCell: ptap1's 'sub!' text makes LVS extract a
    two-terminal `ptap1` device between this metal and the substrate, which
    the schematic must then carry too; a drawn tie joins them into one net."""
    activ, m1 = _tap(cell, x_um, y_um, w_um, l_um)
    psd = _grow_to_area(activ.enlarged(_to_dbu(RULES.psd_enc_pactiv_pwell_um)),
                        RULES.psd_min_area_um2, RULES.psd_min_width_um)  # pSD.c1, pSD.k, pSD.a
    cell.shapes(cell.layout().layer(*LAYERS.psd)).insert(psd)
    return TapPlacement(terminal_um=_um(m1), activ_um=_um(activ), psd_um=_um(psd), nwell_um=None)


def place_ntap(cell: db.Cell, x_um: float, y_um: float, w_um: float = 0.78,
               l_um: float = 0.78) -> TapPlacement:
    """NWell tie: N+ Activ (no pSD) in NWell enclosing it by NW.e 0.24 um.
    Drawn for the same reason as place_ptap ('well' text of ntap1)."""
    activ, m1 = _tap(cell, x_um, y_um, w_um, l_um)
    nwell = activ.enlarged(_to_dbu(RULES.nwell_enc_ntap_um))
    cell.shapes(cell.layout().layer(*LAYERS.nwell)).insert(nwell)
    return TapPlacement(terminal_um=_um(m1), activ_um=_um(activ), psd_um=None, nwell_um=_um(nwell))


def finger_groups(w_um: float, ng: int) -> list[tuple[int, float]]:
    """Split a total width over ng fingers into at most two groups whose finger
    width sits on the grid, totalling exactly w_um: [(ng_a, w_a), (ng_b, w_b)].

    The MOS PCells truncate w/ng to the 5 nm grid (136u over 54 fingers is
    drawn 135.81u, which LVS refuses); placing one device per group (fingers
    of the first group one grid step wider) realises the exact W and ng."""
    steps = round(w_um / RULES.grid_um)
    if ng < 1 or abs(steps * RULES.grid_um - w_um) > 1e-6:
        raise ValueError(f"w={w_um} um is off the {RULES.grid_um} um grid or ng={ng} < 1")
    base, extra = divmod(steps, ng)
    if base < 1:
        raise ValueError(f"w={w_um} um over {ng} fingers is below one grid step per finger")
    groups = []
    if extra:
        groups.append((extra, round(extra * (base + 1) * RULES.grid_um, 6)))
    if ng - extra:
        groups.append((ng - extra, round((ng - extra) * base * RULES.grid_um, 6)))
    return groups
