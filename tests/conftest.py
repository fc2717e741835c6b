import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)

import pytest

import make_cases


@pytest.fixture(scope="session")
def case():
    """Path of a waveform case by name, written afresh into tests/cases once a session."""
    make_cases.write_cases(CASES)
    return lambda name: os.path.join(CASES, name)
