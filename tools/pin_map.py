"""Pin map of the drawn macro."""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# metal layers of the kit's map, drawing layer numbers, and the outline (prBoundary)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
TEXT_PURPOSE = 25
OUTLINE = (189, 4)

# the order of ip/noshold.sp
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "clk", "ibias",
         "trim4", "trim3", "trim2", "trim1", "trim0", "pd")


def pin_map(path, cell_name="noshold"):
    """(width, height, rows): the outline's size and one row a port, (pin, edge, metal, x, y)
    with x and y from the outline's lower left corner, in um."""
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.top_level() if cell.name == cell_name]
    if not cells:
        raise SystemExit(f"pin_map: {path} has no top cell {cell_name}")
    cell = cells[0]
    outlines = cell.get_polygons(layer=OUTLINE[0], datatype=OUTLINE[1], depth=0)
    if len(outlines) != 1:
        raise SystemExit(f"pin_map: {cell_name} has {len(outlines)} outlines on {OUTLINE}, not one")
    (x0, y0), (x1, y1) = outlines[0].bounding_box()
    found = {}
    for label in cell.labels:
        if label.texttype == TEXT_PURPOSE and label.layer in METALS:
            found.setdefault(label.text, []).append(label)
    rows = []
    for port in PORTS:
        if len(found.get(port, [])) != 1:
            raise SystemExit(f"pin_map: port {port} has {len(found.get(port, []))} labels in the top cell, not one")
        label = found[port][0]
        x, y = label.origin
        distance = {"left": x - x0, "right": x1 - x, "bottom": y - y0, "top": y1 - y}
        edge = min(distance, key=distance.get)
        if distance[edge] > 6.0:
            edge = "strap"
        rows.append((port, edge, METALS[label.layer], x - x0, y - y0))
    return x1 - x0, y1 - y0, rows


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/noshold.gds"
    width, height, rows = pin_map(path)
    print(f"pin_map: {path}, outline {width:.2f} um x {height:.2f} um, positions from its lower left corner", flush=True)
    print("| pin | edge | metal | x (um) | y (um) |")
    print("|---|---|---|---|---|")
    for port, edge, metal, x, y in rows:
        print(f"| {port} | {edge} | {metal} | {x:.2f} | {y:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
