"""Layout of the noshold core."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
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
        raise SystemExit("nsh_core.py: the kit's PCell library SG13_dev did not load")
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
# drawing, in the coordinates of one half: x grows outward from the centre line

class Half:
    """One mirror half of the core. sign = +1 draws the N side (right), -1 the P side (left)."""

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


# ---------------------------------------------------------------------------------------------
# devices, sized as in ip/nsh_bootstrap.sp and ip/nsh_follower.sp

SWITCH = Device("nmos", 14, 0.13, 2)
BOTTOM_PLATE = Device("nmos", 2, 0.13)
SMALL_NMOS = Device("nmos", 1, 0.13)
GATE_NMOS = Device("nmos", 3, 0.13)
TOP_PLATE = Device("pmos", 3, 0.13)
PROTECT = Device("pmos", 4, 0.13)
SMALL_PMOS = Device("pmos", 1, 0.13)
RECHARGE = Device("pmos", 2, 0.13)
BOOST = Device("nmos", 13.1, 2.0, 2)
FOLLOWER = Device("pmos", 270, 0.5, 54)
SOURCE = Device("pmos", 200, 1.0, 40)
HOLD_CAP = Device("cmim", 44.7, 44.7)
OUT_CAP = Device("cmim", 28.3, 28.3)
PTAP = Device("ptap1", 0.78, 0.78)
DEVICES = [SWITCH, BOTTOM_PLATE, SMALL_NMOS, GATE_NMOS, TOP_PLATE, PROTECT, SMALL_PMOS, RECHARGE,
           BOOST, FOLLOWER, SOURCE, HOLD_CAP, OUT_CAP, PTAP]

# floorplan of a half (um): rows from the bottom edge up
VSS_STRAP, VDD_STRAP = 60.2, 61.0
OUT_CAP_Y = 1.6
SOURCE_Y = 38.0
FOLLOWER_Y = 46.5
HOLD_CAP_Y = 54.2
ROW_Y = 108.5
TOP = 125.4


# the n-well on ct that holds mt, mq, mpp and mct: no extraction gives its junction to the
# substrate, so benches/wells.sp adds it from these sizes
BOOST_WELL = (13.0 - 0.31, ROW_Y - 0.31, 20.5 + 0.31, ROW_Y + PROTECT.finger + 0.31)


def draw_half(cell, library, sign, side):
    """Switch, hold capacitor and follower of one side; returns the half and the channels that
    carry the shared lines, where the ports are labelled."""
    half = Half(cell, library, sign)
    hold, source, out = f"h{side}", f"in{side}", f"out{side}"

    # switch row and its two channels; the inputs come in from above, the hold node leaves below
    row_top = ROW_Y + max(SWITCH.finger, BOOST.finger)
    below = Channel(half, ROW_Y, -1, ["x", "m", "pn", "g", "cb", "ct", "p", "vdd", "vss"])
    phases = ("vdd", "phi1", "phi1b", "phi2")
    above = Channel(half, row_top + 0.6, +1, ["g", "p", "ct", "cb", "vss", "inp", "inn", "vdd",
                                              "phi1", "phi1b", "phi2", "phi2b"], phases)
    opposite = "inp" if side == "n" else "inn"

    # main switch and its off copy to the opposite input: their drain-source coupling in hold
    # cancels between the sides
    mos(half, SWITCH, 1.0, ROW_Y, [(source, "up"), None, (source, "up")], "g", below, above, beside=True)
    mos(half, SWITCH, 3.4, ROW_Y, [(opposite, "up"), None, (opposite, "up")], "vss", below, above, beside=True)
    drains = [1.0 + SWITCH.strip_x(1), 3.4 + SWITCH.strip_x(1)]

    tap(half, PTAP, 5.8, ROW_Y, "vss", below)
    mos(half, GATE_NMOS, 7.4, ROW_Y, ["vss", "x"], "phi1b", below, above)
    mos(half, GATE_NMOS, 9.0, ROW_Y, ["x", "g"], "vdd", below, above)
    mos(half, BOTTOM_PLATE, 10.6, ROW_Y, [(source, "up"), "cb"], "g", below, above, beside=True)

    # boosted PMOS in one n-well on ct
    mos(half, PROTECT, 13.0, ROW_Y, ["m", "g"], "cb", below, above)
    mos(half, TOP_PLATE, 14.6, ROW_Y, ["ct", "m"], "p", below, above)
    mos(half, SMALL_PMOS, 16.2, ROW_Y, ["ct", "p"], "phi1", below, above)
    mos(half, RECHARGE, 17.8, ROW_Y, ["ct", "vdd"], "phi2b", below, above)
    half.ntap(19.5, ROW_Y, 1.0, 1.0)
    below.reach("ct", 20.0, ROW_Y + 0.5)
    half.rect("NWell", *BOOST_WELL)

    mos(half, BOOST, 21.6, ROW_Y, ["cb", "cb", "cb"], "ct", below, above)
    mos(half, BOTTOM_PLATE, 27.7, ROW_Y, [(source, "up"), "cb"], "phi1", below, above, beside=True)
    mos(half, BOTTOM_PLATE, 29.5, ROW_Y, ["vss", "cb"], "phi2", below, above)
    mos(half, SMALL_NMOS, 31.3, ROW_Y, ["cb", "pn"], "phi1", below, above)
    mos(half, SMALL_NMOS, 33.1, ROW_Y, ["pn", "p"], "vdd", below, above)
    tap(half, PTAP, 34.9, ROW_Y, "vss", below)

    # links between the channels on Metal4
    for net, x in (("g", 12.2), ("cb", 13.4), ("p", 15.0), ("ct", 21.0)):
        below.extend(net, x)
        above.extend(net, x)
        half.via("Metal3", "Metal4", x, below.track[net])
        half.via("Metal3", "Metal4", x, above.track[net])
        half.rect("Metal4", x - 0.15, below.track[net], x + 0.15, above.track[net])

    # input from the top edge
    input_x = 6.2
    above.extend(source, input_x)
    half.via("Metal3", "Metal4", input_x, above.track[source])
    half.rect("Metal4", input_x - 0.15, above.track[source], input_x + 0.15, TOP)
    half.label("Metal4", source, input_x, TOP - 0.3)

    # hold node: both drains down, joined, and up to the hold capacitor's top plate
    hold_y = HOLD_CAP_Y + 44.7 + 0.6 + 1.0 + 1.05
    for drain_x in drains:
        half.via("Metal1", "Metal2", drain_x, ROW_Y + 0.31)
        half.rect("Metal2", drain_x - STUB_WIDTH / 2, hold_y - STUB_WIDTH / 2, drain_x + STUB_WIDTH / 2, ROW_Y + 0.31)
    half.rect("Metal2", drains[0] - STUB_WIDTH / 2, hold_y - STUB_WIDTH / 2, drains[1] + STUB_WIDTH / 2, hold_y + STUB_WIDTH / 2)
    hold_x = 2.1 + 0.3 + 1.05
    half.stack("Metal2", "Metal5", hold_x, hold_y)
    half.top_stack(hold_x, hold_y)
    half.place(HOLD_CAP, 2.1, HOLD_CAP_Y)
    half.rect("TopMetal1", hold_x - 1.05, HOLD_CAP_Y + 44.0, hold_x + 1.05, hold_y)

    # follower and its current source
    middle = FOLLOWER.ng // 2
    under = Channel(half, FOLLOWER_Y, -1, [out, "vss", "vb"])
    strips = [out if i % 2 == 0 else "vss" for i in range(FOLLOWER.ng + 1)]
    gate_x, gate_y = mos(half, FOLLOWER, 1.5, FOLLOWER_Y, strips, hold, under, None, middle, True)
    half.stack("Metal1", "Metal5", gate_x, gate_y)
    half.top_stack(gate_x, gate_y)
    half.rect("TopMetal1", gate_x - 1.05, gate_y, gate_x + 1.05, HOLD_CAP_Y + 1.0)
    follower_end = 1.5 + FOLLOWER.width
    half.ntap(1.5, FOLLOWER_Y - 1.7, FOLLOWER.width + 1.0, 1.0)
    under.reach(out, follower_end + 0.5, FOLLOWER_Y - 1.2)
    half.rect("NWell", 1.5 - 0.31, FOLLOWER_Y - 2.01, follower_end + 1.31, FOLLOWER_Y + FOLLOWER.finger + 0.31)

    bottom = Channel(half, SOURCE_Y, -1, [out, "vdd"])
    strips = ["vdd" if i % 2 == 0 else out for i in range(SOURCE.ng + 1)]
    mos(half, SOURCE, 1.5, SOURCE_Y, strips, "vb", bottom, under, SOURCE.ng // 2, True)
    source_end = 1.5 + SOURCE.width
    half.ntap(1.5, SOURCE_Y - 1.7, SOURCE.width + 1.0, 1.0)
    bottom.reach("vdd", source_end + 0.5, SOURCE_Y - 1.2)
    half.rect("NWell", 1.5 - 0.31, SOURCE_Y - 2.01, source_end + 1.31, SOURCE_Y + SOURCE.finger + 0.31)

    # output: both channels' tracks joined, then up to the output capacitor
    link_x = 20.0
    half.via("Metal3", "Metal4", link_x, under.track[out])
    half.via("Metal3", "Metal4", link_x, bottom.track[out])
    half.rect("Metal4", link_x - 0.15, bottom.track[out], link_x + 0.15, under.track[out])
    cap_x = 10.0
    half.stack("Metal3", "Metal5", cap_x, bottom.track[out])
    half.top_stack(cap_x, bottom.track[out])
    half.place(OUT_CAP, 2.1, OUT_CAP_Y)
    half.rect("TopMetal1", cap_x - 1.05, OUT_CAP_Y + OUT_CAP.w - 0.6, cap_x + 1.05, bottom.track[out])
    half.label("Metal3", out, 12.0, bottom.track[out])

    # supplies: straps on Metal4 at the outer edge
    for channel, net, strap in ((below, "vss", VSS_STRAP), (above, "vss", VSS_STRAP), (under, "vss", VSS_STRAP),
                                (below, "vdd", VDD_STRAP), (above, "vdd", VDD_STRAP), (bottom, "vdd", VDD_STRAP)):
        channel.extend(net, strap)
        half.via("Metal3", "Metal4", strap, channel.track[net])
    half.rect("Metal4", VSS_STRAP - 0.2, OUT_CAP_Y, VSS_STRAP + 0.2, above.track["vss"])
    half.rect("Metal4", VDD_STRAP - 0.2, bottom.track["vdd"], VDD_STRAP + 0.2, above.track["vdd"])

    # hold and output capacitor bottom plates to the vss strap
    for cap, y in ((HOLD_CAP, HOLD_CAP_Y), (OUT_CAP, OUT_CAP_Y)):
        y += 2.0
        half.rect("Metal5", 2.1 + cap.w - 2.0, y - 1.0, VSS_STRAP + 0.4, y + 1.0)
        for dy in (-0.5, 0.0, 0.5):
            half.square("Via4", VSS_STRAP, y + dy, CUT)
            half.square("Metal4", VSS_STRAP, y + dy, STACK_PAD)

    # shared lines cross the centre line, so both halves see the same length
    for net in ("inp", "inn", "phi1", "phi1b", "phi2", "phi2b", "vss", "vdd", "vb"):
        (under if net == "vb" else above).extend(net, 0.0)
    under.extend("vss", 0.0)
    bottom.extend("vdd", 0.0)
    for channel in (below, above, under, bottom):
        channel.draw()
    return half, above, under


def build(out):
    out.parent.mkdir(parents=True, exist_ok=True)
    devices = out.parent / "nsh_core_devices.gds"
    print(f"nsh_core: device cells from the kit's PCells into {devices}", flush=True)
    make_device_library(DEVICES, devices)
    library = gdstk.read_gds(str(devices))
    cells = {cell.name: cell for cell in library.cells}
    missing = [device.name for device in DEVICES if device.name not in cells]
    if missing:
        raise SystemExit(f"nsh_core: PCell variants missing from {devices}: {missing}")

    top = gdstk.Cell("nsh_core")
    print("nsh_core: drawing the N side (right) and the P side (left)", flush=True)
    draw_half(top, cells, +1, "n")
    left, above, under = draw_half(top, cells, -1, "p")
    for net in ("phi1", "phi1b", "phi2", "phi2b"):
        left.label("Metal3", net, 0.0, above.track[net])
    for net in ("vss", "vdd"):
        left.label("Metal3", net, VSS_STRAP if net == "vss" else VDD_STRAP, above.track[net])
    left.label("Metal3", "vb", 0.0, under.track["vb"])

    result = gdstk.Library("nsh_core", unit=1e-6, precision=1e-9)
    result.add(top, *top.dependencies(True))
    result.write_gds(str(out))
    x0, y0, x1, y1 = BOOST_WELL
    print(f"nsh_core: n-well on ct {x1 - x0:.2f} um x {y1 - y0:.2f} um a side", flush=True)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"nsh_core: wrote {out} ({x1 - x0:.1f} um x {y1 - y0:.1f} um)", flush=True)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/nsh_core.gds")
