"""Figures from bench outputs: curves first, then one number per row.

S-parameters, K and Delta, noise figure referred to 290 K, DC and off-state
current, wake-up from the envelope of a tone riding through the enable step,
IIP3 from the two-tone runs' spectra, P1dB from a single-tone power sweep.
Band rows are reduced by the window gates of heron.check so that the figure
is the worst point in the window (S21 the band minimum, NF the band maximum);
a curve that does not hold the window's whole grid, or an enable step that ends
before its bench, gives no figure (heron.check.window_coverage, tran_coverage).
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .benches import K_BOLTZMANN, T0_K, tone_amplitude_v, twotone_name
from .check import FUND_SLOPE_DB_PER_DB, IM3_SLOPE_DB_PER_DB, in_window
from .ngspice import SimError, read_wrdata
from .spec import Spec, TwoToneBench


@dataclass(frozen=True)
class Curve:
    """A quantity against frequency (SI inside: Hz), and the file it was read from (named
    when its window reduction is refused)."""
    f_hz: np.ndarray
    y: np.ndarray
    source: str = ""


@dataclass(frozen=True)
class SParams:
    f_hz: np.ndarray
    s: np.ndarray        # shape (n, 2, 2), complex
    source: str = ""

    def db(self, i: int, j: int) -> Curve:
        with np.errstate(divide="ignore"):       # |S| = 0 reads -inf dB: refused by the window
            return Curve(self.f_hz, 20 * np.log10(np.abs(self.s[:, i - 1, j - 1])), self.source)


def _sparams(path: Path, d: dict[str, np.ndarray] | None = None) -> SParams:
    d = read_wrdata(path) if d is None else d
    s = np.empty((len(d["frequency"]), 2, 2), complex)
    for i in (1, 2):
        for j in (1, 2):
            s[:, i - 1, j - 1] = d[f"S_{i}_{j}"]
    return SParams(np.real(d["frequency"]), s, str(path))


def read_sp(folder: Path) -> tuple[SParams, SParams, Curve]:
    """Band S-parameters, stability-window S-parameters, and sp's own NF (circuit temperature)."""
    d = read_wrdata(folder / "band.txt")
    band = _sparams(folder / "band.txt", d)
    stab = _sparams(folder / "stability.txt")
    nf = d["NF"]
    return band, stab, Curve(band.f_hz, np.real(nf), band.source)


def k_delta(sp: SParams) -> tuple[Curve, Curve]:
    """Rollett's K and |Delta| of a two-port, by our own arithmetic."""
    s11, s12, s21, s22 = sp.s[:, 0, 0], sp.s[:, 0, 1], sp.s[:, 1, 0], sp.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return Curve(sp.f_hz, k, sp.source), Curve(sp.f_hz, np.abs(delta), sp.source)


def nf_to_290k(f_at_t: np.ndarray, temp_c: float) -> np.ndarray:
    """Noise factor referred to the circuit temperature -> referred to 290 K.

    The added noise is fixed; only the source's reference noise kT changes.
    """
    return 1.0 + (f_at_t - 1.0) * (temp_c + 273.15) / T0_K


def nf_from_noise(folder: Path, temp_c: float, rs_ohm: float) -> tuple[Curve, Curve]:
    """(NF in dB at the circuit temperature, NF in dB referred to 290 K) from noise.txt."""
    path = folder / "noise.txt"
    d = read_wrdata(path)
    f = np.real(d["frequency"])
    vn2 = np.real(d["inoise_spectrum"]) ** 2
    f_t = vn2 / (4 * K_BOLTZMANN * (temp_c + 273.15) * rs_ohm)
    with np.errstate(divide="ignore", invalid="ignore"):
        return (Curve(f, 10 * np.log10(f_t), str(path)), Curve(f, 10 * np.log10(nf_to_290k(f_t, temp_c)), str(path)))


@dataclass(frozen=True)
class OpPoint:
    idd_on_a: float
    idd_off_a: float
    vdd_v: float

    @property
    def pdc_w(self) -> float:
        return self.vdd_v * self.idd_on_a


def read_op(folder: Path, vdd_v: float) -> OpPoint:
    """The supply current on and off: each file holds one operating point, one finite row."""
    got = []
    for name, col in (("op_on.txt", "idd_on"), ("op_off.txt", "idd_off")):
        d = read_wrdata(folder / name)
        if col not in d:
            raise SimError(f"{folder / name}: no column {col}; re-run the op bench")
        v = np.real(d[col])
        if len(v) != 1 or not np.isfinite(v[0]):
            raise SimError(f"{folder / name}: {len(v)} row(s) of {col} ({', '.join(f'{x:g}' for x in v[:3])}); "
                           f"one operating point, a finite current, expected: re-run the op bench")
        got.append(float(v[0]))
    return OpPoint(got[0], got[1], vdd_v)


@dataclass(frozen=True)
class Wakeup:
    wakeup_s: float | None     # None: the block never settled, or the enable changed nothing
    final_s21_db: float        # mean envelope gain over the final window
    off_s21_db: float          # envelope gain before the enable edge
    t_half_s: float            # enable crossing half the supply
    pavg_w: float              # supply power averaged over the final window
    t_s: np.ndarray            # envelope time axis
    s21_db: np.ndarray         # envelope gain
    refused: str = ""          # why the output gives no figure at all (it does not cover the bench)


CYCLES_PER_WINDOW = 4          # sliding one-bin DFT over whole RF cycles
SAMPLES_PER_CYCLE = 32


def envelope_s21_db(t: np.ndarray, v: np.ndarray, f_hz: float, emf_v: float) -> tuple[np.ndarray, np.ndarray]:
    """Gain envelope 20 log10(2 |V_out(f)| / EMF) by a sliding one-bin DFT over whole cycles.

    The waveform is put on the DFT's grid by resample() (6-point Lagrange): linear
    interpolation of a 10 ps transient took 0.03 dB off a 3.7 GHz tone."""
    dt = 1.0 / (f_hz * SAMPLES_PER_CYCLE)
    tu = np.arange(t[0], t[-1], dt)
    vu = resample(t, v, tu)
    n = CYCLES_PER_WINDOW * SAMPLES_PER_CYCLE
    mixed = vu * np.exp(-2j * np.pi * f_hz * tu)
    csum = np.concatenate(([0], np.cumsum(mixed)))
    avg = (csum[n:] - csum[:-n]) / n
    amp = 2 * np.abs(avg)                      # tone amplitude at the output
    tc = tu[: len(avg)] + (n - 1) * dt / 2     # window centres
    return tc, 20 * np.log10(2 * np.maximum(amp, 1e-30) / emf_v)


def wakeup_end_s(spec: Spec) -> float:
    """Where an enable-step output must reach: the bench's end, and never before the enable's
    half-supply crossing plus the row's limit plus the final window (WakeupBench.t_needed_s;
    the spec loader refuses a shorter t_stop)."""
    w = spec.wakeup
    return max(w.t_stop_s, w.t_needed_s(spec.row("wakeup_ns").limit * 1e-9))


def tran_coverage(t: np.ndarray, spec: Spec) -> str:
    """What keeps an enable-step output from covering its bench ("" when it does): time
    rising from 0 in steps no longer than the bench's t_step (the deck caps its step
    there, so a longer one is rows cut out) up to wakeup_end_s()."""
    w = spec.wakeup
    t = np.asarray(t, float)
    if len(t) < 2:
        return f"{len(t)} time point(s)"
    dt = np.diff(t)
    if np.any(dt <= 0):
        i = int(np.nonzero(dt <= 0)[0][0]) + 1
        return f"time does not rise: row {i + 1} ({t[i] * 1e9:.6g} ns) follows {t[i - 1] * 1e9:.6g} ns"
    tol = 1e-3 * w.t_step_s          # wrdata prints 9 digits: far below a thousandth of a step
    if abs(t[0]) > tol:
        return f"starts at {t[0] * 1e9:.6g} ns, not at 0 (the bench's start, before the enable)"
    need = wakeup_end_s(spec)
    if t[-1] < need - tol:
        return (f"ends at {t[-1] * 1e9:.6g} ns, before {need * 1e9:.6g} ns (the bench runs to "
                f"{w.t_stop_s * 1e9:g} ns; the row judges {spec.row('wakeup_ns').limit:g} ns after the enable's "
                f"half-supply crossing at {w.t_half_s * 1e9:g} ns, then {w.final_window_s * 1e9:g} ns of final "
                f"window)")
    if np.max(dt) > w.t_step_s * 1.001:
        i = int(np.argmax(dt))
        return (f"a gap of {dt[i] * 1e9:.4g} ns after {t[i] * 1e9:.6g} ns, longer than the bench's "
                f"{w.t_step_s * 1e12:g} ps step (rows cut out)")
    return ""


def read_wakeup(folder: Path, spec: Spec, vdd_v: float) -> Wakeup:
    """The enable step's wake-up from folder/tran.txt; refused (no figure, the reason in
    `refused`) when the output does not cover the bench (tran_coverage)."""
    w = spec.wakeup
    path = folder / "tran.txt"
    d = read_wrdata(path)
    t = np.real(d["time"])
    why = tran_coverage(t, spec)
    if why:
        nan, empty = float("nan"), np.zeros(0)
        return Wakeup(None, nan, nan, nan, nan, empty, empty, refused=f"{path}: {why}")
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



# ---- two tones: IIP3 -------------------------------------------------------------

INTERP_POINTS = 6


def resample(t: np.ndarray, v: np.ndarray, grid: np.ndarray) -> np.ndarray:
    """v(t) at the grid's times by 6-point Lagrange interpolation of the simulator's own
    time points. Linear interpolation (ngspice's linearize) takes (w h)^2 / 8 off a
    tone's amplitude, 0.23 dB at 3.7 GHz with 20 ps steps; this keeps it below 0.001 dB."""
    t, v, x = np.asarray(t, float), np.asarray(v, float), np.asarray(grid, float)
    k = INTERP_POINTS
    i = np.clip(np.searchsorted(t, x, side="right") - k // 2, 0, len(t) - k)
    pts = i[:, None] + np.arange(k)[None, :]
    tk, vk = t[pts], v[pts]
    out = np.zeros_like(x)
    for j in range(k):
        w = np.ones_like(x)
        for m in range(k):
            if m != j:
                w *= (x - tk[:, m]) / (tk[:, j] - tk[:, m])
        out += w * vk[:, j]
    return out


def line_powers_dbm(t: np.ndarray, v: np.ndarray, t0_s: float, window_s: float, step_s: float,
                    freqs_hz: tuple[float, ...], z0_ohm: float, where: str = "") -> tuple[float, ...]:
    """Power (dBm into z0) of each line of a waveform, from the spectrum over
    [t0, t0 + window) sampled every step_s: every line must be a whole number of
    cycles in the window, so it falls on a bin and nothing leaks. The waveform is
    the simulator's, its steps no longer than step_s (the deck's maximum step), put on
    the grid by resample()."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    n = round(window_s / step_s)
    if abs(n * step_s - window_s) > 1e-6 * step_s:
        raise ValueError(f"the window {window_s:g} s is not a whole number of {step_s:g} s steps")
    if t[0] > t0_s or t[-1] < t0_s + window_s - step_s * (1 - 1e-6):
        raise SimError(f"{where}: the waveform spans {t[0]:.4g}-{t[-1]:.4g} s, not the window "
                       f"{t0_s:.4g}-{t0_s + window_s:.4g} s; lengthen the transient")
    inside = (t >= t0_s - step_s) & (t <= t0_s + window_s + step_s)
    # wrdata prints 9 digits: a step of t_step reads up to 1e-5 of it long
    if np.any(np.diff(t) <= 0) or np.max(np.diff(t[inside])) > step_s * 1.001:
        raise SimError(f"{where}: time steps over the window exceed {step_s:g} s (or do not rise); "
                       f"the deck's transient must cap its step at t_step")
    x = resample(t, v, t0_s + step_s * np.arange(n))
    spec = np.fft.rfft(x) / n
    out = []
    for f in freqs_hz:
        m = f * window_s
        if abs(m - round(m)) > 1e-6:
            raise ValueError(f"{f:g} Hz is not a whole number of cycles in {window_s:g} s")
        amp = 2 * abs(spec[round(m)])
        out.append(10 * np.log10(max(amp, 1e-30) ** 2 / (2 * z0_ohm) / 1e-3))
    return tuple(float(x) for x in out)


@dataclass(frozen=True)
class TwoTonePoint:
    """Output powers of one two-tone run (dBm into the load)."""
    power_dbm: float                   # available power of each input tone
    fund_dbm: tuple[float, float]      # at f1, f2
    im3_dbm: tuple[float, float]       # at 2 f1 - f2, 2 f2 - f1


@dataclass(frozen=True)
class TwoTone:
    """The two-tone runs of one view and corner, the slopes that check them, and IIP3."""
    points: tuple[TwoTonePoint, ...]
    fund_slopes: tuple[tuple[float, float], ...]   # per pair of powers: (f1, f2), dB/dB
    im3_slopes: tuple[tuple[float, float], ...]    # per pair of powers: (low, high product)
    iip3_side_dbm: tuple[float, float]             # from the low and the high product
    iip3_dbm: float | None                         # the worse side; None: refused
    refused: str                                   # why the figure is refused ("" when not)

    def as_dict(self) -> dict:
        return asdict(self)


def iip3_from_points(points: tuple[TwoTonePoint, ...]) -> TwoTone:
    """IIP3 by extrapolation: lines of slope 1 (tones) and 3 (IM3) fitted through the
    powers meet at Pin + (Pfund - Pim3) / 2, averaged over the powers; each IM3
    product with its neighbouring tone (2f1-f2 with f1, 2f2-f1 with f2), the worse
    side reported. Refused (None, with the reason) unless every slope between two
    neighbouring powers is 1 +- 0.2 (tones) and 3 +- 0.5 (IM3): outside the weakly
    nonlinear region the extrapolation gives a wrong figure."""
    if len(points) < 2:
        raise ValueError("IIP3 needs two or more powers: the slopes check the bench")
    fund_sl, im3_sl, problems = [], [], []
    for a, b in zip(points, points[1:]):
        dp = b.power_dbm - a.power_dbm
        fs = tuple((b.fund_dbm[i] - a.fund_dbm[i]) / dp for i in (0, 1))
        ims = tuple((b.im3_dbm[i] - a.im3_dbm[i]) / dp for i in (0, 1))
        fund_sl.append(fs)
        im3_sl.append(ims)
        between = f"between {a.power_dbm:g} and {b.power_dbm:g} dBm"
        for label, s, win in (("tone f1", fs[0], FUND_SLOPE_DB_PER_DB), ("tone f2", fs[1], FUND_SLOPE_DB_PER_DB),
                              ("IM3 2f1-f2", ims[0], IM3_SLOPE_DB_PER_DB),
                              ("IM3 2f2-f1", ims[1], IM3_SLOPE_DB_PER_DB)):
            if not in_window(s, *win):
                problems.append(f"{label} slope {s:.3g} dB/dB {between}, outside {win[0]:g}-{win[1]:g}")
    sides = tuple(float(np.mean([p.power_dbm + (p.fund_dbm[i] - p.im3_dbm[i]) / 2 for p in points]))
                  for i in (0, 1))
    refused = "; ".join(problems)
    return TwoTone(tuple(points), tuple(fund_sl), tuple(im3_sl), sides,
                   None if refused else finite_or_none(min(sides)), refused)


def _waveform(path: Path, column: str) -> tuple[np.ndarray, np.ndarray]:
    d = read_wrdata(path)
    return np.real(d["time"]), np.real(d[column])


def read_twotone(folder: Path, spec: Spec) -> TwoTone:
    """The two-tone runs under folder (one twotone_<power> folder per power of [twotone])."""
    tt = spec.twotone
    pts = []
    for p in tt.powers_dbm:
        path = folder / twotone_name(p) / "twotone.txt"
        t, v = _waveform(path, "v(rfout)")
        lines = line_powers_dbm(t, v, tt.t_settle_s, tt.window_s, tt.t_step_s,
                                (tt.f1_hz, tt.f2_hz, tt.im3_low_hz, tt.im3_high_hz), spec.z0_ohm, str(path))
        pts.append(TwoTonePoint(p, lines[0:2], lines[2:4]))
    return iip3_from_points(tuple(pts))


def read_tone(folder: Path, tt: TwoToneBench, f_hz: float, z0_ohm: float) -> float:
    """Output power (dBm) at f_hz of one single-tone run (tone.txt)."""
    path = folder / "tone.txt"
    t, v = _waveform(path, "v(rfout)")
    return line_powers_dbm(t, v, tt.t_settle_s, tt.tone_window_s(f_hz), tt.t_step_s, (f_hz,), z0_ohm,
                           str(path))[0]


def p1db_dbm(powers_dbm: np.ndarray, pout_dbm: np.ndarray) -> float | None:
    """Input 1 dB compression point: where the gain first falls 1 dB below its value at
    the lowest power (linear interpolation in dB); None when the sweep never gets there."""
    p = np.asarray(powers_dbm, float)
    if np.any(np.diff(p) <= 0):
        raise ValueError("the power sweep must rise strictly")
    drop = (np.asarray(pout_dbm, float) - p)[0] - (np.asarray(pout_dbm, float) - p)
    k = np.nonzero(drop >= 1.0)[0]      # never the first point: its drop is 0
    if not len(k):
        return None
    i = int(k[0])
    return float(np.interp(1.0, drop[i - 1:i + 1], p[i - 1:i + 1]))


def finite_or_none(x: float | None) -> float | None:
    return None if x is None or not math.isfinite(x) else float(x)
