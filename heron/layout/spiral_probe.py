"""Layout of the spiral probe (heron/blocks/spiral_probe.py).

The transistor sits in the middle with its tie; s0 and s1 face each other
across it, leads pointing at it, so the wire at n is a few um of TopMetal2
(the extraction is held to the schematic, which has no wires); s2, section 2,
sits to the right with its ports on its own leads:

                 s0 (leads down)
                 a|    |b = p1
                  n                          a = p3
            (mt, tie)               s2 (leads left)
                 a|    |b = p2               b = p4
                 s1 (leads up)

* mt (off): one finger, gate strap on top; its source strip and its gate strap
  joined by Metal1 to one tie (ptap, vss) on its left, whose Metal1 is the vss
  pin.
* n: a Metal1..TopMetal2 stack right of the Activ, joined to the drain strip
  by Metal1, under a TopMetal2 column from s0's lead a to s1's lead a; with one
  spiral the column from s0's lead a is p2.
* Ports are TopMetal2 pins on lead ends.

This file draws the probe only. Its planted faults are deliberate test bugs
that CI plants in a copy of the tree (patches in tests/cases/faults/spiral_probe/,
applied by heron/faults.py), never switches here.
"""
from __future__ import annotations

import klayout.db as db

from . import pcells as pc
from . import spiral as sl
from .tech import RULES

STACK_UM = 2.4      # Metal1..TopMetal2 landing (TopMetal1/2 min width 1.64/2.0, one TopVia2)
TAP_GAP_UM = 0.45   # tie Activ to device Activ (as lna_c)
TAP_W_UM = 1.0
CLEAR_UM = 3.0      # devices to a coil lead's end
MARKER_GAP_UM = 2.0  # between two coils' markers and leads (each keeps its keep-out inside)
SLIDE_STEPS = 400   # s2 slides right 1 um a step until it clears the others


def _grid(v: float) -> float:
    g = RULES.grid_um
    return round(round(v / g) * g, 4)


def _dbu(v: float) -> int:
    return round(v / pc.DBU_UM)


def draw(probe) -> db.Layout:
    names = [n for n, _ in probe.spirals]
    s0 = names[0]
    ly = pc.open_layout()
    top = ly.create_cell(probe.name)

    # ---- the transistor, off: its source strip and its gate strap joined by Metal1 to
    # one tie (ptap, vss) on its left; its drain strip to node n on its right
    mz = probe.sizing["mt"]
    mt = pc.place_nmos(top, 0.0, 0.0, mz.w_um, mz.l_um, mz.ng, "top")
    act = mt.activ_um
    tie = pc.place_ptap(top, _grid(act.left_um - TAP_GAP_UM - TAP_W_UM), act.bottom_um, TAP_W_UM,
                        act.height_um)
    y_mid = _grid((act.bottom_um + act.top_um) / 2)
    band = (_grid(y_mid - 0.3), _grid(y_mid + 0.3))
    pc.rect(top, "Metal1", (tie.terminal_um.left_um, band[0], mt.source_strips_um[0].right_um, band[1]))
    gate = mt.gate_um
    pc.rect(top, "Metal1", (tie.terminal_um.left_um, gate.bottom_um, gate.right_um, gate.top_um))
    pc.rect(top, "Metal1", (tie.terminal_um.left_um, tie.terminal_um.top_um - 0.1, tie.terminal_um.right_um,
                            gate.top_um))
    pc.pin(top, "Metal1", tie.terminal_um, "vss")

    # ---- node n: a Metal1..TopMetal2 stack right of the Activ, joined to the drain strip
    drn = mt.drain_strips_um[-1]
    x_n = _grid(act.right_um + TAP_GAP_UM)
    n_stack = pc.BoxUm(x_n, _grid(y_mid - STACK_UM / 2), _grid(x_n + STACK_UM), _grid(y_mid + STACK_UM / 2))
    pc.via_stack(top, n_stack, "Metal1", "TopMetal2")
    pc.rect(top, "Metal1", (drn.left_um, band[0], n_stack.left_um + 0.1, band[1]))
    gx = _grid((n_stack.left_um + n_stack.right_um) / 2)
    dev_box = pc.BoxUm(tie.activ_um.left_um - 1.0, min(act.bottom_um, n_stack.bottom_um) - 1.0,
                       n_stack.right_um + 1.0, max(gate.top_um, n_stack.top_um) + 0.5)
    n_cy = (dev_box.bottom_um + dev_box.top_um) / 2

    # ---- coils: s0 above and s1 below with lead a over the stack, then s2 on the right
    placed: dict[str, sl.SpiralPlacement] = {}
    for i, (n, z) in enumerate(probe.spirals):
        g = sl.geometry(z.turns, z.w_um, z.s_um, z.d_out_um)
        reach = g.marker_a * pc.DBU_UM + sl.LEAD_OUT_UM     # centre to a lead's end
        xa_mid = (g.x_a + g.w / 2) * pc.DBU_UM             # lead a's middle, local x
        if i == 0:
            orient, cx, cy = "down", _grid(gx - xa_mid), _grid(dev_box.top_um + CLEAR_UM + reach)
        elif i == 1:
            orient, cx, cy = "up", _grid(gx - xa_mid), _grid(dev_box.bottom_um - CLEAR_UM - reach)
        else:
            orient, cx, cy = "left", _grid(dev_box.right_um + CLEAR_UM + reach), _grid(n_cy - xa_mid)
            for _ in range(SLIDE_STEPS):
                if _clear(placed, g, cx, cy, orient):
                    break
                cx = _grid(cx + 1.0)
            else:
                raise ValueError(f"spiral probe: {n} found no place right of the others in {SLIDE_STEPS} um")
        placed[n] = sl.place_spiral(top, n, z.turns, z.w_um, z.s_um, z.d_out_um, cx, cy, orient)

    # ---- wires (TopMetal2, as wide as the leads) and ports
    p0 = placed[s0]
    a0 = p0.lead_a_um
    pc.pin(top, "TopMetal2", p0.lead_b_um, "p1")
    if len(names) == 1:
        pc.rect(top, "TopMetal2", (a0.left_um, n_stack.bottom_um, a0.right_um, a0.top_um))
        pc.pin(top, "TopMetal2", n_stack, "p2")
        return ly
    a1 = placed[names[1]].lead_a_um
    pc.rect(top, "TopMetal2", (a0.left_um, a1.bottom_um, a0.right_um, a0.top_um))
    pc.pin(top, "TopMetal2", placed[names[1]].lead_b_um, "p2")
    if len(names) > 2:
        pc.pin(top, "TopMetal2", placed[names[2]].lead_a_um, "p3")
        pc.pin(top, "TopMetal2", placed[names[2]].lead_b_um, "p4")
    return ly


def _clear(placed: dict, g: sl.SpiralGeometry, cx: float, cy: float, orient: str) -> bool:
    """A coil at (cx, cy) keeps MARKER_GAP_UM between its marker and leads and every coil placed."""
    t = db.Trans(db.Vector(_dbu(cx), _dbu(cy))) * db.Trans(sl.ORIENTATIONS[orient])
    mine = db.Region(sl.octagon(g.marker_a, g.marker_c))
    for term in ("a", "b"):
        mine.insert(sl.lead_stub(g, term))
    mine = mine.transformed(t).sized(_dbu(MARKER_GAP_UM))
    others = db.Region()
    for p in placed.values():
        others.insert(p.marker)
        for b in (p.lead_a_um, p.lead_b_um):
            others.insert(db.Box(_dbu(b.left_um), _dbu(b.bottom_um), _dbu(b.right_um), _dbu(b.top_um)))
    return (mine & others).is_empty()
