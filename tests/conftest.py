"""Shared fixtures of the tests"""

import shutil
from pathlib import Path

import pytest

RUNNER_CASES = Path(__file__).resolve().parent / "cases" / "runner"


@pytest.fixture
def include(tmp_path):
    """Copy the divider's lower resistor into tmp_path."""
    path = tmp_path / "models" / "divider.inc"
    path.parent.mkdir()
    shutil.copy(RUNNER_CASES / "divider.inc", path)
    return path
