"""The extracted-netlist reduction: exact bookkeeping on a small case, and on the
real extraction of lna_c it moves no S-parameter or NF by more than 0.1 dB."""
from __future__ import annotations

import numpy as np
import pytest

from conftest import ROOT
from heron import benches, flow, ngspice
from heron.measure import nf_from_noise, read_sp
from heron.pex_reduce import reduce_netlist, spice_number


def test_reduce_bookkeeping():
    net = """* t
.subckt top a b
X1 n1 g a a sg13_lv_nmos w=1u l=0.13u
R1 n1 n2 0.01
R2 n2 b 0.05
R3 n1 g 100
R4 n1 g 100
C1 n1 a 1f
C2 n2 a 2f
C3 g b 0.5f
.ends top
"""
    out, st = reduce_netlist(net, "top", r_short_ohm=0.1)
    body = [l for l in out.splitlines() if l and l[0] in "XRC"]
    # n1, n2 merge into the port b, which keeps its name; 100 || 100 = 50; 1f + 2f between b and a
    assert "X1 b g a a sg13_lv_nmos w=1u l=0.13u" in body
    rs = [l for l in body if l.startswith("R")]
    assert len(rs) == 1 and spice_number(rs[0].split()[3]) == pytest.approx(50)
    cs = {tuple(sorted(l.split()[1:3])): spice_number(l.split()[3]) for l in body if l.startswith("C")}
    assert cs[("a", "b")] == pytest.approx(3e-15) and cs[("b", "g")] == pytest.approx(0.5e-15)
    assert (st.nodes_before, st.nodes_after) == (5, 3)
    assert out.splitlines()[1] == ".subckt top a b"


def _sp_noise(tmp, netlist: str, spec, corner):
    setup = benches.BenchSetup("lna_c", "extracted", "lna_c.pex.spice", corner, spec.z0_ohm)
    out = {}
    for deck in (benches.sp_deck(setup, spec.band, spec.stability), benches.noise_deck(setup, spec.band)):
        r = ngspice.prepare(tmp / deck.name, deck.text, {"lna_c.pex.spice": netlist}, {})
        ngspice.run(r, deck.outputs)
    band, _, _ = read_sp(tmp / "sp")
    _, nf = nf_from_noise(tmp / "noise", corner.temp_c, spec.z0_ohm)
    return band, nf


def test_reduced_extraction_matches_the_full_one(kit, tmp_path):
    p = flow.paths("c")
    full = flow.full_pex_path(p.pex)
    if not (full.is_file() and p.pex.is_file()):
        pytest.fail(f"{full} or {p.pex} missing: run `make all` before the tests")
    s = flow.spec()
    tt = s.corner("tt")
    b_full, nf_full = _sp_noise(tmp_path / "full", full.read_text(), s, tt)
    b_red, nf_red = _sp_noise(tmp_path / "red", p.pex.read_text(), s, tt)
    db = lambda x: 20 * np.log10(np.abs(x))
    assert np.max(np.abs(db(b_full.s) - db(b_red.s))) < 0.1
    assert np.max(np.abs(nf_full.y - nf_red.y)) < 0.1


def test_readme_quotes_the_builds_reduction():
    """The README's node counts are the reduced netlist's own first line (written by
    heron/flow.py from the reduction's bookkeeping)."""
    import re
    p = flow.paths("c").pex
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make all` before the tests")
    head = p.read_text().splitlines()[0]
    m = re.search(r"R < ([\d.]+) ohm merged\): nodes (\d+) -> (\d+)", head)
    assert m, f"{p}: first line {head!r} does not state the reduction"
    assert float(m.group(1)) == flow.PEX_R_SHORT_OHM
    readme = " ".join((ROOT / "README.md").read_text().split())
    said = re.search(r"merges nodes joined by less than ([\d.]+) ohm and sums parallel elements "
                     r"\((\d+) nodes to (\d+) in the build", readme)
    assert said, "README.md: the extraction sentence (merges nodes ... N nodes to M) was not found"
    assert said.groups() == m.groups(), (f"README.md says {said.groups()}, the build's {p.name} says "
                                         f"{m.groups()}: quote the build (and its commit)")
