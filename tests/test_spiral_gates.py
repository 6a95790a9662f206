"""Every gate of the spirals' sign-off (heron/spirals.py judge) just inside and just past
its limit, on each side and of each kind, on made-up records (no simulator):

* windows (within): the model's L against the closed form (2 %), its Q at 4 GHz and
  self-resonance against the stated (10 %), its DC resistance against the squares
  counted on the drawing (2 %), high and low;
* maxima (at_most): the two-port's dB and degree differences (0.5 dB, 5 degrees);
* counts of zero: DRC items (the blocks' record gate), coil metal left in the extraction copy, models and
  inductors inside the extraction itself; counts of one: model instances per spiral;
* verdicts: LVS, a planted fault caught, a self-resonance found.
"""
from __future__ import annotations

import copy

import numpy as np
import pytest

from conftest import clean_drc_record, clean_lvs_record
from heron import spirals
from heron.measure import SParams

NAMES = ["l1", "l2"]


def _good() -> dict:
    s = {"l_model_nh": 1.40, "l_nh": 1.40, "r_dc_model_ohm": 1.8, "r_dc_drawn_ohm": 1.8, "q_4ghz_model": 8.0,
         "q_4ghz": 8.0, "f_srf_model_ghz": 35.0, "f_srf_ghz": 35.0}
    return {
        "drc": clean_drc_record(),
        "lvs": clean_lvs_record(coils=[{"name": "l1", "ok": True}, {"name": "l2", "ok": True}]),
        "extraction": {"coil_metal_left_um2": 0.0, "model_instances": {"l1": 1, "l2": 1}, "cut_subckt_models": {},
                       "cut_subckt_inductors": 0},
        "twoports": [{"ports": ["p1", "p2"], "max_db": 0.1, "max_deg": 1.0, "at_db": "S21", "at_deg": "S21"}],
        "spirals": [dict(s, name="l1"), dict(s, name="l2")],
        "faults": [{"fault": "l1_short", "caught": True, "evidence": "-"}],
    }


def _judge(edit) -> list[str]:
    out = copy.deepcopy(_good())
    edit(out)
    return spirals.judge(out, NAMES)


def test_healthy_record_passes():
    assert spirals.judge(_good(), NAMES) == []


@pytest.mark.parametrize("key,rel", [("l_model_nh", spirals.L_MODEL_REL), ("q_4ghz_model", spirals.Q_SRF_REL),
                                     ("f_srf_model_ghz", spirals.Q_SRF_REL), ("r_dc_model_ohm", spirals.R_DC_REL)])
@pytest.mark.parametrize("side", [+1, -1])
def test_window_gates(key, rel, side):
    ref = _good()["spirals"][0][key]

    def at(x):
        return lambda o: o["spirals"][0].__setitem__(key, ref * (1 + side * x))
    assert _judge(at(rel * 0.99)) == []
    fails = _judge(at(rel * 1.01))
    assert len(fails) == 1 and fails[0].startswith("l1:"), fails
    assert spirals.within(ref * (1 + side * rel * 0.99), ref, rel)
    assert not spirals.within(ref * (1 + side * rel * 1.01), ref, rel)
    assert not spirals.within(1.0, 0.0, rel)                 # no reference: never within


@pytest.mark.parametrize("key,limit", [("max_db", spirals.TWOPORT_DB), ("max_deg", spirals.TWOPORT_DEG)])
def test_twoport_maxima(key, limit):
    assert _judge(lambda o: o["twoports"][0].__setitem__(key, limit * 0.999)) == []
    assert _judge(lambda o: o["twoports"][0].__setitem__(key, limit)) == []
    fails = _judge(lambda o: o["twoports"][0].__setitem__(key, limit * 1.001))
    assert len(fails) == 1 and "two-port p1/p2" in fails[0]


def test_counts():
    assert len(_judge(lambda o: o["drc"].update(violations=1, by_rule={"M1.b": 1}))) == 1
    assert len(_judge(lambda o: o["drc"].__setitem__("violations", 1))) == 1      # by_rule counts none
    assert len(_judge(lambda o: o["drc"].__setitem__("rules_checked", 490))) == 1  # groups of the deck off
    assert len(_judge(lambda o: o["extraction"].__setitem__("coil_metal_left_um2", 0.001))) == 1
    assert len(_judge(lambda o: o["extraction"]["model_instances"].__setitem__("l2", 2))) == 1
    assert len(_judge(lambda o: o["extraction"]["model_instances"].pop("l2"))) == 1
    assert len(_judge(lambda o: o["extraction"].__setitem__("cut_subckt_models", {"l1": 1}))) == 1
    assert len(_judge(lambda o: o["extraction"].__setitem__("cut_subckt_inductors", 1))) == 1


def test_verdicts():
    assert len(_judge(lambda o: o["lvs"].update(match=False, reasons=["coil l1: ..."]))) == 1
    assert len(_judge(lambda o: o["lvs"]["coils"][1].__setitem__("ok", False))) == 1
    assert len(_judge(lambda o: o["lvs"].__setitem__("kit_match", False))) == 1
    assert len(_judge(lambda o: o["faults"][0].__setitem__("caught", False))) == 1
    fails = _judge(lambda o: o["spirals"][1].__setitem__("f_srf_model_ghz", None))
    assert len(fails) == 1 and fails[0].startswith("l2: model self-resonance None")


@pytest.mark.parametrize("big,small", [((1, 0), (0, 1)), ((0, 1), (1, 0)), ((0, 0), (1, 1)), ((1, 1), (0, 0))])
@pytest.mark.parametrize("k_big,k_small", [(1, 3), (3, 1)])
def test_twoport_difference_is_the_worst_over_every_sij_and_frequency(big, small, k_big, k_small):
    """The value the 0.5 dB and 5 degree gates judge: the largest difference over every S_ij
    and frequency. Every point differs a little (0.01 dB, 0.1 degree), one S_ij by 0.4 dB and
    3 degrees at one frequency, another by 0.2 dB and 1.5 degrees at another: in each order
    the worst is the 0.4 dB and 3 degrees, named where it is."""
    f = np.linspace(1e9, 5e9, 5)
    a = np.tile(np.array([[0.3 + 0.1j, 0.05j], [2.0 - 1.0j, 0.4]]), (len(f), 1, 1))

    def off(db, deg):
        return 10 ** (db / 20) * np.exp(1j * np.radians(deg))
    b = a * off(0.01, 0.1)
    b[k_big, big[0], big[1]] *= off(0.39, 2.9)
    b[k_small, small[0], small[1]] *= off(0.19, 1.4)
    where = f"S{big[0] + 1}{big[1] + 1} at {f[k_big] / 1e9:.3g} GHz"
    for x, y in ((a, b), (b, a)):
        d = spirals.compare_twoports(SParams(f, x), SParams(f, y))
        assert d.max_db == pytest.approx(0.4, abs=1e-9) and d.max_deg == pytest.approx(3.0, abs=1e-9), d
        assert d.at_db == d.at_deg == where, d
