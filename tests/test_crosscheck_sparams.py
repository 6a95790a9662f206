"""S-parameters, K/Delta and NF of block C cross-checked against independent arithmetic.

Real ngspice runs of the schematic netlist at the tt corner, one folder per run:

(a) the `sp` bench's four S-parameters equal a scikit-rf Network built from two
    plain `.ac` runs (heron.benches.ac_port_deck): each port driven in turn by a
    1 V EMF through z0, S_k,port = 2 V_k - delta(k, port). A second Network is
    built by scikit-rf itself from the Y matrix (port voltages and currents of
    the two excitations), so the 2V - delta rule is checked too, not assumed.
(b) heron.measure.k_delta equals scikit-rf's Network.stability and |det S| over
    the stability window, on sp's data and on the .ac runs' data.
(c) the `noise` bench's NF at the circuit temperature equals sp's NF (NOTES.md:
    0.001 dB at 27 C with a noiseless load); heron.measure.nf_to_290k against
    numbers worked by hand.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import ROOT
from heron import benches, ngspice
from heron.blocks.lna_c import LnaC
from heron.measure import SParams, k_delta, nf_from_noise, nf_to_290k, read_sp
from heron.simulate import BenchConditions
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TT = SPEC.corner("tt")
BLOCK = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
NETFILE = f"{BLOCK.name}.spice"
JOBS = 2                  # parallel ngspice runs (one thread each); the project's cap is 4
S_TOL = 1e-6              # |S_sp - S_skrf|, absolute, on every complex S-parameter


def _setup() -> benches.BenchSetup:
    return benches.BenchSetup(BLOCK.name, "schematic", NETFILE, TT, SPEC.z0_ohm)


def _run_all(root: Path, decks: list[benches.Deck]) -> dict[str, Path]:
    """Each deck in its own folder root/<deck name>, at most JOBS at once."""
    net = BLOCK.spice()

    def one(d: benches.Deck) -> Path:
        cond = BenchConditions(BLOCK.name, "schematic", d.name, TT, SPEC.z0_ohm)
        r = ngspice.prepare(root / d.name, d.text, {NETFILE: net}, cond)
        ngspice.run(r, d.outputs)
        return r.folder

    with ThreadPoolExecutor(JOBS) as ex:
        folders = list(ex.map(one, decks))
    return {d.name: f for d, f in zip(decks, folders)}


def _ac_runs(root: Path, window) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(f, V1 (n, 2 ports), V2 (n, 2 ports)): port voltages with port 1, then port 2 driven."""
    decks = [benches.ac_port_deck(_setup(), window, 1), benches.ac_port_deck(_setup(), window, 2)]
    runs = _run_all(root, decks)
    v = []
    for p in (1, 2):
        d = ngspice.read_wrdata(runs[f"ac{p}"] / f"ac{p}.txt")
        v.append(np.stack([d["v(rfin)"], d["v(rfout)"]], axis=1))
    f = np.real(ngspice.read_wrdata(runs["ac1"] / "ac1.txt")["frequency"])
    return f, v[0], v[1]


def _network_2v(f: np.ndarray, v1: np.ndarray, v2: np.ndarray) -> skrf.Network:
    """The rule used here: with a 1 V EMF through z0, S_k,port = 2 V_k - delta."""
    s = np.empty((len(f), 2, 2), complex)
    s[:, :, 0] = 2 * v1 - np.array([1, 0])
    s[:, :, 1] = 2 * v2 - np.array([0, 1])
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=SPEC.z0_ohm)


def _network_y(f: np.ndarray, v1: np.ndarray, v2: np.ndarray) -> skrf.Network:
    """scikit-rf's own Y -> S conversion from port voltages and currents (I into the DUT)."""
    z0 = SPEC.z0_ohm
    V = np.stack([v1, v2], axis=2)                       # V[:, port, excitation]
    I = np.stack([(np.array([1, 0]) - v1) / z0,          # driven port: (EMF - V)/z0
                  (np.array([0, 1]) - v2) / z0], axis=2)  # terminated port: -V/z0
    y = I @ np.linalg.inv(V)
    s = skrf.network.y2s(y, z0=z0)
    s = s.s if isinstance(s, skrf.Network) else s
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=z0)


@pytest.fixture(scope="module")
def sp_run(kit, tmp_path_factory) -> Path:
    root = tmp_path_factory.mktemp("sparams_sp")
    return _run_all(root, [benches.sp_deck(_setup(), SPEC.band, SPEC.stability)])["sp"]


def test_sp_equals_skrf_from_two_ac_runs(sp_run, tmp_path):
    band, _stab, _nf = read_sp(sp_run)
    f, v1, v2 = _ac_runs(tmp_path, SPEC.band)
    assert f == pytest.approx(band.f_hz, rel=1e-9)
    assert len(f) == SPEC.band.points
    for net in (_network_2v(f, v1, v2), _network_y(f, v1, v2)):
        for i in range(2):
            for j in range(2):
                err = np.max(np.abs(band.s[:, i, j] - net.s[:, i, j]))
                assert err < S_TOL, f"S{i + 1}{j + 1}: sp and scikit-rf differ by {err:.3g}"
    # the two scikit-rf networks agree with each other (the 2V - delta rule holds)
    assert np.max(np.abs(_network_2v(f, v1, v2).s - _network_y(f, v1, v2).s)) < S_TOL
    # sense: S21 and S12 are not swapped (the amplifier gains forward, isolates backward)
    assert np.all(np.abs(band.s[:, 1, 0]) > 3 * np.abs(band.s[:, 0, 1]))


def _assert_k_delta_match(sp: SParams, label: str) -> None:
    k, delta = k_delta(sp)
    net = skrf.Network(frequency=skrf.Frequency.from_f(sp.f_hz, unit="hz"), s=sp.s, z0=SPEC.z0_ohm)
    k_rf = net.stability
    det = np.abs(np.linalg.det(net.s))
    assert np.all(np.isfinite(k.y)), label
    assert np.max(np.abs(k.y - k_rf) / np.maximum(1.0, np.abs(k_rf))) < 1e-6, label
    assert np.max(np.abs(delta.y - det)) < 1e-6, label


def test_k_and_delta_equal_skrf_stability(sp_run, tmp_path):
    _band, stab, _nf = read_sp(sp_run)
    w = SPEC.stability
    assert len(stab.f_hz) == w.points
    assert stab.f_hz[0] == pytest.approx(w.f_low_hz, rel=1e-9)
    assert stab.f_hz[-1] == pytest.approx(w.f_high_hz, rel=1e-9)
    _assert_k_delta_match(stab, "sp data")
    # on independent data: the .ac runs over the same window give the same K and |Delta|
    f, v1, v2 = _ac_runs(tmp_path, w)
    ac = SParams(f, _network_2v(f, v1, v2).s)
    _assert_k_delta_match(ac, ".ac data")
    k_sp, d_sp = k_delta(stab)
    k_ac, d_ac = k_delta(ac)
    assert np.max(np.abs(k_sp.y - k_ac.y) / np.maximum(1.0, np.abs(k_ac.y))) < 1e-6
    assert np.max(np.abs(d_sp.y - d_ac.y)) < 1e-6


def test_k_delta_on_a_known_two_port():
    """A matched isolator-like two-port: K by hand, and the sense of |Delta|."""
    s = np.array([[[0.5, 0.1], [2.0, 0.2]]], complex)
    k, d = k_delta(SParams(np.array([1e9]), s))
    delta = 0.5 * 0.2 - 0.1 * 2.0                       # -0.1
    k_hand = (1 - 0.25 - 0.04 + delta ** 2) / (2 * 0.1 * 2.0)
    assert k.y[0] == pytest.approx(k_hand, rel=1e-12)   # 1.8
    assert d.y[0] == pytest.approx(0.1, rel=1e-12)


def test_noise_bench_nf_equals_sp_nf(sp_run, tmp_path):
    _band, _stab, nf_sp = read_sp(sp_run)
    run = _run_all(tmp_path, [benches.noise_deck(_setup(), SPEC.band)])["noise"]
    nf_t, nf_290 = nf_from_noise(run, TT.temp_c, SPEC.z0_ohm)
    assert nf_t.f_hz == pytest.approx(nf_sp.f_hz, rel=1e-9)
    diff = np.max(np.abs(nf_t.y - nf_sp.y))
    assert diff < 0.02, f"noise and sp NF differ by {diff:.4f} dB"
    # at 27 C the 290 K figure is a little higher (the source is warmer than 290 K)
    assert np.all(nf_290.y > nf_t.y)
    assert np.all(nf_290.y - nf_t.y < 0.3)


def test_nf_to_290k_hand_numbers():
    # at 290 K exactly nothing changes
    assert nf_to_290k(np.array([2.0]), 290.0 - 273.15)[0] == pytest.approx(2.0, rel=1e-12)
    # 27 C: F_T = 2 -> 1 + 1 * 300.15 / 290 = 2.035000
    assert nf_to_290k(np.array([2.0]), 27.0)[0] == pytest.approx(2.0350000, rel=1e-7)
    # 125 C: F_T = 4 (6.02 dB) -> 1 + 3 * 398.15 / 290 = 5.118793 (7.09 dB): a hot
    # circuit's own-temperature NF understates the 290 K figure by about 1 dB (NOTES.md)
    assert nf_to_290k(np.array([4.0]), 125.0)[0] == pytest.approx(5.1187931, rel=1e-7)
    # -40 C: F_T = 4 -> 1 + 3 * 233.15 / 290 = 3.411897: below the own-temperature figure
    assert nf_to_290k(np.array([4.0]), -40.0)[0] == pytest.approx(3.4118966, rel=1e-7)
    # F = 1 (noiseless) stays 1 at any temperature
    assert nf_to_290k(np.array([1.0]), 125.0)[0] == 1.0
