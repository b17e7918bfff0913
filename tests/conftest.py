"""Puts benches/ (the measure module and the bench scripts) and tests/cases/ (the case generator)
on sys.path for the tests."""
import importlib
import os
import sys

import pytest

sys.dont_write_bytecode = True          # no __pycache__ beside the sources
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in (os.path.join(ROOT, "benches"), os.path.join(ROOT, "tests", "cases")):
    if folder not in sys.path:
        sys.path.insert(0, folder)


@pytest.fixture
def vco(monkeypatch, tmp_path):
    """benches/vco.py imported with the signoff environment pointed at an empty folder."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return importlib.import_module("vco")
