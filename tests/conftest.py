"""Shared set-up of the short tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import spicerun  # noqa: E402


@pytest.fixture(autouse=True, scope="session")
def deck_store(tmp_path_factory):
    """Decks that the tests run are kept in a store of their own, not in the build's."""
    spicerun.DECKS = tmp_path_factory.mktemp("decks")
    yield spicerun.DECKS
