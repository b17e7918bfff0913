"""Puts benches/ (the measure module and the bench scripts) and tests/cases/ (the case generator)
on sys.path for the tests."""
import os
import sys

sys.dont_write_bytecode = True          # no __pycache__ beside the sources
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in (os.path.join(ROOT, "benches"), os.path.join(ROOT, "tests", "cases")):
    if folder not in sys.path:
        sys.path.insert(0, folder)
