"""Fingers of an extracted netlist merged per schematic instance."""

import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases", "merge")
SCHEMATIC = os.path.join(CASES, "schematic.sp")
RELATIVE = 1e-9


def script():
    """The script as a module, loaded from its path: layout/ also holds noshold.py, the macro's
    layout, which would hide the package noshold on the import path."""
    spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(netlist, cell, tmp_path, schematic=SCHEMATIC):
    output = tmp_path / f"{cell}.spice"
    result = subprocess.run(
        [sys.executable, SCRIPT, os.path.join(CASES, netlist), schematic, str(output),
         "--cell", cell], capture_output=True, text=True)
    return result, output


def merged(netlist, cell, tmp_path):
    result, output = run(netlist, cell, tmp_path)
    assert result.returncode == 0, result.stderr
    return result, output.read_text().splitlines()


def devices(lines):
    """Instance name to nodes, model and parameters of each x line."""
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            nodes = [token for token in tokens[1:] if "=" not in token]
            found[tokens[0]] = (nodes, parameters)
    return found


def value(text):
    scale = {"u": 1e-6, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def assert_sums(parameters, expected):
    for key, number in expected.items():
        assert value(parameters[key]) == pytest.approx(number, rel=RELATIVE), key


# three fingers, alternating drain and source, in both orientations
@pytest.mark.parametrize("cell, nodes, sums", [
    ("pair", ["d", "g", "s", "b", "sg13_lv_nmos"],
     {"w": 3e-6, "ad": 1.0e-12, "as": 1.1e-12, "pd": 10.3e-6, "ps": 11.3e-6}),
    ("pair_reversed", ["s", "g", "d", "b", "sg13_lv_nmos"],
     {"w": 3e-6, "ad": 1.1e-12, "as": 1.0e-12, "pd": 11.3e-6, "ps": 10.3e-6}),
])
def test_three_fingers_merge_into_one(cell, nodes, sums, tmp_path):
    result, lines = merged(f"{cell}.spice", cell, tmp_path)
    found = devices(lines)
    assert list(found) == ["xm1"]
    written, parameters = found["xm1"]
    assert written == nodes
    assert parameters["ng"] == "3"
    assert value(parameters["l"]) == pytest.approx(0.13e-6)
    assert parameters["pre_layout"] == "0"
    assert_sums(parameters, sums)
    assert "3 MOS fingers into 1 devices" in result.stdout


def test_two_instances_on_the_same_nets_stay_two(tmp_path):
    _, lines = merged("units.spice", "units", tmp_path)
    found = devices(lines)
    assert sorted(found) == ["xu1", "xu2"]
    for name in found:
        nodes, parameters = found[name]
        assert nodes == ["out", "g", "vss", "vss", "sg13_lv_nmos"]
        assert parameters["ng"] == "2"
        assert_sums(parameters, {"w": 2e-6, "ad": 0.4e-12, "as": 0.4e-12})


def test_shorted_dummies_are_dropped(tmp_path):
    """Dummies with drain, gate, source and bulk on vss are left out, as netgen leaves them out
    for LVS, and the output says so; the units keep their fingers and the capacitors stay."""
    result, output = run("dummies.spice", "units", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    found = devices(lines)
    assert sorted(found) == ["xu1", "xu2"]
    for name in found:
        assert found[name][1]["ng"] == "2"
    assert not any(line.startswith(("X0 ", "X5 ")) for line in lines)
    assert "Cw0 out vss 3e-15" in lines
    assert "dropped 2 shorted dummies (drain, gate, source and bulk on one net: vss)" in result.stdout
    assert "4 MOS fingers into 2 devices" in result.stdout


def test_another_length_or_gate_stays_apart(tmp_path):
    _, lines = merged("apart.spice", "apart", tmp_path)
    found = devices(lines)
    assert sorted(found) == ["xa", "xg", "xl"]
    assert found["xa"][1]["ng"] == "2"
    assert value(found["xl"][1]["l"]) == pytest.approx(1e-6)
    assert found["xl"][1]["ng"] == "1"
    assert found["xg"][0][1] == "h"


def test_capacitors_and_other_lines_pass_unchanged(tmp_path):
    result, lines = merged("pair.spice", "pair", tmp_path)
    assert "Cw0 d s 1.5e-15" in lines
    assert "Cw1 d g 2.5e-16" in lines
    assert ".subckt pair d s g b" in lines
    assert lines[-1] == ".ends"
    assert "1.750 fF in Magic's netlist, 1.750 fF in the merged one" in result.stdout


def test_inner_nets_of_a_nested_cell(tmp_path):
    _, lines = merged("nested.spice", "nested", tmp_path)
    found = devices(lines)
    assert sorted(found) == ["X3", "x1_xn", "x1_xp"]
    assert found["x1_xn"][0][:4] == ["x1_m", "in", "vss", "vss"]
    assert found["x1_xn"][1]["ng"] == "2"
    assert "X3 out vss cap_cmim l=5u w=5u" in lines
    assert "C0 x1_m vss 1.25e-15" in lines


# what stops the merge, with the line named; no netlist is left
@pytest.mark.parametrize("netlist, says", [
    ("garbled.spice", "garbled.spice:6: a MOS line needs four nodes before its model"),
    ("extra_finger.spice", "extra_finger.spice:8: finger X3 belongs to no schematic instance"),
    ("wide_finger.spice", "schematic instance xm1"),
    ("bad_number.spice", "bad_number.spice:3: '0.1pp' is not a number"),
])
def test_what_it_cannot_merge_stops_it(netlist, says, tmp_path):
    result, output = run(netlist, "pair", tmp_path)
    assert result.returncode == 1
    assert says in result.stderr
    assert not output.exists()


def test_a_dummy_with_its_gate_on_a_signal_stops_it(tmp_path):
    """Only a dummy with all four terminals on one net is dropped."""
    result, output = run("gate_dummy.spice", "units", tmp_path)
    assert result.returncode == 1
    assert "gate_dummy.spice:3: finger X0 belongs to no schematic instance" in result.stderr
    assert not output.exists()


def test_missing_netlist_or_cell_stops_it(tmp_path):
    result, output = run("no_such.spice", "pair", tmp_path)
    assert result.returncode == 1 and "no_such.spice" in result.stderr
    result, output = run("pair.spice", "no_such_cell", tmp_path)
    assert result.returncode == 1 and "no subcircuit no_such_cell" in result.stderr
    assert not output.exists()


def test_parameters_of_a_subcircuit_size_its_devices(tmp_path):
    """w={1u*s}: x1 at s=2 takes the 2 um finger, x2 at s={1+2} the 3 um one."""
    result, lines = merged("sized.spice", "sized", tmp_path)
    print(result.stdout)
    found = devices(lines)
    assert sorted(found) == ["x1_xn", "x2_xn"]
    assert found["x1_xn"][1]["w"] == "2u" and found["x1_xn"][1]["ng"] == "1"
    assert found["x2_xn"][1]["w"] == "3u" and found["x2_xn"][1]["ng"] == "1"


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("{0.5u*2}", 1e-6),
                                         ("{(2.0*s+0.68)*1u}", 6.68e-6), ("{-s/4}", -0.75)])
def test_expressions(text, value):
    merge_fingers = script()
    assert merge_fingers.evaluate(text, {"s": 3.0}, "case") == pytest.approx(value)


@pytest.mark.parametrize("text, says", [("{w*2}", "no parameter"), ("{s**2}", "can't evaluate"),
                                        ("{__import__('os')}", "can't evaluate"), ("{1/0}", "can't evaluate")])
def test_expressions_that_stop_it(text, says):
    merge_fingers = script()
    with pytest.raises(merge_fingers.MergeError, match=says):
        merge_fingers.evaluate(text, {"s": 3.0}, "case")
