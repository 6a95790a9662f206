"""The kit's full DRC deck, measured here, is the rule list the sign-off gate holds records to.

(a) The kit's runner alone (run_drc.py, called here with its own command line: density
    off, the antenna deck on, nothing else named) on a layout of one Metal1 box reports
    exactly the rules of heron/kit_drc_rules.txt (893, 31 antenna rules): the list is the
    kit's, not one the product's DRC step chose.
(b) A copy of the product with a deliberate test bug (tests/cases/drc_groups_off.patch:
    the DRC step passes --no_offgrid --no_angle) reports zero items on the same layout
    over fewer rules; the gate fails its record on rules_checked, and the unpatched
    product's record of the same layout passes.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from heron.deliverables import signoff_failure
from heron.kit import kit_env
from heron.signoff import FULL_DECK_FILE, drc_record, full_deck_rules, read_drc_report, run_drc

TOP = "onebox"


@pytest.fixture(scope="module")
def one_box(tmp_path_factory) -> Path:
    """A layout of one 1 um x 1 um Metal1 box (no rule item on it)."""
    gds = tmp_path_factory.mktemp("onebox") / f"{TOP}.gds"
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell(TOP).shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(gds))
    return gds


def test_the_kit_runner_reports_exactly_the_listed_rules(kit, one_box, tmp_path):
    script = kit / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert script.is_file(), f"{script} missing: the kit is incomplete"
    assert shutil.which("klayout"), "the kit's runner needs the klayout executable on PATH"
    run = tmp_path / "run"
    proc = subprocess.run([sys.executable, str(script), f"--path={one_box}", f"--run_dir={run}",
                           f"--topcell={TOP}", "--no_density", "--antenna", "--density_thr=1"],
                          env=kit_env(), capture_output=True, text=True)
    reports = list(run.glob("*_full.lyrdb"))
    assert proc.returncode == 0 and len(reports) == 1, proc.stdout[-2000:] + proc.stderr[-2000:]
    cats, items = read_drc_report(reports[0])
    assert items == {}
    listed = full_deck_rules()
    measured = tmp_path / "measured.txt"
    measured.write_text("\n".join(cats) + "\n")
    assert len(cats) == len(set(cats))
    assert sorted(cats) == sorted(listed), (
        f"the kit's full deck now has {len(cats)} rules ({measured}), {FULL_DECK_FILE} lists "
        f"{len(listed)}: new {sorted(set(cats) - set(listed))[:10]}, gone "
        f"{sorted(set(listed) - set(cats))[:10]}; if the kit changed, put the measured list under "
        f"the file's head and re-run the DRC of every block")
    assert len(listed) == 893 and sum(r.startswith("Ant.") for r in listed) == 31


def test_the_product_record_of_the_layout_passes(kit, one_box, tmp_path):
    rec = drc_record(run_drc(one_box, tmp_path / "run", TOP))
    assert signoff_failure("drc", rec, "product") is None, rec


def test_a_copy_with_rule_groups_off_fails_the_gate(kit, one_box, tmp_path):
    """The deliberate test bug runs in a copy; the product's gate judges the copy's record."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "heron", copy / "heron", ignore=shutil.ignore_patterns("__pycache__"))
    patch = CASES / "drc_groups_off.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["git", "apply", str(patch)], cwd=copy,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"{patch} no longer applies to heron/signoff.py: {r.stderr}"
    assert "--no_offgrid" in (copy / "heron" / "signoff.py").read_text()
    code = ("import json, sys; from pathlib import Path; from heron import signoff as s; "
            "print(json.dumps(s.drc_record(s.run_drc(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]))))")
    env = dict(os.environ, PYTHONPATH=str(copy))
    out = subprocess.run([sys.executable, "-c", code, str(one_box), str(tmp_path / "run"), TOP],
                         cwd=copy, env=env, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr[-3000:]
    rec = json.loads(out.stdout.strip().splitlines()[-1])
    assert rec["violations"] == 0 and rec["rules_checked"] < len(full_deck_rules())
    why = signoff_failure("drc", rec, "copy/drc.json")
    assert why is not None and "field rules_checked is" in why and f"has {len(full_deck_rules())} rules" in why
