# ----------------------------------------------------------------------------
# conftest.py    Shared paths for the measurement tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES
