"""Latch-up and wide-metal spacing margins of a layout."""

import argparse
import math
import os
import sys
import traceback

import klayout.db as db

# drawing layers, from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# layers without which LU.b can't be judged
NEEDED = ("Activ", "pSD", "Cont", "Metal1")

# LU.b distance, from the kit's sg13g2_tech_default.json
LU_B = 20.0

# wide-metal rules: layer, rule, wider than, run above, least space (um)
WIDE_RULES = [("Metal1", "M1.e", 0.30, 1.0, 0.22), ("Metal1", "M1.f", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES += [(f"Metal{level}", f"M{level}.e", 0.39, 1.0, 0.24),
                   (f"Metal{level}", f"M{level}.f", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))
WIDE_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# sides of the polygon that stands for a circle in the tie growth
CIRCLE_SIDES = 512

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    """A check that can't run: no margin is printed."""


def say(text):
    print(f"rules: {text}", flush=True)


def warn(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


def spec(layer):
    return "%d/%d" % LAYERS[layer]


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise CannotRun(f"{path} can't be opened: {error.strerror}")
    if head != GDS_HEADER:
        raise CannotRun(f"{path} is not a GDS file (it does not start with a GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0]
        raise CannotRun(f"{path} can't be read as GDS: {reason}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CannotRun(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise CannotRun(f"{path} has {len(tops)} top cells ({names}): name one with --top")
        cell = tops[0]
    return layout, cell


def regions(layout, cell):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def circle(radius):
    # tangent polygon: it holds the circle, so growth never falls short of the radius
    reach = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for i in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (i + 0.5) / CIRCLE_SIDES
        points.append(db.Point(round(reach * math.cos(angle)), round(reach * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    if radius <= 0:
        return region.dup()
    return region.minkowski_sum(circle(radius))


def segment_distance(px, py, edge):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length))
    cx, cy = x1 + t * dx, y1 + t * dy
    return math.hypot(px - cx, py - cy), (cx, cy)


def farthest_point(area, ties):
    """The largest distance (dbu) from a point of area to ties, the point and its nearest tie."""
    box = area.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1

    # bisect on the growth that covers the whole area
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    # exact distances at the corners of what the last short growth leaves
    left = area - grown(ties, low)
    edges = list(ties.edges().each())
    corners = []
    for polygon in left.each():
        for point in polygon.each_point_hull():
            distance, tie = min((segment_distance(point.x, point.y, edge) for edge in edges),
                                key=lambda near: near[0])
            corners.append((distance, (point.x, point.y), tie))
    distance, point, tie = max(corners, key=lambda corner: corner[0])
    return max(distance, float(low)), point, tie


def lu_b(layers, chip, dbu):
    """LU.b margin (um), or None when there is no substrate tie."""
    digisub_gap = layers["DigiSub"] - layers["DigiSub"].sized(-max(1, round(0.001 / dbu)))
    pwell = db.Region(chip) - layers["PWell.block"] - layers["NWell"] - digisub_gap
    n_active = layers["Activ"] - (layers["pSD"] + layers["nSD.block"])
    p_active = layers["Activ"] & layers["pSD"]
    n_plus = n_active & pwell
    p_tap = p_active & pwell
    contacts = layers["Cont"] & layers["Metal1"] & p_tap
    ties = p_tap.interacting(contacts)
    say(f"LU.b: {n_plus.count()} N+ Activ areas outside an n-well, {ties.count()} substrate ties "
        f"(p+ Activ outside an n-well with a contact under Metal1), "
        f"{p_tap.count() - ties.count()} p+ Activ areas there without one")
    if n_plus.is_empty():
        raise CannotRun("no N+ Activ outside an n-well (Activ not under pSD or nSD.block, outside "
                        "NWell and PWell.block): LU.b has nothing to judge, and the core has NMOS devices")
    if ties.is_empty():
        warn("LU.b broken: no substrate tie at all, so no N+ area lies within "
             f"{LU_B:g} um of one (no margin can be given)")
        return None

    distance, point, tie = farthest_point(n_plus, ties)
    margin = LU_B - distance * dbu
    warn(f"LU.b worst at ({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) um: {distance * dbu:.4f} um "
         f"from the nearest substrate tie, at ({tie[0] * dbu:.3f}, {tie[1] * dbu:.3f}) um")
    say(f"LU.b: the farthest N+ point lies {distance * dbu:.4f} um from a substrate tie "
        f"(at most {LU_B:g} um): {'met' if margin >= 0 else 'broken'}")
    return margin


def beside_wide(metal, wide, reach, projection):
    """Edge pairs nearer than reach between a wide line and any line, over a longer run."""
    metrics = db.Metrics.Euclidian
    # the deck's check, metal against its wide part: two wide lines side by side shield
    # each other there (each one's own wide edge lies on its metal edge), so the wide parts
    # are checked against each other as well
    pairs = metal.separation_check(wide, reach, False, metrics, None, projection, None)
    pairs += wide.space_check(reach, False, metrics, None, projection, None)
    return pairs


def wide_space(metal, inductor, rule, dbu):
    """Least space (um) beside a wide line and where it is, or None with the reason."""
    layer, name, width, run, space = rule
    half = round(width / 2 / dbu)
    base = metal - inductor if layer == "TopMetal2" else metal
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        where = " outside IND" if layer == "TopMetal2" and not inductor.is_empty() else ""
        return None, f"no line wider than {width:g} um{where}"

    # every pair nearer than the reach is found, so the first reach with pairs gives the least
    projection = round((run + 0.001) / dbu)
    box = metal.bbox()
    limit = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    reach = round((space + 1.0) / dbu)
    while True:
        pairs = beside_wide(metal, wide, reach, projection)
        if not pairs.is_empty() or reach >= limit:
            break
        reach = min(4 * reach, limit)
    if pairs.is_empty():
        return None, (f"{wide.count()} lines wider than {width:g} um, but no line faces one over "
                      f"a run above {run:g} um")
    least = min(pairs.each(), key=lambda pair: pair.distance())
    centre = least.bbox().center()
    return (least.distance() * dbu, (centre.x * dbu, centre.y * dbu)), f"{wide.count()} wide lines"


def wide_metal(layers, dbu):
    """Margins (um) of the wide-metal rule by layer, only where it has something to judge."""
    margins = {}
    for layer in WIDE_LAYERS:
        metal = layers[layer]
        if metal.is_empty():
            say(f"{layer} {spec(layer)} has no shapes: its wide-metal rules have nothing to judge")
            continue
        worst = None
        for rule in WIDE_RULES:
            if rule[0] != layer:
                continue
            _, name, width, run, space = rule
            found, about = wide_space(metal, layers["IND"], rule, dbu)
            if found is None:
                say(f"{name} (space {space:g} um beside a line wider than {width:g} um over a run "
                    f"above {run:g} um): {about}: nothing to judge")
                continue
            least, (x, y) = found
            margin = least - space
            say(f"{name} (space {space:g} um beside a line wider than {width:g} um over a run "
                f"above {run:g} um): {about}, least space {least:.4f} um at ({x:.3f}, {y:.3f}) um")
            if margin < 0:
                warn(f"{name} broken at ({x:.3f}, {y:.3f}) um: space {least:.4f} um, "
                     f"at least {space:g} um")
            worst = margin if worst is None else min(worst, margin)
        if worst is None:
            say(f"{layer}: no wide line faces another line over the run: nothing to judge")
        else:
            say(f"{layer}: wide-metal margin {worst:.4f} um")
            margins[layer] = worst
    return margins


def measure(args):
    """The margins (um) by printed name, and what is broken."""
    say(f"reading {args.gds}")
    layout, cell = read_top(args.gds, args.top)
    dbu = layout.dbu
    cell.flatten(-1, True)
    layers = regions(layout, cell)
    say(f"top cell {cell.name}, flattened, database unit {dbu:g} um")
    for name in LAYERS:
        say(f"{name} {spec(name)}: {layers[name].count()} merged polygons")
    missing = [f"{name} {spec(name)}" for name in NEEDED if layers[name].is_empty()]
    if missing:
        raise CannotRun(f"{', '.join(missing)} {'has' if len(missing) == 1 else 'have'} no "
                        f"shapes in {cell.name}: LU.b needs Activ, pSD, Cont and Metal1")

    figures, broken = {}, []
    say(f"LU.b: every part of an N+ area outside an n-well within {LU_B:g} um of a substrate tie")
    margin = lu_b(layers, cell.bbox(), dbu)
    if margin is None:
        broken.append("LU.b (no substrate tie)")
    else:
        figures["lu_b_margin_um"] = margin
        if margin < 0:
            broken.append("LU.b")

    say("wide-metal spacing: Metal1 to Metal5 and TopMetal2")
    margins = wide_metal(layers, dbu)
    for layer, margin in margins.items():
        figures[f"wide_metal_margin_{layer.lower()}_um"] = margin
        if margin < 0:
            broken.append(f"wide-metal spacing on {layer}")
    if margins:
        figures["wide_metal_margin_um"] = min(margins.values())
    else:
        say("no metal layer has a wide line faced by another: the wide-metal rule has nothing to "
            "judge, so no wide_metal_margin_um is given")
    return figures, broken


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Prints the LU.b and wide-metal spacing margins (um) of a GDS layout on "
                    "IHP SG13G2, from its flattened top cell.",
        epilog="Exit status: 0 every rule measured is met, 1 a rule is broken (its margin is "
               "negative, or there is no substrate tie), 2 the check can't run (no margin printed).")
    parser.add_argument("gds", help="the layout, e.g. build/gds/nsh_core.gds")
    parser.add_argument("--top", help="the top cell (the file's only top cell if not given)")
    args = parser.parse_args(argv)

    # margins are printed only once every rule has been measured
    try:
        figures, broken = measure(args)
    except CannotRun as error:
        warn(f"error: {error}")
        warn("no margin printed: the check can't run")
        return 2
    except Exception:
        traceback.print_exc()
        warn("error: the check crashed, no margin printed")
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    if broken:
        say(f"broken: {', '.join(broken)}")
        return 1
    say("every rule measured is met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
