"""Fixtures shared by the test files."""
from __future__ import annotations

import pytest

from ecdora.check import check
from ecdora.config import load_lab


@pytest.fixture(scope="session")
def checked():
    """checked(name) -> (lab, report): the lab's full sign-off (`ecdora check`), run once per test
    session and shared by every test that needs it (sign-off, domino tests, block)."""
    cache = {}

    def get(name: str):
        if name not in cache:
            lab = load_lab(name)
            cache[name] = lab, check(lab)
        return cache[name]
    return get
