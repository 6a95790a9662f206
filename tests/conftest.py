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
