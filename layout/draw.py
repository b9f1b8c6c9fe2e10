"""Drawing on the kit: PCell device cells, rectangles, cuts, channels and labels."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_PURPOSE, TEXT_PURPOSE = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
        ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4"}

# routing pitch of the channels and the size of a cut's landing
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
STUB_WIDTH = 0.29
PAD = 0.29
CUT = 0.19
STACK_PAD = 0.40


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------------------------
# device cells from the kit's PCells

@dataclass(frozen=True)
class Device:
    """One PCell variant: kit cell name and parameters, as strings the PCell takes."""

    kind: str
    w: float = 0.0
    l: float = 0.0
    ng: int = 1

    @property
    def name(self):
        if self.kind in ("nmos", "pmos"):
            return f"{self.kind}_w{self.w:g}_l{self.l:g}_ng{self.ng}".replace(".", "p")
        return f"{self.kind}_w{self.w:g}_l{self.l:g}".replace(".", "p")

    @property
    def params(self):
        if self.kind in ("nmos", "pmos"):
            return {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)}
        return {"w": f"{self.w:g}u", "l": f"{self.l:g}u"}

    # finger geometry of the kit's MOS PCell (um, cell origin at the active's lower left)
    @property
    def finger(self):
        return self.w / self.ng

    @property
    def pitch(self):
        return self.l + 0.38

    def strip_x(self, i):
        return snap(0.15 + i * self.pitch)

    def gate_x(self, i):
        return snap(0.34 + i * self.pitch + self.l / 2)

    @property
    def width(self):
        if self.kind in ("nmos", "pmos"):
            return snap(0.68 + self.ng * self.l + (self.ng - 1) * 0.38)
        return self.w


def make_device_library(devices, path):
    """Write one GDS holding a static copy of each PCell variant, made one PCell at a time."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers the library SG13_dev)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("draw.py: the kit's PCell library SG13_dev did not load")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    for device in devices:
        declaration = library.layout().pcell_declaration(device.kind)
        params = {p.name: p.default for p in declaration.get_parameters()}
        params.update(device.params)
        variant = layout.add_pcell_variant(library, library.layout().pcell_id(device.kind), params)
        static = layout.convert_cell_to_static(variant)
        layout.cell(static).name = device.name
        layout.delete_cell(variant)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


# ---------------------------------------------------------------------------------------------
# drawing, in the coordinates of one side: x grows outward from the centre line

class Side:
    """One side of a drawing about x = 0: sign = +1 draws as given, -1 mirrored to the left."""

    def __init__(self, cell, library, sign):
        self.cell, self.library, self.sign = cell, library, sign

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        number, purpose = LAYERS[layer]
        xa, xb = sorted((snap(self.sign * x0), snap(self.sign * x1)))
        ya, yb = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=number,
                                      datatype=purpose if datatype is None else datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, device, x, y):
        reference = gdstk.Reference(self.library[device.name], (snap(self.sign * x), snap(y)))
        if self.sign < 0:
            reference = gdstk.Reference(self.library[device.name], (snap(-x), snap(y)),
                                        rotation=3.141592653589793, x_reflection=True)
        self.cell.add(reference)

    def via(self, lower, upper, x, y):
        self.square(lower, x, y, PAD)
        self.square(upper, x, y, PAD)
        self.square(CUTS[(lower, upper)], x, y, CUT)

    def stack(self, lower, upper, x, y):
        """Cuts from one metal up to another at one place, on landings of the least metal area."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            self.via(METALS[index], METALS[index + 1], x, y)
        for metal in METALS[first:last + 1]:
            self.square(metal, x, y, STACK_PAD)

    def ntap(self, x, y, w, l):
        """An n-well tie drawn by hand: the kit's ntap1 adds nBuLay, whose union with the buried
        layer that the deck derives from a large n-well leaves notches (NBL.a)."""
        self.rect("Activ", x, y, x + w, y + l)
        self.rect("NWell", x - 0.31, y - 0.31, x + w + 0.31, y + l + 0.31)
        self.rect("Metal1", x + 0.02, y + 0.02, x + w - 0.02, y + l - 0.02)
        columns = int((w - 0.36) // 0.34) + 1
        rows = int((l - 0.36) // 0.34) + 1
        x0 = x + (w - (columns * 0.16 + (columns - 1) * 0.18)) / 2 + 0.08
        y0 = y + (l - (rows * 0.16 + (rows - 1) * 0.18)) / 2 + 0.08
        for i in range(columns):
            for j in range(rows):
                self.square("Cont", x0 + i * 0.34, y0 + j * 0.34, 0.16)

    def top_stack(self, x, y):
        """Metal5 to TopMetal1 through a 2 x 2 array of TopVia1, as the kit's via_stack draws it."""
        self.square("Metal5", x, y, 1.46)
        self.square("TopMetal1", x, y, 2.10)
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                self.square("TopVia1", x + dx, y + dy, 0.42)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=PIN_PURPOSE)
        self.cell.add(gdstk.Label(text, (snap(self.sign * x), snap(y)), layer=number,
                                  texttype=TEXT_PURPOSE))


class Channel:
    """Horizontal Metal3 tracks, one a net, reached by vertical Metal2 stubs from device pads.

    direction -1: the tracks lie below the row (first track nearest it), +1: above it.
    """

    def __init__(self, half, edge, direction, order, spaced=()):
        self.half, self.direction = half, direction
        self.track, offset = {}, 0.8
        for net in order:
            self.track[net] = snap(edge + direction * offset)
            offset += 2 * TRACK_PITCH if net in spaced else TRACK_PITCH
        self.span = {net: [] for net in order}

    def reach(self, net, x, y):
        """A pad on Metal1 at (x, y), a Metal2 stub to the net's track and a cut onto it."""
        half, track = self.half, self.track[net]
        half.via("Metal1", "Metal2", x, y)
        low, high = sorted((y, track))
        if high - low < 0.4:
            low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
        half.rect("Metal2", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
        half.square("Metal2", x, track, PAD)
        half.square("Via2", x, track, CUT)
        self.span[net].append(x)

    def extend(self, net, *xs):
        self.span[net].extend(xs)

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                y, start, end = self.track[net], min(xs) - PAD / 2, max(xs) + PAD / 2
                if end - start < 1.0:
                    start, end = (start + end) / 2 - 0.5, (start + end) / 2 + 0.5
                self.half.rect("Metal3", start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)


def mos(half, device, x, y, nets, gate, below, above, contact=0, strap=False, beside=False):
    """A MOS PCell at (x, y). Each source/drain strip reaches its net's track in the channel below,
    or, for a net written (net, "up"), in the channel above; the gate reaches the channel above
    through a poly bar over the active's top, contacted over a gate or, beside, past the device."""
    half.place(device, x, y)
    top = y + device.finger
    for index, net in enumerate(nets):
        if isinstance(net, tuple):
            above.reach(net[0], x + device.strip_x(index), top - 0.31)
        elif net:
            below.reach(net, x + device.strip_x(index), y + 0.31)

    centre = x + device.width + 0.4 if beside else x + device.gate_x(contact)
    first = x + device.gate_x(0) - device.l / 2
    last = x + device.gate_x(device.ng - 1) + device.l / 2
    half.rect("GatPoly", min(first, centre - 0.15), top + 0.10, max(last, centre + 0.15), top + 0.56)
    contacts = [x + device.gate_x(i) for i in range(device.ng)] if strap else [centre]
    for cx in contacts:
        half.square("Cont", cx, top + 0.38, 0.16)
    if strap:
        half.rect("Metal1", contacts[0] - 0.155, top + 0.225, contacts[-1] + 0.155, top + 0.535)
    else:
        half.square("Metal1", centre, top + 0.38, 0.31)
    if above is not None:
        above.reach(gate, centre, top + 0.38)
    return centre, top + 0.38


def tap(half, device, x, y, net, channel):
    """A substrate or well tap at (x, y), reached from its centre."""
    half.place(device, x, y)
    channel.reach(net, x + device.w / 2, y + device.l / 2)


def substrate_tie(half, x, y, w, l):
    """A substrate tie strip drawn by hand: p+ Activ under Metal1 with a grid of contacts, for a
    tie along a whole row, where the kit's ptap1 is one square."""
    half.rect("Activ", x, y, x + w, y + l)
    half.rect("pSD", x - 0.03, y - 0.03, x + w + 0.03, y + l + 0.03)
    half.rect("Metal1", x + 0.02, y + 0.02, x + w - 0.02, y + l - 0.02)
    columns = int((w - 0.36) // 0.34) + 1
    rows = int((l - 0.36) // 0.34) + 1
    x0 = x + (w - (columns * 0.16 + (columns - 1) * 0.18)) / 2 + 0.08
    y0 = y + (l - (rows * 0.16 + (rows - 1) * 0.18)) / 2 + 0.08
    for i in range(columns):
        for j in range(rows):
            half.square("Cont", x0 + i * 0.34, y0 + j * 0.34, 0.16)
