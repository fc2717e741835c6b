import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pytest

import make_cases


@pytest.fixture(scope="session")
def case(tmp_path_factory):
    """Path of a waveform case by name: make_cases writes them all once a session."""
    folder = tmp_path_factory.mktemp("cases")
    make_cases.write_cases(str(folder))
    return lambda name: str(folder / name)
