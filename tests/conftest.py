# ──────────────────────────────────────────────────────────────
# conftest.py   shared fixtures of the LISFA tests
# ──────────────────────────────────────────────────────────────

import pytest

from lisfa.kits import get_kit


@pytest.fixture(scope="session")
def sky130():
    return get_kit("sky130")
