"""Test path set-up and shared fixtures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))


@pytest.fixture
def say(capsys):
    def write(message):
        with capsys.disabled():
            print(f"\n    {message}", end="", flush=True)
    return write
