"""Small-signal two-port of a hand model: nodal analysis with noise.

The hand analysis writes each topology as a linear circuit of a few elements
(R, C, L with a stated Q, transconductances with their channel noise) between
named nodes, "0" being ground; this module solves it at each frequency:

* S-parameters: each port driven in turn by an EMF of 1 V through z0 with the
  other port terminated in z0; S_kj = 2 V_k - [k == j] (as heron.benches'
  .ac cross-check bench does it);
* noise figure: 50 ohm source at port 1 (its noise at T0 = 290 K), noiseless z0
  load at port 2, as the noise bench; every other noise source at the
  circuit temperature. The output voltage per unit current injected at each
  node comes from one solve of the transposed nodal matrix (the adjoint), so
  F = 1 + sum of the sources' output powers / the source's output power.

SI units throughout (ohm, F, H, S, Hz, K).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

K_B = 1.380649e-23
T0_K = 290.0


@dataclass(frozen=True)
class Res:
    a: str
    b: str
    r_ohm: float
    noisy: bool = True


@dataclass(frozen=True)
class Cap:
    a: str
    b: str
    c_f: float


@dataclass(frozen=True)
class Ind:
    """An inductor with a series loss resistance fixed at the Q stated at f_q_hz.

    R = 2 pi f_q L / Q: the coil's Q then rises in proportion to f, as a
    metal-loss-limited coil's does below its peak.
    """
    a: str
    b: str
    l_h: float
    q: float
    f_q_hz: float

    @property
    def r_ohm(self) -> float:
        return 2 * math.pi * self.f_q_hz * self.l_h / self.q


@dataclass(frozen=True)
class Vccs:
    """Current gm * (v(cp) - v(cn)) flowing from node a through the device to node b.

    gamma_gm_s > 0 adds the channel noise 4 k T gamma gm between a and b.
    """
    a: str
    b: str
    cp: str
    cn: str
    gm_s: float
    gamma_gm_s: float = 0.0


Element = Res | Cap | Ind | Vccs


@dataclass(frozen=True)
class TwoPortResult:
    f_hz: np.ndarray
    s: np.ndarray          # (n, 2, 2) complex
    nf_db: np.ndarray      # referred to 290 K; NaN where not computed

    def db(self, i: int, j: int) -> np.ndarray:
        return 20 * np.log10(np.abs(self.s[:, i - 1, j - 1]))

    def k_delta(self) -> tuple[np.ndarray, np.ndarray]:
        """Rollett's K and |Delta|, by the same arithmetic as the simulated figures."""
        from .measure import SParams, k_delta
        k, d = k_delta(SParams(self.f_hz, self.s))
        return k.y, d.y


@dataclass(frozen=True)
class Circuit:
    elements: tuple[Element, ...]
    port1: str
    port2: str
    temp_k: float

    def nodes(self) -> list[str]:
        seen: dict[str, None] = {}
        for e in self.elements:
            for n in (e.a, e.b) + ((e.cp, e.cn) if isinstance(e, Vccs) else ()):
                if n != "0":
                    seen[n] = None
        for p in (self.port1, self.port2):
            if p not in seen:
                raise ValueError(f"port node {p!r} is not connected to any element")
        return list(seen)

    def _y(self, f_hz: float, idx: dict[str, int]) -> np.ndarray:
        n = len(idx)
        y = np.zeros((n, n), complex)
        w = 2 * math.pi * f_hz

        def stamp(a: str, b: str, g: complex) -> None:
            ia, ib = idx.get(a), idx.get(b)
            if ia is not None:
                y[ia, ia] += g
            if ib is not None:
                y[ib, ib] += g
            if ia is not None and ib is not None:
                y[ia, ib] -= g
                y[ib, ia] -= g

        for e in self.elements:
            if isinstance(e, Res):
                stamp(e.a, e.b, 1 / e.r_ohm)
            elif isinstance(e, Cap):
                stamp(e.a, e.b, 1j * w * e.c_f)
            elif isinstance(e, Ind):
                stamp(e.a, e.b, 1 / (e.r_ohm + 1j * w * e.l_h))
            else:
                # current gm (vcp - vcn) leaves node a, enters node b
                for row, sgn_r in ((e.a, 1), (e.b, -1)):
                    ir = idx.get(row)
                    if ir is None:
                        continue
                    for col, sgn_c in ((e.cp, 1), (e.cn, -1)):
                        ic = idx.get(col)
                        if ic is not None:
                            y[ir, ic] += sgn_r * sgn_c * e.gm_s
        return y

    def _noise_sources(self, f_hz: float) -> list[tuple[str, str, float]]:
        """(node a, node b, current PSD in A^2/Hz) of every internal noise source."""
        kt4 = 4 * K_B * self.temp_k
        out = []
        for e in self.elements:
            if isinstance(e, Res) and e.noisy:
                out.append((e.a, e.b, kt4 / e.r_ohm))
            elif isinstance(e, Ind):
                # series R's noise voltage as a Norton current across the branch
                z = e.r_ohm + 2j * math.pi * f_hz * e.l_h
                out.append((e.a, e.b, kt4 * e.r_ohm / abs(z) ** 2))
            elif isinstance(e, Vccs) and e.gamma_gm_s > 0:
                out.append((e.a, e.b, kt4 * e.gamma_gm_s))
        return out

    def solve(self, f_hz: np.ndarray, z0_ohm: float, noise: bool = True) -> TwoPortResult:
        nodes = self.nodes()
        idx = {n: i for i, n in enumerate(nodes)}
        p1, p2 = idx[self.port1], idx[self.port2]
        s = np.empty((len(f_hz), 2, 2), complex)
        nf = np.full(len(f_hz), np.nan)
        for k, f in enumerate(np.asarray(f_hz, float)):
            y = self._y(f, idx)
            y[p1, p1] += 1 / z0_ohm
            y[p2, p2] += 1 / z0_ohm
            for j, pj in enumerate((p1, p2)):
                i_in = np.zeros(len(nodes), complex)
                i_in[pj] = 1 / z0_ohm          # Norton form of an EMF of 1 V behind z0
                v = np.linalg.solve(y, i_in)
                for i, pi in enumerate((p1, p2)):
                    s[k, i, j] = 2 * v[pi] - (1 if i == j else 0)
            if noise:
                e_out = np.zeros(len(nodes))
                e_out[p2] = 1.0
                z = np.linalg.solve(y.T, e_out)   # V(out) per unit current into each node
                src = abs(z[p1]) ** 2 * 4 * K_B * T0_K / z0_ohm
                added = 0.0
                for a, b, psd in self._noise_sources(f):
                    za = z[idx[a]] if a in idx else 0.0
                    zb = z[idx[b]] if b in idx else 0.0
                    added += abs(za - zb) ** 2 * psd
                nf[k] = 10 * math.log10(1 + added / src)
        return TwoPortResult(np.asarray(f_hz, float), s, nf)
