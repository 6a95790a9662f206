"""The spiral probe: a design's spirals with a transistor and wiring into them.

It signs the spirals off on their own, before the design that uses them is laid
out: the kit's full DRC deck, LVS against this netlist (w, s, d of every coil
and our own coil check), and extraction with our lumped model in each coil's
place, held to the schematic's two-ports (heron/spirals.py).

    section 1:   p1 ── s0 ── n ── s1 ── p2       s0, s1, s2: the design's spirals in its
                             │                   file's order (one to three; with one,
                             mt (off: gate and   section 1 is p1 ── s0 ── p2, the
                                 source vss,     drain on p2)
                                 drain n)
    section 2:   p3 ── s2 ── p4

Each section is a passive two-port whose S-parameters are all large, so the
extracted view can be held to the schematic in dB and degrees over the whole
sweep. s0 and s1 face each other across the transistor: the wire at n is a few
um. A third coil cannot bring its leads within a few um of that point as well
(three octagons around one point leave the third one's leads about 80 um away:
10 fF of wire on a 50 ohm port turns S22 by 8 degrees at 20 GHz, which the
schematic cannot know), so it has its own section with its ports on its leads.

The transistor is off with its drain on n: what the extraction adds to it
(diffusion, contact and gate resistance, which the schematic's model leaves
out) sits behind its few fF of junction, not in the signal path; and the drain
diffusion protects n on the antenna rules (a gate there would need 2 um2 of
gate per 40,000 um2 of coil metal, Ant.e). The benches leave every port at
0 V DC: no current flows anywhere. Each spiral's a (inner end) is on the
transistor's side (or port 3), b on the port; its substrate terminal is vss.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..devices import Device, Mos, Spiral, SpiralSize, subckt
from ..planted import PlantedFault
from ..sizing import Sizing, block_of, load_sizing, load_spirals
from ..units import InputError

DEVICE_KINDS = {"mt": "nmos"}
SIZING = Path("spec") / "sizing_spiral_probe.toml"
#: the probe's planted faults: deliberate test bugs heron/faults.py plants in a copy of the tree
PATCHES = "tests/cases/faults/spiral_probe"


@dataclass(frozen=True)
class SpiralProbe:
    design: str                                   # the block whose spirals these are
    spirals: tuple[tuple[str, SpiralSize], ...]   # (name, size), in the design's file order
    sizing: Sizing                                # the probe's own devices

    def __post_init__(self) -> None:
        if not 1 <= len(self.spirals) <= 3:
            raise InputError(f"{self.design}_spirals: the probe takes one to three spirals, "
                             f"got {len(self.spirals)}; split them over two probes")

    @property
    def name(self) -> str:
        return f"{self.design}_spirals"

    @property
    def sections(self) -> tuple[tuple[str, str], ...]:
        """The two-ports, each a pair of port names."""
        return (("p1", "p2"),) + ((("p3", "p4"),) if len(self.spirals) == 3 else ())

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(p for s in self.sections for p in s) + ("vss",)

    @property
    def node(self) -> str:
        """The transistor's drain: n, or p2 itself with one spiral."""
        return "n" if len(self.spirals) > 1 else "p2"

    @property
    def planted_faults(self) -> tuple[PlantedFault, ...]:
        """Each patch plants its fault on the first spiral, whatever its name."""
        s0 = self.spirals[0][0]
        return (
            PlantedFault(f"{s0}_short", f"{s0}'s terminals bridged on TopMetal1 inside its marker "
                         f"(the kit's LVS does not look there; our coil check does)", "patch", ("lvs",),
                         patch=f"{PATCHES}/first_coil_short.patch"),
            PlantedFault(f"{s0}_wide", f"{s0} drawn 10 % wider than its netlist entry", "patch",
                         ("lvs_device",), patch=f"{PATCHES}/first_coil_wide.patch", device=s0),
        )

    @classmethod
    def from_files(cls, design_sizing: str | Path, probe_sizing: str | Path = SIZING) -> "SpiralProbe":
        design = block_of(design_sizing)
        spirals = load_spirals(design_sizing)
        if not spirals:
            raise InputError(f"{design_sizing}: no spiral (model inductor2) to probe; pass the sizing "
                             f"file of a design with spirals (spec/sizing_a.toml)")
        return cls(design, spirals, load_sizing(probe_sizing, block="spiral_probe", devices=DEVICE_KINDS))

    def spiral_devices(self) -> tuple[Spiral, ...]:
        nets = ((self.node, "p1"), ("n", "p2"), ("p3", "p4"))
        return tuple(Spiral(n, a=nets[i][0], b=nets[i][1], sub="vss", size=z)
                     for i, (n, z) in enumerate(self.spirals))

    def devices(self) -> tuple[Device, ...]:
        z = self.sizing
        return (Mos("mt", d=self.node, g="vss", s="vss", b="vss", size=z["mt"]),) + self.spiral_devices()

    def spice(self) -> str:
        return subckt(self.name, self.ports, self.devices(), cdl=False,
                      header=f"{self.name}: spiral probe netlist written by heron (spirals of {self.design})")

    def cdl(self) -> str:
        return subckt(self.name, self.ports, self.devices(), cdl=True,
                      header=f"{self.name}: LVS netlist written by heron (spirals of {self.design})")

    def layout(self):
        from ..layout.spiral_probe import draw
        return draw(self)
