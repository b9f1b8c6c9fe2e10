"""Layout rules on typed-in layouts."""

import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")
with open(os.path.join(ROOT, "tests", "cases", "rules", "cases.json")) as handle:
    CASES = json.load(handle)
TOLERANCE = 0.005
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def draw(layout, cell, shapes):
    for layer, boxes in shapes.items():
        index = layout.layer(*CASES["layers"][layer])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def write_case(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nsh_core")
    if case.get("device"):
        draw(layout, top, CASES["device"])
    draw(layout, top, case.get("shapes", {}))
    for name, child in case.get("cells", {}).items():
        cell = layout.create_cell(name)
        draw(layout, cell, child["shapes"])
        for x, y in child["at"]:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    for name, shapes in case.get("tops", {}).items():
        draw(layout, layout.create_cell(name), shapes)
    layout.write(str(path))


def layout_file(case, tmp_path):
    path = tmp_path / f"{case['name']}.gds"
    kind = case.get("file", "gds")
    if kind == "missing":
        return path
    if kind == "text":
        path.write_text("this is a plain text file, not a layout\n")
        return path
    write_case(case, path)
    if kind == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    return path


def run_rules(path, args):
    result = subprocess.run([sys.executable, RULES, str(path), *args],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    stray = [line for line in result.stderr.splitlines() if FIGURE.match(line)]
    return result, figures, stray


@pytest.mark.parametrize("case", CASES["cases"], ids=[case["name"] for case in CASES["cases"]])
def test_case(case, tmp_path):
    path = layout_file(case, tmp_path)
    result, figures, stray = run_rules(path, case.get("args", []))
    output = result.stdout + result.stderr
    assert result.returncode == case["exit"], output
    assert not stray, output
    assert sorted(figures) == sorted(case["margins"]), output
    for name, expect in case["margins"].items():
        assert figures[name] == pytest.approx(expect, abs=TOLERANCE), output
    for text in case.get("says", []):
        assert text in output, output
    for text in case.get("warns", []):
        assert text in result.stderr, output
