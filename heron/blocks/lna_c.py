"""Block C: the resistive-feedback complementary common-source stage.

    vdd ─┬───────────┬────────────────┬──────────
         mpu (g=en)  mb (diode)       mp (pmos, gate gp)
         └── pb ─────┴── pb ── rbp ── gp
             rb                       cc (couples gate to gp)
             nb        rfin ─cin─ gate ─┬─ rf ─┬─ out ─cout─ rfout
             men (g=en)             dant┤  mn (nmos)   (mn, mp drains at out)
    vss ─────┴──────────────────────────┴──┴───────

Current reuse: mn and mp both turn the input voltage into output current, so
one current buys the gm of two devices. mn is self-biased through the feedback
rppd rf (no DC current flows in it: its gate sits at the output's DC level).
mp's gate is AC-coupled to the input through cc and DC-biased from a mirror
(mb, reference set by rb) through rbp, so the stage current is set by the
mirror, not left to the inverter's trip point, which moves 4x over corners.

Enable: en high closes men and lets the reference flow; en low opens it and
mpu pulls pb, and through rbp gp, to vdd, so mp and the whole block are off.
The MIM DC blocks let the ports sit at 0 V.

Antenna protection: the gate net joins mn's gate to the MIM top plates of cin
and cc (TopMetal1, about 860x mn's gate area; the kit's antenna deck allows
200x without a diode). dant, a kit dpantenna (p+ anode on the gate, cathode
the NWell, i.e. vdd), is reverse-biased by vdd - V(gate), 0.5 V on and 1.2 V
off, and lets the deck allow 20000x. (A dantenna to vss would sit at 0.08 V
when the block is off, on the kit model's current step at -3 n kT/q: no DC
solution; tests/test_diode.py.) rf does not count as protection: the deck does not see
through the rppd body (PolyRes, not GatPoly) to out's drain diffusion.

No ideal element: every device is
a kit device, and the same object writes the ngspice netlist, the LVS netlist
and the layout, so they cannot drift.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..devices import Cap, Device, Diode, Mos, Res, subckt
from ..planted import PlantedFault
from ..sizing import Sizing, load_sizing

NAME = "lna_c"
PORTS = ("rfin", "rfout", "en", "vdd", "vss")
# MOS slots by polarity: the circuit fixes it (a PMOS model in mn's place is refused)
DEVICE_KINDS = {"mn": "nmos", "mp": "pmos", "mb": "pmos", "mpu": "pmos", "men": "nmos",
                "rb": "res", "rbp": "res", "rf": "res", "cin": "cap", "cout": "cap", "cc": "cap",
                "dant": "diode"}

# The planted faults CI runs on this block: each a deliberate test bug that heron/faults.py
# plants in a copy of the tree (a patch, or the built copy's labels swapped), never a
# switch in this file or its layout file.
_PATCHES = "tests/cases/faults/lna_c"
PLANTED = (
    PlantedFault("m1_spacing", "a Metal1 square 0.10 um from a tie's Metal1 (a spacing cut)",
                 "patch", ("drc:M1.b",), patch=f"{_PATCHES}/m1_spacing.patch"),
    PlantedFault("en_open", "the enable wire cut between its pin and the men/mpu gates",
                 "patch", ("lvs", "wakeup_extracted"), patch=f"{_PATCHES}/en_open.patch"),
    PlantedFault("mn_narrow", "the input NMOS drawn 20 % narrower than the netlist",
                 "patch", ("lvs_device",), patch=f"{_PATCHES}/mn_narrow.patch", device="mn"),
    PlantedFault("ant_unprotected", "the antenna diode on mn's gate left out of the layout",
                 "patch", ("drc:Ant.",), patch=f"{_PATCHES}/ant_unprotected.patch"),
    PlantedFault("pin_swap", "the rfin and rfout labels swapped in the layout",
                 "labels", ("lvs_pin",), pins=("rfin", "rfout")),
    PlantedFault("rf_third", "the feedback rppd sized at a third of its width in the sizing file "
                 "(about 3x R)", "patch", ("spec:s11_db",), patch=f"{_PATCHES}/rf_third.patch"),
)


@dataclass(frozen=True)
class LnaC:
    sizing: Sizing
    name: str = NAME
    ports: tuple[str, ...] = PORTS
    planted_faults: tuple[PlantedFault, ...] = PLANTED

    @classmethod
    def from_file(cls, path: str | Path) -> "LnaC":
        return cls(load_sizing(path, block=NAME, devices=DEVICE_KINDS))

    def devices(self) -> tuple[Device, ...]:
        z = self.sizing
        return (
            Mos("mn", d="out", g="gate", s="vss", b="vss", size=z["mn"]),
            Mos("mp", d="out", g="gp", s="vdd", b="vdd", size=z["mp"]),
            Mos("mb", d="pb", g="pb", s="vdd", b="vdd", size=z["mb"]),
            Mos("mpu", d="pb", g="en", s="vdd", b="vdd", size=z["mpu"]),
            Mos("men", d="nb", g="en", s="vss", b="vss", size=z["men"]),
            Res("rb", a="pb", b="nb", bulk="vss", size=z["rb"]),
            Res("rbp", a="pb", b="gp", bulk="vss", size=z["rbp"]),
            Res("rf", a="gate", b="out", bulk="vss", size=z["rf"]),
            # bottom plates (Metal5, the plate with substrate capacitance) face the ports
            Cap("cin", a="gate", b="rfin", size=z["cin"]),
            Cap("cout", a="out", b="rfout", size=z["cout"]),
            Cap("cc", a="gate", b="gp", size=z["cc"]),
            # antenna protection of mn's gate: anode the gate (p+), cathode mp's NWell (vdd)
            Diode("dant", anode="gate", cathode="vdd", size=z["dant"]),
        )

    def spice(self) -> str:
        """ngspice subcircuit (kit device subcircuits, X lines)."""
        return subckt(self.name, self.ports, self.devices(), cdl=False,
                      header=f"{self.name}: schematic netlist written by heron from {self.sizing.path}")

    def cdl(self) -> str:
        """LVS netlist (M/R/C/D element lines, as the kit's LVS reads them)."""
        return subckt(self.name, self.ports, self.devices(), cdl=True,
                      header=f"{self.name}: LVS netlist written by heron from {self.sizing.path}")

    def layout(self):
        """The block's layout (klayout.db.Layout, top cell = self.name)."""
        from ..layout.lna_c import draw
        return draw(self)
