"""Generated netlists against their generators."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trim_dac_netlist_is_its_generators_output():
    generator = load(ROOT / "ip/nsh_trimdac.py")
    assert (ROOT / "ip/nsh_trimdac.sp").read_text() == generator.netlist()


def test_trim_dac_has_31_separate_units():
    text = (ROOT / "ip/nsh_trimdac.sp").read_text()
    units = [line for line in text.splitlines() if line.startswith("xu")]
    assert len(units) == 31
    assert not any(" m=" in line for line in units)
