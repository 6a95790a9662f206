"""ngspice test benches: real decks, written here, run by heron.ngspice.

Every bench instantiates the block as `Xdut rfin rfout en vdd 0 <block>` from an
included netlist (schematic or extracted), loads the corner's model sections,
and writes its results with wrdata. Sources, ports and loads live only here.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .spec import Corner, FreqWindow, Spec, TwoToneBench

K_BOLTZMANN = 1.380649e-23
T0_K = 290.0   # IEEE reference temperature of noise figure


@dataclass(frozen=True)
class BenchSetup:
    """What a bench needs to know: the block, the netlist view, the corner."""
    block: str            # subcircuit name, e.g. lna_c
    view: str             # schematic | extracted
    netlist_file: str     # file name inside the run folder
    corner: Corner
    z0_ohm: float
    seed: int | None = None   # Monte Carlo: the sample's seed (.option seed); None: no draw


@dataclass(frozen=True)
class Deck:
    name: str             # bench name, also the run folder name
    text: str
    outputs: tuple[str, ...]


_CONTROL = "\n".join((".control", "set wr_singlescale", "set wr_vecnames"))


# The benches of the enabled block (sp, noise, two-tone) carry it; op and wakeup,
# which start from the off state, do not (their decks say why).
# tests/test_crosscheck_dc_wakeup.py runs sp and noise both ways at the slowest extracted
# wake-up cell and reads the same figures.
_RSHUNT = """* 1 Tohm from every node to ground keeps a floating node (a planted open) solvable;
* the enabled block's milliamperes and its 50 ohm ports swamp it (its noise is 1e-10 of the source's)
.option rshunt=1e12
"""


def _head(s: BenchSetup, bench: str, no_rshunt_why: str = "") -> str:
    """The deck's head; with rshunt unless no_rshunt_why says why this bench runs without it."""
    c = s.corner
    seed = "" if s.seed is None else ("* Monte Carlo sample: the sections' agauss/gauss draw from this seed\n"
                                      f".option seed={s.seed}\n")
    return f"""* {s.block} {bench} bench, {s.view} view, corner {c.name}: {c.mos} {c.res} {c.cap}, {c.temp_c:g} C, {c.vdd_v:g} V
* run by hand: PDK=ihp-sg13g2 ngspice deck.sp   (this folder's .spiceinit loads the kit)
.lib cornerMOSlv.lib {c.mos}
.lib cornerRES.lib {c.res}
.lib cornerCAP.lib {c.cap}
* protection diodes (dantenna, dpantenna): no corner sections (cornerDIO.lib's differ only in the Schottky)
.include diodes.lib
.include {s.netlist_file}
.temp {c.temp_c:g}
{seed}{_RSHUNT if not no_rshunt_why else f"* no rshunt: {no_rshunt_why}\n"}Vdd vdd 0 dc {c.vdd_v:g}
Xdut rfin rfout en vdd 0 {s.block}
"""


def _lin(w: FreqWindow) -> str:
    return f"{w.points} {w.f_low_hz:.12g} {w.f_high_hz:.12g}"


def sp_deck(s: BenchSetup, band: FreqWindow, stability: FreqWindow) -> Deck:
    """S-parameters over the band (with sp's NF) and over the stability window."""
    text = _head(s, "sp") + f"""Ven en 0 dc {s.corner.vdd_v:g}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 {s.z0_ohm:g}
V2 rfout 0 dc 0 ac 0 portnum 2 z0 {s.z0_ohm:g}
{_CONTROL}
sp lin {_lin(band)} 1
wrdata band.txt S_1_1 S_2_1 S_1_2 S_2_2 NF
sp lin {_lin(stability)} 0
wrdata stability.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""
    return Deck("sp", text, ("band.txt", "stability.txt"))


def noise_deck(s: BenchSetup, band: FreqWindow) -> Deck:
    """Input-referred noise with a 50 ohm source and a noiseless 50 ohm load.

    NOTES.md: with the load noiseless this matches sp's NF; the NF is formed in
    heron.measure and referred to 290 K there.
    """
    text = _head(s, "noise") + f"""Ven en 0 dc {s.corner.vdd_v:g}
Vs src 0 dc 0 ac 1
Rs src rfin {s.z0_ohm:g}
RL rfout 0 {s.z0_ohm:g} noisy=0
{_CONTROL}
noise v(rfout) Vs lin {_lin(band)}
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""
    return Deck("noise", text, ("noise.txt",))


def op_deck(s: BenchSetup) -> Deck:
    """Supply current with enable high (DC power) and with enable low (off state), and
    every node voltage of both states (op_on.raw, op_off.raw: the charge the enable
    moves onto the block's capacitors, heron/box.py's wake-up proxy).

    Without rshunt: its 1 Tohm per node would add its own current to the off state.
    """
    text = _head(s, "op", "this bench reads nanoamperes (the off-state current)") + f"""Ven en 0 dc {s.corner.vdd_v:g}
Rs rfin 0 {s.z0_ohm:g}
RL rfout 0 {s.z0_ohm:g}
{_CONTROL}
set filetype=ascii
op
let idd_on = -i(vdd)
let ien_on = -i(ven)
wrdata op_on.txt idd_on ien_on
write op_on.raw all
alter @ven[dc] = 0
op
let idd_off = -i(vdd)
wrdata op_off.txt idd_off
write op_off.raw all
.endc
.end
"""
    return Deck("op", text, ("op_on.txt", "op_off.txt", "op_on.raw", "op_off.raw"))


def tone_amplitude_v(power_dbm: float, z0_ohm: float) -> float:
    """EMF amplitude of a source of available power P into z0: P = A^2 / (8 z0)."""
    return math.sqrt(8.0 * z0_ohm * 1e-3 * 10 ** (power_dbm / 10))


def wakeup_deck(s: BenchSetup, spec: Spec) -> Deck:
    """Enable step with a small tone riding through it (envelope read in heron.measure).

    Without rshunt: before the enable, leakage alone sets the block's high-impedance
    nodes, and 1 Tohm against it moves where they start. On lna_c's extracted netlist at
    ss-rwcs-cwcs-m40C-1.14V (the slowest wake-up) a gate net started at 0.081 V with it and
    0.122 V without, and the wake-up read 38.11 ns with it and 37.02 ns without (commit
    70fc40d); the other six verification cells moved under 0.01 ns.
    """
    w = spec.wakeup
    vdd = s.corner.vdd_v
    amp = tone_amplitude_v(w.tone_dbm, s.z0_ohm)
    text = _head(s, "wakeup", "before the enable, leakage alone sets the off block's high-impedance nodes "
                 "(1 Tohm against it moves where they start, and so the wake-up)") + f"""Ven en 0 pwl(0 0 {w.t_enable_s:.6g} 0 {w.t_enable_s + w.t_rise_s:.6g} {vdd:g})
Vs src 0 dc 0 sin(0 {amp:.6g} {w.tone_hz:.6g})
Rs src rfin {s.z0_ohm:g}
RL rfout 0 {s.z0_ohm:g}
{_CONTROL}
save v(rfout) v(en) i(vdd)
tran {w.t_step_s:.6g} {w.t_stop_s:.6g} 0 {w.t_step_s:.6g}
let idd = -i(vdd)
wrdata tran.txt v(rfout) v(en) idd
.endc
.end
"""
    return Deck("wakeup", text, ("tran.txt",))


def ac_port_deck(s: BenchSetup, band: FreqWindow, port: int) -> Deck:
    """Plain .ac run with one port driven through z0 and the other terminated.

    For the scikit-rf cross-check of sp: with an EMF of 1 V, S_k,port = 2 V_k - (k == port).
    """
    drive, term = ("rfin", "rfout") if port == 1 else ("rfout", "rfin")
    text = _head(s, f"ac{port}") + f"""Ven en 0 dc {s.corner.vdd_v:g}
Vs src 0 dc 0 ac 1
Rs src {drive} {s.z0_ohm:g}
Rt {term} 0 {s.z0_ohm:g}
{_CONTROL}
ac lin {_lin(band)}
wrdata ac{port}.txt v(rfin) v(rfout)
.endc
.end
"""
    return Deck(f"ac{port}", text, (f"ac{port}.txt",))


# The IM3 products sit up to 90 dB below the tones: at the default reltol (1e-3) the
# Newton tolerance moved lna_c's IM3 at -35 dBm (ff_cold) by 2 dB; 1e-4 agreed with
# 1e-5 within 0.05 dB at the same run time.
_RELTOL = """* IM3 lies up to 90 dB below the tones: a tighter Newton tolerance than the default 1e-3
.option reltol=1e-4
"""


def _power_tag(power_dbm: float) -> str:
    """m35 for -35 dBm, p2p5 for +2.5 dBm: a power in a folder name."""
    return f"{'m' if power_dbm < 0 else 'p'}{abs(power_dbm):g}".replace(".", "p")


def twotone_name(power_dbm: float) -> str:
    """Run folder of one power of the two-tone bench: twotone_m35 for -35 dBm."""
    return f"twotone_{_power_tag(power_dbm)}"


def _tones_deck(s: BenchSetup, tt: TwoToneBench, name: str, title: str, sources: str, t_stop_s: float,
                out: str) -> Deck:
    """An RF transient for a spectrum: `sources` drive node src behind z0 into a z0 load;
    the output at the simulator's time points, at most t_step apart."""
    text = _head(s, title) + f"""Ven en 0 dc {s.corner.vdd_v:g}
{sources}Rs src rfin {s.z0_ohm:g}
RL rfout 0 {s.z0_ohm:g}
{_RELTOL}{_CONTROL}
save v(rfout)
* steps capped at t_step; heron.measure puts the output on the t_step grid (6-point
* interpolation: linearize's linear one would take 0.2 dB off each tone)
tran {tt.t_step_s:.6g} {t_stop_s:.6g} 0 {tt.t_step_s:.6g}
wrdata {out} v(rfout)
.endc
.end
"""
    return Deck(name, text, (out,))


def twotone_deck(s: BenchSetup, tt: TwoToneBench, power_dbm: float) -> Deck:
    """Two tones of `power_dbm` available power each, in series behind z0 (spectrum in
    heron.measure.read_twotone)."""
    amp = tone_amplitude_v(power_dbm, s.z0_ohm)
    sources = f"""* two tones of {power_dbm:g} dBm available power each (EMF amplitude A: P = A^2 / (8 z0))
V1 src1 0 dc 0 sin(0 {amp:.6g} {tt.f1_hz:.6g})
V2 src src1 dc 0 sin(0 {amp:.6g} {tt.f2_hz:.6g})
"""
    return _tones_deck(s, tt, twotone_name(power_dbm), f"two-tone {power_dbm:g} dBm", sources,
                       tt.t_stop_s, "twotone.txt")


def tone_deck(s: BenchSetup, tt: TwoToneBench, f_hz: float, power_dbm: float) -> Deck:
    """One tone of `power_dbm` available power for a compression sweep (P1dB): the
    two-tone bench's settling time and step, then the shortest window of whole cycles."""
    amp = tone_amplitude_v(power_dbm, s.z0_ohm)
    sources = f"Vs src 0 dc 0 sin(0 {amp:.6g} {f_hz:.6g})\n"
    return _tones_deck(s, tt, f"tone_{_power_tag(power_dbm)}", f"single-tone {power_dbm:g} dBm", sources,
                       tt.t_settle_s + tt.tone_window_s(f_hz), "tone.txt")
