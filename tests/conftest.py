# ---------------------------------------------------------------------------
# conftest.py  fixtures shared by the tests that run ngspice
# ---------------------------------------------------------------------------
import shutil

import pytest


@pytest.fixture(scope="session")
def ngspice():
    """Path of ngspice; a test that needs it fails, never skips, without it."""
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so the decks of this test cannot be run")
    return path
