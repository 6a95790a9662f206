"""Block A (the central block): complementary current-reuse CS stage with resistive
feedback, L1/C1 input match, series-peaking interstage L2 and a cascode second
stage with the L3/C2 output match. Sized by the first milestone's hand analysis
(heron/equations.py, size_a -> spec/sizing_a.toml); its netlist, layout and
benches come with the design issue that follows.

    rfin ─c1─ l1 ─ gate1 ─┬─ rf ─┬─ out1 ─ l2 ─ g2 ── m2 (CS) ─ x2 ─ m3 (CG, gate at vdd) ─ out2 ─ c2 ─ rfout
                          cc     mn1 / mp1 (current reuse: one current, two gm)          l3 to vdd
                          gp1 ─ rbp ─ pb (mirror: mb, rb, enable by men / mpu, as C)

m2 is DC-coupled to out1 through l2: out1 sits at mn1's |VGS| (self-bias
through rf), so m2 mirrors mn1's current density and the enable that starves
the first stage turns the cascode off too.
"""
from __future__ import annotations

from pathlib import Path

from ..sizing import Sizing, load_sizing

NAME = "lna_a"
PORTS = ("rfin", "rfout", "en", "vdd", "vss")
# MOS slots by polarity: the circuit fixes it (a PMOS model in mn1's place is refused)
DEVICE_KINDS = {"mn1": "nmos", "mp1": "pmos", "mb": "pmos", "mpu": "pmos", "men": "nmos", "m2": "nmos",
                "m3": "nmos", "rb": "res", "rbp": "res", "rf": "res", "c1": "cap", "cc": "cap",
                "c2": "cap", "l1": "spiral", "l2": "spiral", "l3": "spiral"}


def from_file(path: str | Path) -> Sizing:
    """Block A's sizing file (spec/sizing_a.toml), every device checked (heron/sizing.py)."""
    return load_sizing(path, block=NAME, devices=DEVICE_KINDS)
