"""Pin map of a drawn macro, read from its GDS."""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pin_map  # noqa: E402

# a 100 um x 200 um outline from (-50, -20), a pin for each port on its edge
PLACES = {"vdd": (48, 80, 134), "vss": (-48, 80, 134), "inp": (-10, 179.5, 50), "inn": (10, 179.5, 50),
          "outp": (-40, -19.5, 67), "outn": (40, -19.5, 67), "clk": (0, 179.5, 50),
          "ibias": (-5, -19.5, 50), "trim4": (-30, -19.5, 50), "trim3": (-28, -19.5, 50),
          "trim2": (-26, -19.5, 50), "trim1": (-24, -19.5, 50), "trim0": (-22, -19.5, 50),
          "pd": (5, -19.5, 50)}


def macro(tmp_path, leave_out=(), outline=True):
    cell = gdstk.Cell("noshold")
    if outline:
        cell.add(gdstk.rectangle((-50, -20), (50, 180), layer=189, datatype=4))
    for name, (x, y, layer) in PLACES.items():
        if name not in leave_out:
            cell.add(gdstk.Label(name, (x, y), layer=layer, texttype=25))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "noshold.gds"
    library.write_gds(str(path))
    return path


def test_edges_metals_and_positions(tmp_path):
    width, height, rows = pin_map.pin_map(macro(tmp_path))
    found = {row[0]: row[1:] for row in rows}
    print(width, height, found)
    assert (width, height) == (100, 200)
    assert [row[0] for row in rows] == list(pin_map.PORTS)
    assert found["vdd"][:2] == ("right", "TopMetal2") and found["vss"][0] == "left"
    assert found["inp"][:2] == ("top", "Metal4") and found["outp"][:2] == ("bottom", "Metal5")
    assert found["trim0"][2:] == pytest.approx((28.0, 0.5))


def test_a_missing_pin_stops_it(tmp_path):
    with pytest.raises(SystemExit, match="port pd has 0 labels"):
        pin_map.pin_map(macro(tmp_path, leave_out=("pd",)))


def test_no_outline_stops_it(tmp_path):
    with pytest.raises(SystemExit, match="0 outlines"):
        pin_map.pin_map(macro(tmp_path, outline=False))
