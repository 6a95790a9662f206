"""Every figure the flow reports has a named, independent cross-check.

REGISTRY lists, for every figure of a cell's record of figures.json (the fields of
heron.figures.Figures) and every key of its two-tone records ("twotone.<key>"), the
tests that hold it against a second method, a formula or another bench: the test
file, the test function, what it compares and the tolerance. The walking tests:

(1) the registry's figures are exactly the figures reported: heron.figures.ROW_FIELDS
    and the keys of every cell's record and two-tone record of build/c/figures.json
    (make test builds before pytest);
(2) every named test function exists in its file (read with ast, not imported);
(3) every named function asserts with a tolerance: a comparison (<, <=, >, >=), or a
    call of pytest.approx, abs, isclose or allclose inside an assert. A light,
    structural check: what each one compares is written beside it here.

Each figure's list holds at least one check tight enough to catch a factor of 2, a
swapped sense and a minimum taken for a maximum (or the wrong window): the reported
number recomputed from the run by a second reading (tests/test_crosscheck_built_figures.py),
and the bench's output held against another bench or a formula.
"""
from __future__ import annotations

import ast
import json
from typing import NamedTuple

import pytest

from conftest import ROOT
from heron import flow
from heron.figures import ROW_FIELDS


class Check(NamedTuple):
    file: str          # under tests/
    function: str
    compares: str      # the second method, formula or bench
    tolerance: str


BUILT = "test_crosscheck_built_figures.py"
SPARAMS = "test_crosscheck_sparams.py"
DC_WAKE = "test_crosscheck_dc_wakeup.py"
IOFF_AREA = "test_crosscheck_ioff_area.py"
NF_FORMULA = "test_crosscheck_nf_formula.py"
IIP3 = "test_iip3.py"

_SKRF_ROWS = Check(BUILT, "test_sparameter_rows_k_and_delta_by_scikit_rf",
                   "the reported figure against the run's sp output read with numpy into a scikit-rf Network: "
                   "the right S-parameter, its band minimum (S21) or maximum (S11, S22, S12), K the minimum of "
                   "Network.stability and |Delta| the maximum of |det S| over 0.1-20 GHz; every verification "
                   "cell of both views; the other sense and the transposed S-parameter shown to be told apart",
                   "1e-6 (dB for S)")
_SP_VS_AC = Check(SPARAMS, "test_sp_equals_skrf_from_two_ac_runs",
                  "sp's four S-parameters against two plain .ac runs (1 V EMF through z0 at each port), "
                  "by S = 2V - delta and by scikit-rf's Y-to-S; |S21| > 3 |S12| (the sense)",
                  "1e-6 on each complex S")

REGISTRY: dict[str, tuple[Check, ...]] = {
    "s21_db": (
        _SKRF_ROWS, _SP_VS_AC,
        Check(DC_WAKE, "test_wakeup_final_gain_equals_sp_s21_at_the_tone",
              "the wake-up transient's settled envelope gain against sp's S21 at the tone (another bench)",
              "0.3 dB"),
    ),
    "s11_db": (_SKRF_ROWS, _SP_VS_AC),
    "s22_db": (_SKRF_ROWS, _SP_VS_AC),
    "s12_db": (_SKRF_ROWS, _SP_VS_AC),
    "k_min": (
        _SKRF_ROWS,
        Check(SPARAMS, "test_k_and_delta_equal_skrf_stability",
              "heron.measure.k_delta against scikit-rf's Network.stability, on sp's data and on .ac runs' data",
              "1e-6 relative"),
        Check(SPARAMS, "test_k_delta_on_a_known_two_port", "K and |Delta| of a two-port worked by hand",
              "1e-12 relative"),
    ),
    "delta_max": (
        _SKRF_ROWS,
        Check(SPARAMS, "test_k_and_delta_equal_skrf_stability",
              "|Delta| against |det S| by numpy on scikit-rf's Network, on sp's and on .ac runs' data", "1e-6"),
        Check(SPARAMS, "test_k_delta_on_a_known_two_port", "|Delta| of a two-port worked by hand",
              "1e-12 relative"),
    ),
    "nf_db": (
        Check(BUILT, "test_nf_from_the_noise_run_referred_to_290_k_by_hand",
              "the reported figure against the noise run's input noise over 4kTz0, referred to 290 K by hand, "
              "its band maximum; every verification cell of both views", "1e-6 dB"),
        Check(NF_FORMULA, "test_noise_bench_nf_agrees_with_the_shunt_feedback_formula",
              "the noise bench against the shunt-feedback formula fed gm, gamma, RF, cc from separate runs",
              "(F-1) ratio within 1/1.25..1.25"),
        Check(SPARAMS, "test_noise_bench_nf_equals_sp_nf", "the noise bench's NF against sp's NF (another bench)",
              "0.02 dB"),
        Check(SPARAMS, "test_nf_to_290k_hand_numbers", "the 290 K referral against numbers worked by hand",
              "1e-7 relative"),
    ),
    "pdc_mw": (
        Check(BUILT, "test_wakeup_and_power_from_the_transient_by_iq_demodulation",
              "the reported op power against the wake-up transient's supply power over its final window, "
              "every verification cell of both views (another analysis)", "2 %"),
        Check(DC_WAKE, "test_op_power_equals_wakeup_final_supply_power",
              "op's DC power against the wake-up bench's final-window supply power, fresh runs at tt", "2 %"),
    ),
    "wakeup_ns": (
        Check(BUILT, "test_wakeup_and_power_from_the_transient_by_iq_demodulation",
              "the reported figure against the transient re-read here: I/Q demodulation on the simulator's "
              "points over one cycle, timed from the enable's half-supply crossing; every verification cell of "
              "both views",
              "2 ns"),
        Check(DC_WAKE, "test_read_wakeup_times_from_the_enable_edge",
              "the reader on a waveform with a known step time after a known enable edge", "one DFT window"),
    ),
    "iip3_dbm": (
        Check(IIP3, "test_c_iip3_against_p1db_of_the_same_view",
              "the reported IIP3 against P1dB + 9.6 dB from a single-tone sweep of the same view, every "
              "verification cell of the schematic and the typical cell of the extraction", "3 dB"),
        Check(IIP3, "test_decks_on_a_cubic_amplifier",
              "the two-tone decks on a memoryless cubic against its closed-form IIP3 and P1dB", "0.2 dB"),
        Check(IIP3, "test_iip3_of_a_cubic_is_the_closed_form", "the extrapolation against a cubic's closed form",
              "0.02 dB"),
    ),
    "ioff_ua": (
        Check(IOFF_AREA, "test_off_current_is_the_off_pair_leakage",
              "the block's off current against the off pair (mp, mn) simulated alone, every verification cell",
              "15 % (10 pA floor where the pair leaks picoamperes)"),
        Check(IOFF_AREA, "test_off_current_is_read_without_rshunt",
              "the reported figure equals the op run without rshunt; with it the shunts' current is "
              "bounded by N vdd / 1 Tohm", "1e-9 relative"),
    ),
    "area_mm2": (
        Check(IOFF_AREA, "test_area_against_the_mim_plates",
              "the layout's bounding box against the sum of the MIM plates", "1 .. 1.6 times the plates"),
    ),
    "twotone.points": (
        Check(IIP3, "test_line_powers_read_each_line_exactly",
              "each line's power from a waveform of known amplitudes (0.1 V into 50 ohm is -10 dBm)", "1e-6 dB"),
        Check(BUILT, "test_twotone_record_of_a_cubic_in_closed_form",
              "tones and IM3 lines of a cubic against a1 A + 9/4 a3 A^3 and 3/4 a3 A^3", "1e-6 dB"),
    ),
    "twotone.fund_slopes": (
        Check(BUILT, "test_twotone_record_of_a_cubic_in_closed_form",
              "the tones' slopes against the closed-form lines, compressing and expanding cubics", "1e-6 dB/dB"),
    ),
    "twotone.im3_slopes": (
        Check(BUILT, "test_twotone_record_of_a_cubic_in_closed_form",
              "the IM3 slopes against the closed-form lines", "1e-6 dB/dB"),
        Check(IIP3, "test_iip3_of_a_cubic_is_the_closed_form", "IM3 slopes of a cubic against 3", "0.01 dB/dB"),
    ),
    "twotone.iip3_side_dbm": (
        Check(BUILT, "test_twotone_record_of_a_cubic_in_closed_form",
              "each side's extrapolation against the closed-form lines", "1e-6 dB"),
        Check(IIP3, "test_iip3_reports_the_worse_product",
              "2 dB more IM3 on the high product gives that side 1 dB less (the sides not swapped)", "approx"),
    ),
    "twotone.iip3_dbm": (
        Check(IIP3, "test_iip3_of_a_cubic_is_the_closed_form", "the extrapolation against a cubic's closed form",
              "0.02 dB"),
        Check(BUILT, "test_twotone_record_of_a_cubic_in_closed_form",
              "the figure against the closed form, or refused", "1e-6 dB"),
    ),
    "twotone.refused": (
        Check(BUILT, "test_twotone_record_of_a_cubic_in_closed_form",
              "refused exactly when a closed-form slope leaves its window, naming the tones", "0.8-1.2 dB/dB"),
    ),
}


def _reported() -> set[str]:
    p = flow.paths("c").figures
    if not p.is_file():
        pytest.fail(f"{p} missing: run `make all` before the tests")
    doc = json.loads(p.read_text())
    keys = set(ROW_FIELDS)
    for cells in doc["views"].values():
        for rec in cells.values():
            keys |= set(rec)
    for cells in doc.get("twotone", {}).values():
        for rec in cells.values():
            keys |= {f"twotone.{k}" for k in rec}
    return keys


def test_every_reported_figure_has_a_cross_check():
    reported = _reported()
    assert reported >= {f"twotone.{k}" for k in ("points", "iip3_dbm")}       # the build has its records
    assert set(REGISTRY) == reported, (f"no cross-check: {sorted(reported - set(REGISTRY))}; "
                                       f"listed but not reported: {sorted(set(REGISTRY) - reported)}")
    assert all(REGISTRY[f] for f in REGISTRY)


def _functions(file: str) -> dict[str, ast.FunctionDef]:
    path = ROOT / "tests" / file
    assert path.is_file(), f"tests/{file} missing"
    tree = ast.parse(path.read_text(), filename=str(path))
    return {n.name: n for n in tree.body if isinstance(n, ast.FunctionDef)}


def _has_tolerance(fn: ast.FunctionDef) -> bool:
    for node in ast.walk(fn):
        if not isinstance(node, ast.Assert):
            continue
        for sub in ast.walk(node.test):
            if isinstance(sub, ast.Compare) and any(isinstance(op, (ast.Lt, ast.LtE, ast.Gt, ast.GtE))
                                                   for op in sub.ops):
                return True
            if isinstance(sub, ast.Call):
                f = sub.func
                name = f.attr if isinstance(f, ast.Attribute) else getattr(f, "id", "")
                if name in ("approx", "abs", "isclose", "allclose"):
                    return True
    return False


@pytest.mark.parametrize("figure", sorted(REGISTRY))
def test_each_named_check_exists_and_asserts_with_a_tolerance(figure):
    for c in REGISTRY[figure]:
        assert c.compares.strip() and c.tolerance.strip(), (figure, c)
        fns = _functions(c.file)
        assert c.function in fns, f"{figure}: tests/{c.file} has no {c.function}"
        assert c.function.startswith("test_"), (figure, c.function)
        assert _has_tolerance(fns[c.function]), f"{figure}: {c.file}::{c.function} asserts no tolerance"


def test_the_structural_check_tells_a_tolerance_from_none():
    yes = ast.parse("def test_a():\n    assert x == pytest.approx(1, abs=0.1)\n").body[0]
    also = ast.parse("def test_b():\n    assert abs(x - 1) <= 0.1\n").body[0]
    no = ast.parse("def test_c():\n    assert x == 1\n    y = abs(x) < 2\n").body[0]
    assert _has_tolerance(yes) and _has_tolerance(also) and not _has_tolerance(no)
