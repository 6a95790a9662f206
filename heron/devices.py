"""Kit devices as typed, frozen sizes, each with its SPICE binding beside it.

A size knows how it is written in an ngspice deck (the kit's subcircuits, X
lines) and in the CDL netlist that the kit's LVS reads (M/R/C/D element lines:
NOTES.md, X lines read as nothing there). The layout draws the same objects.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .kit import LIMITS
from .units import InputError


def _um(x: float) -> str:
    return f"{x:.6g}u"


def _positive_um(where: str, field: str, v: object) -> None:
    """A size is a finite, positive number of micrometres: checked before any kit limit, so that
    zero or a sign slip is named as such and not answered with another limit's fix."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and v > 0):
        shown = f"{v:g} um" if isinstance(v, (int, float)) and not isinstance(v, bool) else repr(v)
        raise InputError(f"{where} {field}: {shown} must be positive; give the size in um, "
                         f"e.g. {field} = \"2 um\"")


@dataclass(frozen=True)
class MosSize:
    """sg13_lv_nmos / sg13_lv_pmos: total width, length, gate fingers."""
    model: str
    w_um: float
    l_um: float
    ng: int

    def check(self, where: str) -> None:
        k = LIMITS
        if self.model not in k.mos_models:
            raise InputError(f"{where} model: {self.model!r} is not a 1.2 V kit MOS; use "
                             f"{' or '.join(k.mos_models)}")
        _positive_um(where, "w", self.w_um)
        _positive_um(where, "l", self.l_um)
        if not isinstance(self.ng, int) or isinstance(self.ng, bool) or self.ng < 1:
            raise InputError(f"{where} ng: {self.ng!r} is not a finger count >= 1; write e.g. ng = 4")
        if self.ng > k.mos_ng_max:
            raise InputError(f"{where} ng: {self.ng} fingers is above the kit PCell's {k.mos_ng_max}; "
                             f"use wider fingers (up to {k.mos_w_finger_max_um:g} um) or split the device")
        if self.l_um < k.mos_l_min_um:
            raise InputError(f"{where} l: {self.l_um} um is below Lmin {k.mos_l_min_um} um; lengthen it")
        if self.l_um > k.mos_l_max_um:
            raise InputError(f"{where} l: {self.l_um:g} um is above {k.mos_l_max_um:g} um, the longest MOS "
                             f"the kit's PCell draws; shorten it (give the size in um)")
        if self.w_um > k.mos_w_max_um:
            raise InputError(f"{where} w: {self.w_um:g} um is above {k.mos_w_max_um:g} um ({k.mos_ng_max} "
                             f"fingers of {k.mos_w_finger_max_um:g} um), the widest device the layout "
                             f"draws; narrow it or split it into several devices (sizes are in um)")
        if self.w_um / self.ng < k.mos_w_finger_min_um:
            raise InputError(f"{where}: finger width {self.w_um / self.ng:.3f} um is below "
                             f"{k.mos_w_finger_min_um} um; use fewer fingers")
        if self.w_um / self.ng > k.mos_w_finger_max_um:
            raise InputError(f"{where}: finger width {self.w_um / self.ng:.3g} um is above the kit PCell's "
                             f"{k.mos_w_finger_max_um:g} um; use more fingers "
                             f"(ng >= {math.ceil(self.w_um / k.mos_w_finger_max_um)})")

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
        k = LIMITS
        _positive_um(where, "w", self.w_um)
        _positive_um(where, "l", self.l_um)
        if self.w_um < k.rppd_w_min_um or self.l_um < k.rppd_l_min_um:
            raise InputError(f"{where}: rppd {self.w_um} x {self.l_um} um is below the kit minimum "
                             f"{k.rppd_w_min_um} x {k.rppd_l_min_um} um; enlarge it")
        for field, v, hi in (("w", self.w_um, k.rppd_w_max_um), ("l", self.l_um, k.rppd_l_max_um)):
            if v > hi:
                raise InputError(f"{where} {field}: rppd {field} {v:g} um is above {hi:g} um, the kit "
                                 f"PCell's maximum; shorten it or use a wider, shorter resistor "
                                 f"(sizes are in um)")


@dataclass(frozen=True)
class CapSize:
    """cap_cmim: MIM between Metal5 and TopMetal1, about 1.5 fF/um2."""
    w_um: float
    l_um: float
    model: str = "cap_cmim"

    def check(self, where: str) -> None:
        _positive_um(where, "w", self.w_um)
        _positive_um(where, "l", self.l_um)
        if min(self.w_um, self.l_um) < LIMITS.cmim_side_min_um:
            raise InputError(f"{where}: cmim side below {LIMITS.cmim_side_min_um} um (MIM.a); enlarge it")
        if self.w_um * self.l_um > LIMITS.cmim_area_max_um2:
            raise InputError(f"{where}: cmim {self.w_um} x {self.l_um} um exceeds "
                             f"{LIMITS.cmim_area_max_um2} um2 (MIM.g); split it or shrink it")


@dataclass(frozen=True)
class DiodeSize:
    """dantenna (n+ in the p substrate) or dpantenna (p+ in NWell): a protection diode.

    w and l are the diode's Activ; the kit's LVS compares its area and perimeter.
    """
    model: str
    w_um: float
    l_um: float

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um

    @property
    def perimeter_um(self) -> float:
        return 2 * (self.w_um + self.l_um)

    def check(self, where: str) -> None:
        k = LIMITS
        if self.model not in k.diode_models:
            raise InputError(f"{where} model: {self.model!r} is not a kit protection diode; use "
                             f"{' or '.join(k.diode_models)}")
        _positive_um(where, "w", self.w_um)
        _positive_um(where, "l", self.l_um)
        # the PCell draws a smaller diode at its minimum without a word: the layout
        # would then differ from the netlist, so stop here instead
        if self.w_um < k.diode_w_min_um or self.l_um < k.diode_l_min_um:
            raise InputError(f"{where}: {self.model} {self.w_um:g} x {self.l_um:g} um is below the PCell "
                             f"minimum {k.diode_w_min_um:g} x {k.diode_l_min_um:g} um; enlarge it")
        if self.area_um2 <= k.diode_area_min_um2 + 1e-9:  # 0.4 x 0.4 is 0.16000000000000003
            raise InputError(f"{where}: {self.model} area {self.area_um2:.3g} um2 is not above "
                             f"{k.diode_area_min_um2:g} um2 (Ant.g): the antenna deck would not count it; "
                             f"enlarge it")
        for field, v, hi in (("w", self.w_um, k.diode_w_max_um), ("l", self.l_um, k.diode_l_max_um)):
            if v > hi:
                raise InputError(f"{where} {field}: {self.model} {field} {v:g} um is above {hi:g} um, the "
                                 f"kit PCell's maximum; shrink it (sizes are in um)")


def _unit_hint(v: float) -> str:
    # a spiral dimension under 1 um is no spiral: most likely metres or millimetres
    return " (sizes are in micrometres: 2e-4 would be metres, 0.2 millimetres; write 200 for 200 um)" \
        if v < 1.0 else ""


@dataclass(frozen=True)
class SpiralSize:
    """Octagonal spiral on TopMetal2 with a TopMetal1 underpass (LVS element inductor2).

    Whole turns; width, spacing and outer diameter (flat to flat) in micrometres.
    """
    turns: int
    w_um: float
    s_um: float
    d_out_um: float
    shape: str = "octagon"
    model: str = "inductor2"

    @property
    def d_in_um(self) -> float:
        return self.d_out_um - 2 * self.turns * self.w_um - 2 * (self.turns - 1) * self.s_um

    @property
    def d_avg_um(self) -> float:
        return (self.d_out_um + self.d_in_um) / 2

    @property
    def fill_ratio(self) -> float:
        return (self.d_out_um - self.d_in_um) / (self.d_out_um + self.d_in_um)

    def check(self, where: str) -> None:
        k = LIMITS
        if self.shape not in k.spiral_shapes:
            raise InputError(f"{where} shape: {self.shape!r} is not supported; use "
                             f"{' or '.join(k.spiral_shapes)} (the formulas' coefficients are octagonal)")
        if self.model not in k.spiral_models:
            raise InputError(f"{where} model: {self.model!r} is not the kit's spiral element; use "
                             f"{' or '.join(k.spiral_models)}")
        if not isinstance(self.turns, int) or isinstance(self.turns, bool) or self.turns < 1:
            raise InputError(f"{where} turns: {self.turns!r} is not a whole number of turns >= 1; write e.g. 3")
        for field, v in (("d_out", self.d_out_um), ("w", self.w_um), ("s", self.s_um)):
            if not isinstance(v, (int, float)) or isinstance(v, bool) or not (math.isfinite(v) and v > 0):
                raise InputError(f"{where} {field}: {v!r} is not a positive length in um; give it in micrometres")
        lo, hi = k.spiral_d_out_min_um, k.spiral_d_out_max_um
        if not lo <= self.d_out_um <= hi:
            raise InputError(f"{where} d_out: {self.d_out_um:g} um is outside {lo:g}..{hi:g} um"
                             f"{_unit_hint(self.d_out_um)}; give the outer diameter in micrometres")
        if self.w_um < k.tm2_w_min_um:
            raise InputError(f"{where} w: {self.w_um:g} um is below the TopMetal2 minimum width "
                             f"{k.tm2_w_min_um:g} um (TM2.a){_unit_hint(self.w_um)}; widen it")
        if self.w_um > k.tm2_w_max_um:
            raise InputError(f"{where} w: {self.w_um:g} um is above {k.tm2_w_max_um:g} um, where TopMetal2 "
                             f"needs slits (Slt.c.TM2); use at most {k.tm2_w_max_um:g} um")
        if self.s_um < k.tm2_s_min_um:
            raise InputError(f"{where} s: {self.s_um:g} um is below the TopMetal2 minimum space "
                             f"{k.tm2_s_min_um:g} um (TM2.b){_unit_hint(self.s_um)}; widen it")
        d_in_min = max(k.spiral_d_in_min_um, k.spiral_d_in_min_frac * self.d_out_um)
        if self.d_in_um < d_in_min:
            raise InputError(f"{where}: inner diameter {self.d_in_um:.1f} um is below {d_in_min:.1f} um "
                             f"(the larger of {k.spiral_d_in_min_um:g} um and {k.spiral_d_in_min_frac:g} d_out): "
                             f"inner turns add resistance and capacitance but little inductance; "
                             f"enlarge d_out or use fewer or narrower turns")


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


@dataclass(frozen=True)
class Diode:
    """A kit diode: dantenna, anode the substrate (p), cathode the n+ Activ; dpantenna,
    anode the p+ Activ, cathode its NWell."""
    name: str
    anode: str
    cathode: str
    size: DiodeSize

    def spice(self) -> str:
        z = self.size  # diodes.lib: .subckt dantenna 1 2 (anode cathode), params l, w
        return f"X{self.name} {self.anode} {self.cathode} {z.model} w={_um(z.w_um)} l={_um(z.l_um)}"

    def cdl(self) -> str:
        # the kit's LVS reads D lines (terminals A C) and computes A = w l and
        # P = 2 (w + l) when a/p are missing, as its extractor measures them
        z = self.size
        return f"D{self.name} {self.anode} {self.cathode} {z.model} w={_um(z.w_um)} l={_um(z.l_um)}"

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.anode, self.cathode)


@dataclass(frozen=True)
class Spiral:
    """An octagonal spiral: a the inner end (the underpass lead), b the outer end,
    sub the substrate under it.

    ngspice: our lumped model (heron/spiral_model.py), one subcircuit per size.
    LVS: the kit's extracted device class is `inductor` (the layout's device text
    is inductor2), terminals in the order of their pins' x, left first: the
    layout puts a left of b. w, s and d (as the kit's extractor measures it from
    our drawing: heron/layout/spiral.py, lvs_d_um) are compared within 5 %, and
    nr_r, which the extractor counts as the separate TopMetal2 polygons of the
    coil (tm2_pieces), must equal it: the compare failed with the turn count
    there. The turns themselves are held by our own coil check
    (heron/coil_check.py)."""
    name: str
    a: str
    b: str
    sub: str
    size: SpiralSize

    LVS_CLASS = "inductor"

    def spice(self) -> str:
        from .spiral_model import model_name
        return f"X{self.name} {self.a} {self.b} {self.sub} {model_name(self.size)}"

    def cdl(self) -> str:
        from .layout.spiral import lvs_d_um, tm2_pieces
        z = self.size
        d = lvs_d_um(z.turns, z.w_um, z.s_um, z.d_out_um)
        return (f"L{self.name} {self.a} {self.b} {self.sub} {self.LVS_CLASS} w={_um(z.w_um)} "
                f"s={_um(z.s_um)} d={_um(d)} nr_r={tm2_pieces(z.turns)}")

    def models(self) -> tuple[str, ...]:
        """ngspice subcircuits this device's line needs."""
        from .spiral_model import subckt_text
        return (subckt_text(self.size),)

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.a, self.b, self.sub)


Device = Mos | Res | Cap | Diode | Spiral


def subckt(name: str, ports: tuple[str, ...], devices: tuple[Device, ...], *, cdl: bool,
           header: str = "") -> str:
    """One subcircuit, for ngspice (cdl=False) or for LVS (cdl=True). For ngspice
    the models that device lines need (our spirals') come first, once each."""
    lines = [f"* {header}" if header else f"* {name}"]
    if not cdl:
        models = dict.fromkeys(m for d in devices if isinstance(d, Spiral) for m in d.models())
        lines += [m.rstrip("\n") for m in models]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [d.cdl() if cdl else d.spice() for d in devices]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
