"""Layout of the noshold macro."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from draw import LAYERS, PIN_PURPOSE, TEXT_PURPOSE, Side, snap

ROOT = Path(__file__).resolve().parents[1]

# the four blocks, each drawn about the macro's axis x = 0 by its own script
BLOCKS = ("nsh_core", "nsh_clockgen", "nsh_trimdac", "nsh_bias")

# wires between blocks: Metal3 runs across, Metal4 runs up and down
WIRE = 0.30
TRACK = 1.0

# space between blocks, and from the outer blocks to the macro's edge
GAP_ABOVE_CORE = 6.0
GAP_BELOW_CORE = 6.0
GAP_ABOVE_BIAS = 4.0
EDGE = 5.0

# supply straps on TopMetal2, tied down to every block's Metal4 rails
STRAP = 3.0
SPINE = 4.0
TIE_PITCH = 12.0

# the core's vss and vdd straps (Metal4, x of the right one) and the heights of the TopMetal2
# straps over the core, clear of its capacitor plates on Metal5 (y 2.6 to 4.6 and 55.2 to 57.2)
CORE_VSS_X, CORE_VDD_X = 60.2, 61.0
CORE_STRAPS = (("vss", 16.0), ("vdd", 24.0), ("vss", 80.0), ("vdd", 88.0))

# pins at the macro's edges, in the order of ip/noshold.sp
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "clk", "ibias",
         "trim4", "trim3", "trim2", "trim1", "trim0", "pd")

LAYER_NAMES = {number: name for name, (number, purpose) in LAYERS.items() if purpose == 0}


@dataclass
class Block:
    """A block's GDS cell, its bounding box and its labelled pins, in the macro's coordinates
    once it is placed at (0, dy)."""

    name: str
    cell: gdstk.Cell
    box: tuple
    pins: dict = field(default_factory=dict)
    dy: float = 0.0

    @property
    def left(self):
        return self.box[0][0]

    @property
    def right(self):
        return self.box[1][0]

    @property
    def bottom(self):
        return self.box[0][1] + self.dy

    @property
    def top(self):
        return self.box[1][1] + self.dy

    def pin(self, name, layer=None):
        """(layer, x, y) of a pin's label, placed; one label of that name unless a layer is given."""
        found = [p for p in self.pins.get(name, []) if layer is None or p[0] == layer]
        if not found:
            raise SystemExit(f"noshold: {self.name} has no pin {name}"
                             + (f" on {layer}" if layer else ""))
        metal, x, y = found[0]
        return metal, x, y + self.dy

    def clear(self, x, y):
        """Whether a tie's landings at (x, y) keep their space to the block's own Metal5 and
        TopMetal1 (a capacitor's plates): 1.46 um of Metal5 and 2.1 um of TopMetal1."""
        for layer, half, space in (("Metal5", 0.73, 0.5), ("TopMetal1", 1.05, 1.64)):
            number, _ = LAYERS[layer]
            reach = half + space
            for polygon in self.cell.get_polygons(layer=number, datatype=0):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if x0 - reach < x < x1 + reach and y0 + self.dy - reach < y < y1 + self.dy + reach:
                    return False
        return True

    def rails(self, net):
        """The Metal4 rectangles under the block's labels of net, placed."""
        number = LAYERS["Metal4"][0]
        found = []
        for metal, x, y in self.pins.get(net, []):
            if metal != "Metal4":
                continue
            for polygon in self.cell.get_polygons(layer=number, datatype=0):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                if x0 <= x <= x1 and y0 <= y <= y1 and polygon.area() >= (x1 - x0) * (y1 - y0) - 1e-6:
                    found.append((x0, y0 + self.dy, x1, y1 + self.dy))
                    break
        return found


def read_blocks(folder):
    """Each block's top cell from build/gds/CELL.gds, and one library of all their cells. Device
    cells of one PCell variant carry one name in every block and are kept once."""
    cells, blocks = {}, {}
    for name in BLOCKS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"noshold: {path} is missing; `make gds` draws the blocks first")
        library = gdstk.read_gds(str(path))
        tops = [cell for cell in library.top_level() if cell.name == name]
        if len(tops) != 1:
            raise SystemExit(f"noshold: {path} has no top cell {name}")
        for cell in library.cells:
            kept = cells.get(cell.name)
            if kept is None:
                cells[cell.name] = cell
            elif cell.name in BLOCKS or abs(kept.area() - cell.area()) > 1e-6:
                raise SystemExit(f"noshold: two different cells named {cell.name} ({path})")
        top = tops[0]
        pins = {}
        for label in top.labels:
            if label.texttype == TEXT_PURPOSE and label.layer in LAYER_NAMES:
                pins.setdefault(label.text, []).append(
                    (LAYER_NAMES[label.layer], label.origin[0], label.origin[1]))
        blocks[name] = Block(name, top, top.bounding_box(), pins)
        print(f"noshold: {name} {top.bounding_box()[1][0] - top.bounding_box()[0][0]:.1f} um x "
              f"{top.bounding_box()[1][1] - top.bounding_box()[0][1]:.1f} um, "
              f"pins {', '.join(sorted(pins))}", flush=True)
    return blocks, cells


class Wires(Side):
    """The macro's own drawing: wires, cuts, stacks and pins in its top cell."""

    def __init__(self, cell):
        super().__init__(cell, None, +1)

    def across(self, x0, x1, y, layer="Metal3"):
        self.rect(layer, min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2)

    def down(self, x, y0, y1, layer="Metal4"):
        self.rect(layer, x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)

    def cut34(self, x, y):
        self.via("Metal3", "Metal4", x, y)

    def strap_stack(self, x, y, narrow=False):
        """Metal4 up to TopMetal2 at one place: Via4 on 2 x 2 cuts (narrow: a column of three,
        for a 0.4 um strap with another beside it), the kit's TopVia1 stack, and a TopVia2 in the
        middle."""
        if narrow:
            self.rect("Metal4", x - 0.2, y - 0.6, x + 0.2, y + 0.6)
            for dy in (-0.41, 0.0, 0.41):
                self.square("Via4", x, y + dy, 0.19)
        else:
            self.square("Metal4", x, y, 0.80)
            for dx in (-0.22, 0.22):
                for dy in (-0.22, 0.22):
                    self.square("Via4", x + dx, y + dy, 0.19)
        self.top_stack(x, y)
        self.square("TopVia2", x, y, 0.90)

    def pin(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.rect(layer, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, datatype=PIN_PURPOSE)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT_PURPOSE))


def place(blocks):
    """Heights of the blocks: the clock generator over the core, the DAC and the bias under it."""
    core, clock, dac, bias = (blocks[name] for name in BLOCKS)
    clock.dy = snap(core.top + GAP_ABOVE_CORE - clock.box[0][1])
    dac.dy = snap(core.bottom - GAP_BELOW_CORE - dac.box[1][1])
    bias.dy = snap(dac.bottom - GAP_ABOVE_BIAS - bias.box[1][1])
    for block in blocks.values():
        print(f"noshold: {block.name} at y {block.bottom:.2f} to {block.top:.2f}, "
              f"x {block.left:.2f} to {block.right:.2f}", flush=True)


def draw(blocks, top):
    core, clock, dac, bias = (blocks[name] for name in BLOCKS)
    wires = Wires(top)
    widest = max(max(-block.left, block.right) for block in blocks.values())

    # outline: the outer verticals beside the blocks, then the spines at the edges
    side = widest + 2.0
    outer = side + 3 * TRACK
    half_width = snap(outer + SPINE + 1.0)
    bottom_edge = snap(bias.bottom - EDGE)
    top_edge = snap(clock.top + 1.0)

    # phase lines: straight down from the clock generator onto the core's tracks at its centre
    for net in ("phi1", "phi1b", "phi2", "phi2b"):
        _, x, y = clock.pin(net, "Metal4")
        _, _, track = core.pin(net, "Metal3")
        wires.down(x, track, y)
        wires.cut34(x, track)

    # inputs: up out of the core, outward beside the clock generator, up to the top edge
    input_y = core.top + 1.5
    input_x = clock.right + 2.0 if clock.right + 2.0 < side else side
    for net, sign in (("inp", -1), ("inn", +1)):
        _, x, y = core.pin(net, "Metal4")
        wires.down(x, y, input_y)
        wires.cut34(x, input_y)
        wires.across(x, sign * input_x, input_y)
        wires.cut34(sign * input_x, input_y)
        wires.down(sign * input_x, input_y, top_edge - WIRE / 2)
        wires.pin("Metal4", net, sign * input_x, top_edge - 0.5)

    # clock: straight up from the clock generator to the top edge
    _, x, y = clock.pin("clk", "Metal4")
    wires.down(x, y, top_edge - WIRE / 2)
    wires.pin("Metal4", "clk", x, top_edge - 0.5)

    # follower bias: up on Metal5 over the DAC's axis to the core's vb track
    _, x, y = bias.pin("vb", "Metal4")
    _, core_x, core_y = core.pin("vb", "Metal3")
    wires.stack("Metal4", "Metal5", x, y)
    wires.rect("Metal5", x - WIRE / 2, y, x + WIRE / 2, core_y)
    vb_line = (x, y, core_y)
    if abs(core_x - x) > 1e-6:
        raise SystemExit(f"noshold: the bias's vb (x {x}) and the core's (x {core_x}) are not aligned")
    wires.stack("Metal3", "Metal5", x, core_y)

    # DAC bias: straight up from the bias to the DAC
    _, x, y = bias.pin("vb_n", "Metal4")
    _, dac_x, dac_y = dac.pin("vb_n", "Metal4")
    if abs(dac_x - x) > 1e-6:
        raise SystemExit(f"noshold: the bias's vb_n (x {x}) and the DAC's (x {dac_x}) are not aligned")
    wires.down(x, y, dac_y)

    # outputs: down out of the core, across to the DAC's output pins, and outward and down on
    # Metal5 beside the DAC and the bias to the bottom edge, mirror-equal
    join_y = core.bottom - 2.0
    out_x = snap(max(dac.right, bias.right) + 1.5)
    for net, sign in (("outp", -1), ("outn", +1)):
        _, x, y = core.pin(net, "Metal3")
        _, dac_x, dac_y = dac.pin(net, "Metal4")
        wires.cut34(x, y)
        wires.down(x, y, join_y)
        wires.cut34(x, join_y)
        wires.across(dac_x, sign * out_x, join_y)
        wires.cut34(dac_x, join_y)
        wires.down(dac_x, join_y, dac_y)
        wires.stack("Metal3", "Metal5", sign * out_x, join_y)
        wires.down(sign * out_x, join_y, bottom_edge + WIRE / 2, "Metal5")
        wires.pin("Metal5", net, sign * out_x, bottom_edge + 0.5)

    # trim code: straight down from the DAC past the bias
    for bit in range(5):
        net = f"trim{bit}"
        _, x, y = dac.pin(net, "Metal4")
        if bias.left - 1.0 < x < bias.right + 1.0:
            raise SystemExit(f"noshold: the DAC's {net} (x {x}) falls on the bias block")
        wires.down(x, y, bottom_edge + WIRE / 2)
        wires.pin("Metal4", net, x, bottom_edge + 0.5)

    # bias current: straight down
    _, x, y = bias.pin("ibias", "Metal4")
    wires.down(x, y, bottom_edge + WIRE / 2)
    wires.pin("Metal4", "ibias", x, bottom_edge + 0.5)

    # power-down: down to the pin, and from below the bias up the right side to the clock
    # generator
    _, x, y = bias.pin("pd", "Metal4")
    _, clock_x, clock_y = clock.pin("pd", "Metal4")
    run_y = bias.bottom - 2.0
    pd_y = core.top + 1.5 + TRACK
    pd_x = side + TRACK
    if pd_x - out_x < 5.0:
        raise SystemExit(f"noshold: pd's line (x {pd_x}) runs within 5 um of outn's (x {out_x})")
    wires.down(x, y, bottom_edge + WIRE / 2)
    wires.pin("Metal4", "pd", x, bottom_edge + 0.5)
    wires.cut34(x, run_y)
    wires.across(x, pd_x, run_y)
    wires.cut34(pd_x, run_y)
    wires.down(pd_x, run_y, pd_y)
    wires.cut34(pd_x, pd_y)
    wires.across(pd_x, clock_x, pd_y)
    wires.cut34(clock_x, pd_y)
    wires.down(clock_x, pd_y, clock_y)

    # supply spines at the edges, vss on the left and vdd on the right, with their pins
    spine_x = half_width - SPINE / 2 - 0.5
    for net, sign in (("vss", -1), ("vdd", +1)):
        wires.rect("TopMetal2", sign * spine_x - SPINE / 2, bottom_edge + 1.0,
                   sign * spine_x + SPINE / 2, top_edge - 1.0)
        wires.pin("TopMetal2", net, sign * spine_x, (bottom_edge + top_edge) / 2)

    # straps from each spine across the macro, tied down to the rails under them
    def strap(net, y, ties, block=None, narrow=False):
        sign = -1 if net == "vss" else +1
        near = sign * (spine_x + SPINE / 2)
        far = -sign * (spine_x - SPINE / 2 - 2.5)
        wires.rect("TopMetal2", min(near, far), y - STRAP / 2, max(near, far), y + STRAP / 2)
        line_x, low, high = vb_line
        for x in ties:
            # no tie where the stack's Metal5 landing would touch the vb line
            if abs(x - line_x) < 2.5 and low - 1.5 < y < high + 1.5:
                continue
            if block is not None and not block.clear(x, y):
                continue
            wires.strap_stack(x, y, narrow)
            tied[net] += 1

    tied = {"vss": 0, "vdd": 0}
    for net, y in CORE_STRAPS:
        x = CORE_VSS_X if net == "vss" else CORE_VDD_X
        strap(net, y, (-x, x), narrow=True)
    for block in (clock, dac, bias):
        for net in ("vss", "vdd"):
            for x0, y0, x1, y1 in block.rails(net):
                count = max(2, int((x1 - x0 - 2.0) // TIE_PITCH) + 1)
                step = (x1 - x0 - 2.0) / (count - 1)
                before = tied[net]
                strap(net, (y0 + y1) / 2, [snap(x0 + 1.0 + i * step) for i in range(count)], block)
                print(f"noshold: {block.name} {net} rail at y {(y0 + y1) / 2:.2f}: "
                      f"{tied[net] - before} ties", flush=True)
                if tied[net] == before:
                    raise SystemExit(f"noshold: no tie on {block.name}'s {net} rail at y {(y0 + y1) / 2:.2f}")
    return half_width, bottom_edge, top_edge


def build(out):
    blocks, cells = read_blocks(out.parent)
    place(blocks)
    top = gdstk.Cell("noshold")
    for block in blocks.values():
        top.add(gdstk.Reference(block.cell, (0.0, block.dy)))
    half_width, bottom_edge, top_edge = draw(blocks, top)

    # the macro's outline (prBoundary), which holds the pins at the edges
    top.add(gdstk.rectangle((-half_width, bottom_edge), (half_width, top_edge), layer=189, datatype=4))

    result = gdstk.Library("noshold", unit=1e-6, precision=1e-9)
    result.add(top, *cells.values())
    result.write_gds(str(out))
    print(f"noshold: wrote {out} ({2 * half_width:.1f} um x {top_edge - bottom_edge:.1f} um)", flush=True)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/noshold.gds")
