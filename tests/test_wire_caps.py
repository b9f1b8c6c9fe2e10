"""Capacitance of the wires between blocks, read from extracted netlists."""

from pathlib import Path

import pytest

from tools import wire_caps

CASES = Path(__file__).resolve().parent / "cases" / "wires"


def run(macro="macro.spice"):
    return wire_caps.wires(CASES / macro, [CASES / "left.spice", CASES / "right.spice"],
                           CASES / "schematic.sp")


def test_wire_is_macro_less_blocks():
    """phi1: 27 + 1 + 1 fF in the macro, 2 + 1 + 4 fF in its blocks, so 22 fF of wire."""
    found = run()
    total, inside = found["phi1"]
    print(f"phi1 macro {total * 1e15:.3f} fF, blocks {inside * 1e15:.3f} fF")
    assert total == pytest.approx(29e-15)
    assert inside == pytest.approx(7e-15)
    total, inside = found["outp"]
    assert (total - inside) == pytest.approx(6e-15)


def test_inner_nets_are_not_wires():
    """A block's own net (inner) is no line between blocks."""
    assert "inner" not in run() and "xl_inner" not in run()


def test_garbled_value_stops():
    with pytest.raises(wire_caps.WireError, match="not a number"):
        run("garbled.spice")


def test_missing_block_stops(tmp_path):
    with pytest.raises(wire_caps.WireError, match="no extracted netlist of right"):
        wire_caps.wires(CASES / "macro.spice", [CASES / "left.spice"], CASES / "schematic.sp")


def test_command_reports_budgets(capsys):
    """The command prints each net with its budget, and fails when one is missed (phi1 is within
    30 fF, outp's 6 fF is within 20 fF, and there is no outn to pair with)."""
    code = wire_caps.main([str(CASES / "macro.spice"), str(CASES / "left.spice"),
                           str(CASES / "right.spice"), "--schematic", str(CASES / "schematic.sp")])
    out = capsys.readouterr()
    print(out.out, out.err)
    assert "phi1" in out.out and "within" in out.out
    assert code == 1
