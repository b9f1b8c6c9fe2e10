"""Per-finger and merged extracted netlists side by side."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import netlist_compare  # noqa: E402

CONFIG = """[[cell]]
name = "nsh_core"
extracted = "build/merged/nsh_core.spice"

[spice]
options = "method=gear reltol=1e-4 noopiter"
"""


@pytest.fixture
def compare(tmp_path, monkeypatch):
    """netlist_compare writing into tmp_path from a small configuration there."""
    config = tmp_path / "noshold.toml"
    config.write_text(CONFIG)
    monkeypatch.setattr(netlist_compare, "CONFIG", config)
    monkeypatch.setattr(netlist_compare, "FOLDER", tmp_path / "compare")
    return config


def test_per_finger_copy_drops_the_key_and_sets_reltol(compare):
    text = netlist_compare.configuration("finger", "1e-6").read_text()
    assert "extracted" not in text
    assert "reltol=1e-6" in text and "reltol=1e-4" not in text


def test_merged_copy_keeps_the_key(compare):
    text = netlist_compare.configuration("merged", "1e-5").read_text()
    assert 'extracted = "build/merged/nsh_core.spice"' in text
    assert "reltol=1e-5" in text


def test_configuration_without_the_key_fails(compare):
    compare.write_text(CONFIG.replace('extracted = "build/merged/nsh_core.spice"\n', ""))
    with pytest.raises(netlist_compare.CompareError):
        netlist_compare.configuration("finger", "1e-4")


def test_figures_of_each_run_folder(tmp_path):
    for place, text in (("sfdr/tt", "sfdr_db = 78.1\nhd3_dbc = -78.1\n"),
                        ("trim_worst/tt_sample_1", "code_1 = 14\nnote: 101 readings\n")):
        folder = tmp_path / "spec" / place
        folder.mkdir(parents=True)
        name = "command.log" if "trim" in place else "post.log"
        (folder / name).write_text(text)
    found = netlist_compare.figures(tmp_path)
    assert found["spec/sfdr/tt"] == {"sfdr_db": "78.1", "hd3_dbc": "-78.1"}
    assert found["spec/trim_worst/tt_sample_1"] == {"code_1": "14"}


def test_a_run_that_printed_no_figure_fails(tmp_path):
    (tmp_path / "spec" / "sfdr" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "sfdr" / "tt" / "run.log").write_text("sfdr_db = 1\n")
    with pytest.raises(netlist_compare.CompareError):
        netlist_compare.figures(tmp_path)
