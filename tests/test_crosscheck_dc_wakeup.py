"""DC power, off current and wake-up of block C cross-checked between benches, and the reader on made-up data.

Real ngspice runs of the schematic netlist at the tt corner (op, sp, wakeup),
one folder per run:

(a) DC power from the `op` bench equals the supply power averaged over the
    final window of the `wakeup` transient (a different analysis of the same
    bias: a factor of 2 or a wrong supply sense shows at once) within 2 %.
(b) the final envelope gain of the wake-up bench equals sp's S21 at the tone
    frequency within 0.3 dB (a factor of 2 is 6 dB; a swapped enable edge
    leaves the final gain at the off gain, about 8 dB lower).
(c) heron.measure.envelope_s21_db and read_wakeup on a tran.txt written here
    with numpy: a tone whose amplitude steps up a known time after a known
    enable edge gives that time within one DFT window; an enable that changes
    nothing, or a falling edge, gives no wake-up time.
(d) the off-state supply current is more than 1000x below the on-state one.
(e) rshunt (heron/benches.py): the benches of the enabled block carry 1 Tohm from
    every node to ground, the wake-up bench does not. At the build's slowest
    extracted wake-up cell (build/c/figures.json), sp and noise rerun here without
    it read every S-parameter and the NF within 0.001 dB of the build's runs with
    it; the build's wake-up deck has none.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from heron import benches, ngspice
from heron.blocks.lna_c import LnaC
from heron.measure import (CYCLES_PER_WINDOW, SAMPLES_PER_CYCLE, envelope_s21_db, read_op,
                           read_sp, read_wakeup)
from heron.simulate import BenchConditions
from heron.spec import load_spec

SPEC = load_spec(ROOT / "spec" / "spec.toml")
TT = SPEC.corner("tt")
BLOCK = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
NETFILE = f"{BLOCK.name}.spice"
JOBS = 2                       # parallel ngspice runs, one thread each (project cap: 4)
W = SPEC.wakeup
EMF = benches.tone_amplitude_v(W.tone_dbm, SPEC.z0_ohm)
DFT_WINDOW_S = CYCLES_PER_WINDOW / W.tone_hz


@pytest.fixture(scope="module")
def runs(kit, tmp_path_factory) -> dict[str, Path]:
    root = tmp_path_factory.mktemp("dc_wakeup")
    setup = benches.BenchSetup(BLOCK.name, "schematic", NETFILE, TT, SPEC.z0_ohm)
    decks = [benches.wakeup_deck(setup, SPEC), benches.op_deck(setup),
             benches.sp_deck(setup, SPEC.band, SPEC.stability)]
    net = BLOCK.spice()

    def one(d: benches.Deck) -> Path:
        cond = BenchConditions(BLOCK.name, "schematic", d.name, TT, SPEC.z0_ohm)
        return ngspice.run(ngspice.prepare(root / d.name, d.text, {NETFILE: net}, cond), d.outputs).folder

    with ThreadPoolExecutor(JOBS) as ex:             # the transient first: it is the long one
        folders = list(ex.map(one, decks))
    return {d.name: f for d, f in zip(decks, folders)}


def test_op_power_equals_wakeup_final_supply_power(runs):
    op = read_op(runs["op"], TT.vdd_v)
    wk = read_wakeup(runs["wakeup"], SPEC, TT.vdd_v)
    print(f"pdc op {op.pdc_w * 1e3:.4f} mW, wakeup final window {wk.pavg_w * 1e3:.4f} mW")
    assert op.pdc_w > 0 and wk.pavg_w > 0                      # drawn from the supply, not into it
    assert wk.pavg_w == pytest.approx(op.pdc_w, rel=0.02)


def test_wakeup_final_gain_equals_sp_s21_at_the_tone(runs):
    band, _stab, _nf = read_sp(runs["sp"])
    s21 = band.db(2, 1)
    assert s21.f_hz[0] <= W.tone_hz <= s21.f_hz[-1], "tone outside the band: nothing to interpolate"
    s21_tone = float(np.interp(W.tone_hz, s21.f_hz, s21.y))
    wk = read_wakeup(runs["wakeup"], SPEC, TT.vdd_v)
    print(f"S21 at {W.tone_hz / 1e9:g} GHz: sp {s21_tone:.3f} dB, wake-up final {wk.final_s21_db:.3f} dB, "
          f"off {wk.off_s21_db:.3f} dB, wake-up {wk.wakeup_s and wk.wakeup_s * 1e9} ns")
    assert wk.final_s21_db == pytest.approx(s21_tone, abs=0.3)
    # the edge rises: gain before the edge is well below the final gain
    assert wk.off_s21_db < wk.final_s21_db - 3.0
    # the enable crosses half supply half-way up its ramp
    assert wk.t_half_s == pytest.approx(W.t_enable_s + W.t_rise_s / 2, abs=W.t_step_s)


def test_off_current_far_below_on_current(runs):
    op = read_op(runs["op"], TT.vdd_v)
    print(f"idd on {op.idd_on_a * 1e3:.4f} mA, off {op.idd_off_a * 1e9:.3f} nA")
    assert op.idd_on_a > 0
    assert abs(op.idd_off_a) * 1000 < op.idd_on_a


# ---- the reader on made-up waveforms -----------------------------------------------

G_OFF_DB, G_ON_DB = -20.0, 10.0
I_OFF_A, I_ON_A = 5e-9, 3e-3
# the envelope resamples the 5 ps waveform linearly onto 32 points per cycle: a tone
# sampled 54 times per cycle loses about 0.01 dB that way
GAIN_TOL_DB = 0.02


def _write_tran(folder: Path, t_edge: float, t_wake: float | None, rising: bool = True,
                g_off: float = G_OFF_DB, g_on: float = G_ON_DB) -> Path:
    """tran.txt as wrdata writes it: an enable ramp starting at t_edge (rising or falling),
    a tone whose gain steps from g_off to g_on t_wake after the enable's half-supply crossing
    (None: never), and a supply current stepping with the gain."""
    vdd = TT.vdd_v
    t = np.arange(0.0, W.t_stop_s + W.t_step_s / 2, W.t_step_s)
    ramp = np.clip((t - t_edge) / W.t_rise_s, 0.0, 1.0)
    en = vdd * (ramp if rising else 1.0 - ramp)
    t_half = t_edge + W.t_rise_s / 2
    on = np.zeros_like(t, bool) if t_wake is None else t >= t_half + t_wake
    gain_db = np.where(on, g_on, g_off)
    v = 10 ** (gain_db / 20) * EMF / 2 * np.sin(2 * np.pi * W.tone_hz * t)
    idd = np.where(on, I_ON_A, I_OFF_A)
    folder.mkdir(parents=True, exist_ok=True)
    head = "".join(f" {n:<15}" for n in ("time", "v(rfout)", "v(en)", "idd"))
    np.savetxt(folder / "tran.txt", np.column_stack([t, v, en, idd]), fmt=" %.8e", header=head,
               comments="")
    return folder


def test_envelope_reads_gain_and_step_time():
    f = W.tone_hz
    t = np.arange(0.0, 40e-9, W.t_step_s)
    amp = 10 ** (G_ON_DB / 20) * EMF / 2
    tc, g = envelope_s21_db(t, amp * np.sin(2 * np.pi * f * t + 0.3), f, EMF)
    assert np.max(np.abs(g - G_ON_DB)) < GAIN_TOL_DB                 # the gain, at any phase
    _, g2 = envelope_s21_db(t, 2 * amp * np.sin(2 * np.pi * f * t + 0.3), f, EMF)
    assert np.median(g2) - np.median(g) == pytest.approx(20 * np.log10(2), abs=1e-6)
    # a step of the amplitude at t_s: the linear envelope crosses half-way at the window centre
    t_s = 17.3e-9
    a = np.where(t >= t_s, amp, 0.1 * amp)
    tc, g = envelope_s21_db(t, a * np.sin(2 * np.pi * f * t), f, EMF)
    lin = 10 ** (g / 20) * EMF / 2
    k = int(np.argmax(lin >= 0.55 * amp))
    t_cross = float(np.interp(0.55 * amp, lin[k - 1:k + 1], tc[k - 1:k + 1]))
    assert t_cross == pytest.approx(t_s, abs=2 / (SAMPLES_PER_CYCLE * f))


@pytest.mark.parametrize("t_edge", [W.t_enable_s, W.t_enable_s + 20e-9])
def test_read_wakeup_times_from_the_enable_edge(tmp_path, t_edge):
    """The wake-up time counts from the enable's half-supply crossing in the waveform,
    not from t = 0 nor from the spec's nominal edge."""
    t_wake = 50e-9
    wk = read_wakeup(_write_tran(tmp_path, t_edge, t_wake), SPEC, TT.vdd_v)
    assert wk.t_half_s == pytest.approx(t_edge + W.t_rise_s / 2, abs=W.t_step_s)
    assert wk.wakeup_s is not None
    assert abs(wk.wakeup_s - t_wake) <= DFT_WINDOW_S, (wk.wakeup_s, t_wake)
    assert wk.final_s21_db == pytest.approx(G_ON_DB, abs=GAIN_TOL_DB)
    assert wk.off_s21_db == pytest.approx(G_OFF_DB, abs=GAIN_TOL_DB)
    assert wk.pavg_w == pytest.approx(TT.vdd_v * I_ON_A, rel=1e-9)


def test_read_wakeup_instant_wake_is_zero(tmp_path):
    wk = read_wakeup(_write_tran(tmp_path, W.t_enable_s, 0.0), SPEC, TT.vdd_v)
    assert wk.wakeup_s is not None and 0.0 <= wk.wakeup_s <= DFT_WINDOW_S


def test_read_wakeup_enable_that_changes_nothing_is_none(tmp_path):
    wk = read_wakeup(_write_tran(tmp_path, W.t_enable_s, None, g_off=G_ON_DB), SPEC, TT.vdd_v)
    assert wk.final_s21_db == pytest.approx(wk.off_s21_db, abs=GAIN_TOL_DB)
    assert wk.wakeup_s is None


def test_read_wakeup_falling_edge_is_none(tmp_path):
    """A swapped enable sense: the block starts on and the edge turns it off."""
    wk = read_wakeup(_write_tran(tmp_path, W.t_enable_s, 50e-9, rising=False, g_off=G_ON_DB,
                                 g_on=G_OFF_DB), SPEC, TT.vdd_v)
    assert wk.wakeup_s is None


def test_read_wakeup_still_settling_at_the_end_is_none(tmp_path):
    """A block that wakes inside the final window has not settled within the bench."""
    late = W.t_stop_s - W.t_enable_s - W.final_window_s / 2
    wk = read_wakeup(_write_tran(tmp_path, W.t_enable_s, late), SPEC, TT.vdd_v)
    assert wk.wakeup_s is None


# ---- (e) where rshunt stays, it moves no figure ------------------------------------

def test_rshunt_moves_no_figure_of_the_enabled_benches(kit, tmp_path):
    import json
    from heron import flow
    p = flow.paths("c")
    if not p.figures.is_file():
        pytest.fail(f"{p.figures} missing: run `make all` before the tests")
    ext = json.loads(p.figures.read_text())["views"]["extracted"]
    wakes = {c: f["wakeup_ns"] for c, f in ext.items() if f.get("wakeup_ns") is not None}
    assert wakes, f"{p.figures}: no extracted wake-up figure"
    # the off state matters most where the block wakes slowest (the coldest, slowest cell)
    cell = max(wakes, key=wakes.get)
    run = p.runs / "extracted" / cell
    assert "rshunt" not in (run / "wakeup" / "deck.sp").read_text().replace("* no rshunt:", "")
    net = f"{BLOCK.name}.pex.spice"
    c = SPEC.box.cell(cell)
    got = {}
    for bench, outs in (("sp", ("band.txt",)), ("noise", ("noise.txt",))):
        deck = (run / bench / "deck.sp").read_text()
        assert ".option rshunt=1e12\n" in deck, f"{run / bench}: the build's deck has no rshunt"
        r = ngspice.run(ngspice.prepare(tmp_path / bench, deck.replace(".option rshunt=1e12\n", ""),
                                        {net: (run / bench / net).read_text()}, {}), outs)
        got[bench] = r.folder
    db = lambda x: 20 * np.log10(np.abs(x))
    with_, without = read_sp(run / "sp")[0], read_sp(got["sp"])[0]
    assert np.max(np.abs(db(with_.s) - db(without.s))) < 1e-3
    from heron.measure import nf_from_noise
    nf_with = nf_from_noise(run / "noise", c.temp_c, SPEC.z0_ohm)[1].y
    nf_without = nf_from_noise(got["noise"], c.temp_c, SPEC.z0_ohm)[1].y
    assert np.max(np.abs(nf_with - nf_without)) < 1e-3
    print(f"{cell}: S max {np.max(np.abs(db(with_.s) - db(without.s))):.2e} dB, "
          f"NF max {np.max(np.abs(nf_with - nf_without)):.2e} dB apart with and without rshunt")
