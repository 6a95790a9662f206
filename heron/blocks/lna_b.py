"""Block B: CS input with active feedback through a source follower, noise
cancelling by a CS + follower combiner that shares one current (current reuse)
and drives the 50 ohm load. Sized by the first milestone's hand analysis
(heron/equations.py, size_b -> spec/sizing_b.toml); its netlist, layout and
benches come with the design issue that follows.

    rfin ─cin─ x ──┬── m1 (CS) ── y ── rl ── vdd
                   ├── rs to vss   y ─cfb─ gf ── mf (follower, drain vdd) ── x   (Zin = 1/(gm_f (1 - Av)))
                   │               gf ── rg ── en   (mf's gate bias: the enable level)
                   └── m2 (CS) ── o ── m3 (follower from y, drain vdd); o ─cout─ rfout

M1's channel noise reaches x and y with the same sign through the follower,
the signal with opposite signs, so m2 (from x) and m3 (from y) summed at o
cancel the first and add the second. The follower is AC-coupled (cfb): DC
coupled, it would put y one |VGS| above x, at the rail. Its gate is held at
the enable level through rg, so en low turns mf off, x falls through rs and
every branch turns off: the enable gates the bias.
"""
from __future__ import annotations

from pathlib import Path

from ..sizing import Sizing, load_sizing

NAME = "lna_b"
PORTS = ("rfin", "rfout", "en", "vdd", "vss")
# every MOS of B is an NMOS (the follower mf too: drain at vdd)
DEVICE_KINDS = {"m1": "nmos", "mf": "nmos", "m2": "nmos", "m3": "nmos", "rl": "res", "rs": "res",
                "rg": "res", "cin": "cap", "cout": "cap", "cfb": "cap"}


def from_file(path: str | Path) -> Sizing:
    """Block B's sizing file (spec/sizing_b.toml), every device checked (heron/sizing.py)."""
    return load_sizing(path, block=NAME, devices=DEVICE_KINDS)
