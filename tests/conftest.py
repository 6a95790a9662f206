"""Shared test set-up: the repository root on sys.path, and the kit check."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    """The kit's folder; a missing kit fails the test with 'nokit' (never a pass, never a skip)."""
    from heron.kit import NoKit, kit_root
    try:
        return kit_root()
    except NoKit as e:
        pytest.fail(str(e))


def inventory_without_records():
    """The committed inventory with no out-of-reach record in reach: for fake builds that test
    the gates themselves (a planted S21 miss stays a miss, whatever C's record holds)."""
    from dataclasses import replace

    from heron import flow
    from heron.deliverables import Reach
    inv = flow.load_inventory(flow.DELIVERABLES_FILE)
    return replace(inv, reach=Reach("tests/cases/reach/absent/{key}/record.toml", inv.reach.shown_by))


@pytest.fixture
def no_reach_records(monkeypatch):
    """The flow's steps read no out-of-reach record (see inventory_without_records)."""
    from heron import flow
    monkeypatch.setattr(flow, "inventory", inventory_without_records)
