"""Placement of the trim DAC's unit array."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import nsh_trimdac as dac                        # noqa: E402

BITS = range(5)
TOLERANCE = 1e-9


def positions(entry):
    """The (x, y) of each slot that holds entry, in um."""
    return [(dac.column_centre(column), dac.row_centre(row))
            for column, row, found in dac.slots() if found == entry]


def centre():
    everything = [(dac.column_centre(column), dac.row_centre(row)) for column, row, _ in dac.slots()]
    return (sum(x for x, _ in everything) / len(everything),
            sum(y for _, y in everything) / len(everything))


def group(bit):
    """A bit's units; bit 0's single unit comes with the dummy unit it is paired with."""
    units = positions(str(bit))
    return units + positions(dac.DUMMY) if bit == 0 else units


def test_array_is_four_by_eight():
    rows = [line.split() for line in dac.PLACEMENT]
    print(f"{len(rows)} rows of {[len(row) for row in rows]} slots")
    assert len(rows) == 8 and all(len(row) == dac.COLUMNS == 4 for row in rows)
    assert {entry for row in rows for entry in row} == {"0", "1", "2", "3", "4", dac.DUMMY}


@pytest.mark.parametrize("bit", BITS)
def test_each_bit_has_its_count(bit):
    units = positions(str(bit))
    print(f"bit {bit}: {len(units)} units")
    assert len(units) == 2 ** bit


def test_one_dummy_unit():
    assert len(positions(dac.DUMMY)) == 1


def test_array_centre_on_the_centre_line():
    x, y = centre()
    print(f"array centre ({x:.4f}, {y:.4f}) um")
    assert abs(x) < TOLERANCE


@pytest.mark.parametrize("bit", BITS)
def test_centroid_is_the_array_centre(bit):
    units = group(bit)
    x = sum(x for x, _ in units) / len(units)
    y = sum(y for _, y in units) / len(units)
    cx, cy = centre()
    print(f"bit {bit}{' with the dummy unit' if bit == 0 else ''}: centroid ({x:.4f}, {y:.4f}) um")
    assert x == pytest.approx(cx, abs=TOLERANCE)
    assert y == pytest.approx(cy, abs=TOLERANCE)


@pytest.mark.parametrize("gradient", [(1e-3, 0.0), (0.0, 1e-3), (-2e-3, 5e-3)])
@pytest.mark.parametrize("bit", BITS)
def test_linear_gradient_cancels(bit, gradient):
    """Each unit's current scaled by 1 + gx (x - cx) + gy (y - cy): a bit's units sum to their
    count (bit 0 with its dummy unit, whose current goes nowhere, counted as a unit)."""
    gx, gy = gradient
    cx, cy = centre()
    units = group(bit)
    total = sum(1 + gx * (x - cx) + gy * (y - cy) for x, y in units)
    print(f"bit {bit}, gradient {gradient} per um: {total:.12f} for {len(units)} units")
    assert total == pytest.approx(len(units), abs=TOLERANCE)


def test_every_unit_mirrors_through_the_centre_onto_its_own_bit():
    table = {(column, row): entry for column, row, entry in dac.slots()}
    rows = len(dac.PLACEMENT)
    for (column, row), entry in table.items():
        mirror = table[(dac.COLUMNS - 1 - column, rows - 1 - row)]
        pair = {entry, mirror}
        assert mirror == entry or pair == {"0", dac.DUMMY}, f"slot {column, row}: {entry} against {mirror}"


def test_bit_4_sees_the_mean_square_distance_of_the_array():
    cx, cy = centre()
    everything = [(dac.column_centre(column), dac.row_centre(row)) for column, row, _ in dac.slots()]
    for axis, middle in ((0, cx), (1, cy)):
        array = sum((p[axis] - middle) ** 2 for p in everything) / len(everything)
        bit = sum((p[axis] - middle) ** 2 for p in positions("4")) / 16
        print(f"{'xy'[axis]}: bit 4 {bit:.4f} um2, array {array:.4f} um2")
        assert bit == pytest.approx(array, rel=1e-9)
