"""Kit devices as typed, frozen sizes, each with its SPICE binding beside it.

A size knows how it is written in an ngspice deck (the kit's subcircuits, X
lines) and in the CDL netlist that the kit's LVS reads (M/R/C element lines:
NOTES.md, X lines read as nothing there). The layout draws the same objects.
"""
from __future__ import annotations

from dataclasses import dataclass

from .kit import LIMITS
from .units import InputError


def _um(x: float) -> str:
    return f"{x:.6g}u"


@dataclass(frozen=True)
class MosSize:
    """sg13_lv_nmos / sg13_lv_pmos: total width, length, gate fingers."""
    model: str
    w_um: float
    l_um: float
    ng: int

    def check(self, where: str) -> None:
        if self.model not in LIMITS.mos_models:
            raise InputError(f"{where} model: {self.model!r} is not a 1.2 V kit MOS; use "
                             f"{' or '.join(LIMITS.mos_models)}")
        if self.l_um < LIMITS.mos_l_min_um:
            raise InputError(f"{where} l: {self.l_um} um is below Lmin {LIMITS.mos_l_min_um} um; lengthen it")
        if not isinstance(self.ng, int) or self.ng < 1:
            raise InputError(f"{where} ng: {self.ng!r} is not a finger count >= 1")
        if self.w_um / self.ng < LIMITS.mos_w_finger_min_um:
            raise InputError(f"{where}: finger width {self.w_um / self.ng:.3f} um is below "
                             f"{LIMITS.mos_w_finger_min_um} um; use fewer fingers")

    @property
    def finger_w_um(self) -> float:
        return self.w_um / self.ng


@dataclass(frozen=True)
class ResSize:
    """rppd: salicide-blocked p+ poly, about 260 ohm per square plus end terms."""
    w_um: float
    l_um: float
    model: str = "rppd"

    def check(self, where: str) -> None:
        if self.w_um < LIMITS.rppd_w_min_um or self.l_um < LIMITS.rppd_l_min_um:
            raise InputError(f"{where}: rppd {self.w_um} x {self.l_um} um is below the kit minimum "
                             f"{LIMITS.rppd_w_min_um} x {LIMITS.rppd_l_min_um} um; enlarge it")


@dataclass(frozen=True)
class CapSize:
    """cap_cmim: MIM between Metal5 and TopMetal1, about 1.5 fF/um2."""
    w_um: float
    l_um: float
    model: str = "cap_cmim"

    def check(self, where: str) -> None:
        if min(self.w_um, self.l_um) < LIMITS.cmim_side_min_um:
            raise InputError(f"{where}: cmim side below {LIMITS.cmim_side_min_um} um (MIM.a); enlarge it")
        if self.w_um * self.l_um > LIMITS.cmim_area_max_um2:
            raise InputError(f"{where}: cmim {self.w_um} x {self.l_um} um exceeds "
                             f"{LIMITS.cmim_area_max_um2} um2 (MIM.g); split it or shrink it")


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    size: MosSize

    def spice(self) -> str:
        z = self.size
        return (f"X{self.name} {self.d} {self.g} {self.s} {self.b} {z.model} "
                f"w={_um(z.w_um)} l={_um(z.l_um)} ng={z.ng}")

    def cdl(self) -> str:
        z = self.size
        return (f"M{self.name} {self.d} {self.g} {self.s} {self.b} {z.model} "
                f"W={_um(z.w_um)} L={_um(z.l_um)} ng={z.ng}")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Res:
    name: str
    a: str
    b: str
    bulk: str
    size: ResSize

    def spice(self) -> str:
        z = self.size
        return f"X{self.name} {self.a} {self.b} {self.bulk} rppd w={_um(z.w_um)} l={_um(z.l_um)} b=0 m=1"

    def cdl(self) -> str:
        z = self.size
        return f"R{self.name} {self.a} {self.b} {self.bulk} rppd w={_um(z.w_um)} l={_um(z.l_um)} b=0 m=1"

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.a, self.b, self.bulk)


@dataclass(frozen=True)
class Cap:
    name: str
    a: str          # top plate (TopMetal1)
    b: str          # bottom plate (Metal5)
    size: CapSize

    def spice(self) -> str:
        z = self.size
        return f"X{self.name} {self.a} {self.b} cap_cmim w={_um(z.w_um)} l={_um(z.l_um)}"

    def cdl(self) -> str:
        z = self.size
        return f"C{self.name} {self.a} {self.b} cap_cmim w={_um(z.w_um)} l={_um(z.l_um)}"

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.a, self.b)


Device = Mos | Res | Cap


def subckt(name: str, ports: tuple[str, ...], devices: tuple[Device, ...], *, cdl: bool,
           header: str = "") -> str:
    """One subcircuit, for ngspice (cdl=False) or for LVS (cdl=True)."""
    lines = [f"* {header}" if header else f"* {name}"]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [d.cdl() if cdl else d.spice() for d in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
