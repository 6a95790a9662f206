"""Hand analysis: Friis example of the noise-cancelling paper, the NF formula's limits, gate resistance."""
from __future__ import annotations

import pytest

from conftest import ROOT
from heron.blocks.lna_c import LnaC
from heron.hand import (RSH_GATPOLY_OHM_SQ, db10, friis, gate_resistance_ohm, nf_matched_form,
                        nf_shunt_feedback)


def test_friis_example_of_the_noise_cancelling_paper():
    # Zhao et al. 2020, section 2.2: 1.995 and 7.943 with a gain of 100 give 2.064, about 3.15 dB
    f = friis(1.995, 7.943, 100.0)
    assert f == pytest.approx(2.064, abs=5e-4)
    assert db10(f) == pytest.approx(3.15, abs=0.005)


def test_feedback_nf_reduces_to_the_specifications_form():
    # gm = 1/Rs and RF >> Rs: Av = RF/Rs and F -> 1 + 4/Av + gamma
    for av in (50, 100, 200):
        for gamma in (0.67, 1.0, 1.5):
            general = nf_shunt_feedback(1 / 50, av * 50, 50, gamma)
            assert general - 1 == pytest.approx(nf_matched_form(av, gamma) - 1, rel=0.12)
    # and is not fooled by a factor of 2 in F - 1
    assert nf_shunt_feedback(1 / 50, 5000, 50, 1.0) - 1 < 0.6 * 2 * (nf_matched_form(100, 1.0) - 1)


def test_gate_resistance_of_c_is_negligible():
    """rfmode=0 leaves Rg out; the strapped fingers of mn || mp stay under 1 ohm (< 0.1 dB)."""
    b = LnaC.from_file(ROOT / "spec" / "sizing_c.toml")
    rg = []
    for name in ("mn", "mp"):
        z = b.sizing[name]
        rg.append(gate_resistance_ohm(RSH_GATPOLY_OHM_SQ, z.finger_w_um, z.l_um, z.ng))
    parallel = 1 / sum(1 / r for r in rg)
    assert parallel < 1.0
    assert db10(1 + parallel / 50) < 0.1
