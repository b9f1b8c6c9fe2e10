"""Import path and shared fixtures of the tests."""

import os
import sys

import pytest

# tests import noshold as `python3 -m pytest` from the root does
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, empty header and netlist in tmp_path."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path
