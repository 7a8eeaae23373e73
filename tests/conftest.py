# ==============================================================================
# conftest.py    Synthetic raw files for the code tests
# ==============================================================================

import runpy
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True, scope="session")
def synthetic_runs():
    # The raw files are written afresh from their generator, never committed.
    runpy.run_path(str(CASES / "make_cases.py"), run_name="__main__")
