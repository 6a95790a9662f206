"""Figures from bench outputs: curves first, then one number per row.

S-parameters, K and Delta, noise figure referred to 290 K, DC and off-state
current, wake-up from the envelope of a tone riding through the enable step.
Band rows are reduced by the window gates of heron.check so that the figure
is the worst point in the window (S21 the band minimum, NF the band maximum).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches import K_BOLTZMANN, T0_K, tone_amplitude_v
from .ngspice import read_wrdata
from .spec import Spec


@dataclass(frozen=True)
class Curve:
    """A quantity against frequency (SI inside: Hz)."""
    f_hz: np.ndarray
    y: np.ndarray


@dataclass(frozen=True)
class SParams:
    f_hz: np.ndarray
    s: np.ndarray        # shape (n, 2, 2), complex

    def db(self, i: int, j: int) -> Curve:
        return Curve(self.f_hz, 20 * np.log10(np.abs(self.s[:, i - 1, j - 1])))


def _sparams(path: Path) -> SParams:
    d = read_wrdata(path)
    s = np.empty((len(d["frequency"]), 2, 2), complex)
    for i in (1, 2):
        for j in (1, 2):
            s[:, i - 1, j - 1] = d[f"S_{i}_{j}"]
    return SParams(np.real(d["frequency"]), s)


def read_sp(folder: Path) -> tuple[SParams, SParams, Curve]:
    """Band S-parameters, stability-window S-parameters, and sp's own NF (circuit temperature)."""
    band = _sparams(folder / "band.txt")
    stab = _sparams(folder / "stability.txt")
    nf = read_wrdata(folder / "band.txt")["NF"]
    return band, stab, Curve(band.f_hz, np.real(nf))


def k_delta(sp: SParams) -> tuple[Curve, Curve]:
    """Rollett's K and |Delta| of a two-port, by our own arithmetic."""
    s11, s12, s21, s22 = sp.s[:, 0, 0], sp.s[:, 0, 1], sp.s[:, 1, 0], sp.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return Curve(sp.f_hz, k), Curve(sp.f_hz, np.abs(delta))


def nf_to_290k(f_at_t: np.ndarray, temp_c: float) -> np.ndarray:
    """Noise factor referred to the circuit temperature -> referred to 290 K.

    The added noise is fixed; only the source's reference noise kT changes.
    """
    return 1.0 + (f_at_t - 1.0) * (temp_c + 273.15) / T0_K


def nf_from_noise(folder: Path, temp_c: float, rs_ohm: float) -> tuple[Curve, Curve]:
    """(NF in dB at the circuit temperature, NF in dB referred to 290 K) from noise.txt."""
    d = read_wrdata(folder / "noise.txt")
    f = np.real(d["frequency"])
    vn2 = np.real(d["inoise_spectrum"]) ** 2
    f_t = vn2 / (4 * K_BOLTZMANN * (temp_c + 273.15) * rs_ohm)
    return (Curve(f, 10 * np.log10(f_t)), Curve(f, 10 * np.log10(nf_to_290k(f_t, temp_c))))


@dataclass(frozen=True)
class OpPoint:
    idd_on_a: float
    idd_off_a: float
    vdd_v: float

    @property
    def pdc_w(self) -> float:
        return self.vdd_v * self.idd_on_a


def read_op(folder: Path, vdd_v: float) -> OpPoint:
    on = read_wrdata(folder / "op_on.txt")
    off = read_wrdata(folder / "op_off.txt")
    return OpPoint(float(np.real(on["idd_on"])[0]), float(np.real(off["idd_off"])[0]), vdd_v)


@dataclass(frozen=True)
class Wakeup:
    wakeup_s: float | None     # None: the block never settled, or the enable changed nothing
    final_s21_db: float        # mean envelope gain over the final window
    off_s21_db: float          # envelope gain before the enable edge
    t_half_s: float            # enable crossing half the supply
    pavg_w: float              # supply power averaged over the final window
    t_s: np.ndarray            # envelope time axis
    s21_db: np.ndarray         # envelope gain


CYCLES_PER_WINDOW = 4          # sliding one-bin DFT over whole RF cycles
SAMPLES_PER_CYCLE = 32


def envelope_s21_db(t: np.ndarray, v: np.ndarray, f_hz: float, emf_v: float) -> tuple[np.ndarray, np.ndarray]:
    """Gain envelope 20 log10(2 |V_out(f)| / EMF) by a sliding one-bin DFT over whole cycles."""
    dt = 1.0 / (f_hz * SAMPLES_PER_CYCLE)
    tu = np.arange(t[0], t[-1], dt)
    vu = np.interp(tu, t, v)
    n = CYCLES_PER_WINDOW * SAMPLES_PER_CYCLE
    mixed = vu * np.exp(-2j * np.pi * f_hz * tu)
    csum = np.concatenate(([0], np.cumsum(mixed)))
    avg = (csum[n:] - csum[:-n]) / n
    amp = 2 * np.abs(avg)                      # tone amplitude at the output
    tc = tu[: len(avg)] + (n - 1) * dt / 2     # window centres
    return tc, 20 * np.log10(2 * np.maximum(amp, 1e-30) / emf_v)


def read_wakeup(folder: Path, spec: Spec, vdd_v: float) -> Wakeup:
    w = spec.wakeup
    d = read_wrdata(folder / "tran.txt")
    t = np.real(d["time"])
    tc, g = envelope_s21_db(t, np.real(d["v(rfout)"]), w.tone_hz,
                            tone_amplitude_v(w.tone_dbm, spec.z0_ohm))
    en = np.real(d["v(en)"])
    # the first rising crossing of half the supply; an enable that starts high has none
    rise = np.nonzero((en[:-1] < vdd_v / 2) & (en[1:] >= vdd_v / 2))[0]
    k = int(rise[0]) + 1 if len(rise) else 0
    t_half = float(np.interp(vdd_v / 2, en[k - 1:k + 1], t[k - 1:k + 1])) if k > 0 else float("nan")
    half_win = CYCLES_PER_WINDOW / w.tone_hz / 2
    t_end = float(tc[-1])
    final_sel = tc >= t_end - w.final_window_s
    final = float(np.mean(g[final_sel]))
    pre = (tc > 2 * half_win) & (tc < t_half - 2 * half_win)
    off = float(np.mean(g[pre])) if np.any(pre) else float("nan")
    idd = np.real(d["idd"])
    sel_t = t >= t[-1] - w.final_window_s
    pavg = float(vdd_v * np.trapezoid(idd[sel_t], t[sel_t]) / (t[sel_t][-1] - t[sel_t][0]))

    after = tc >= t_half
    outside = after & (np.abs(g - final) > w.settle_db)
    wake: float | None
    if not (final - off > w.settle_db):
        # Waking up means the gain rises, by more than the settle band: an opened
        # enable net otherwise reads as an instantly "settled" dead amplifier.
        wake = None
    elif not np.any(outside):
        wake = 0.0
    else:
        t_last = float(tc[np.nonzero(outside)[0][-1]])
        # still moving inside the final window: not settled within the bench
        wake = None if t_last >= t_end - w.final_window_s else t_last + half_win - t_half
    return Wakeup(wake, final, off, t_half, pavg, tc, g)




def finite_or_none(x: float | None) -> float | None:
    return None if x is None or not math.isfinite(x) else float(x)
