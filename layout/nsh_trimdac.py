"""Layout of the trim DAC."""

import sys
from pathlib import Path

import gdstk

from draw import PAD, STUB_WIDTH, TRACK_WIDTH, Channel, Device, Side, make_device_library, mos

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------------------------
# devices, sized as in ip/nsh_trimdac.sp

UNIT = Device("nmos", 0.5, 16)
SMALL_SWITCH = Device("nmos", 0.5, 0.13)
LARGE_SWITCH = Device("nmos", 1.0, 0.13)
INVERTER_N = SMALL_SWITCH
INVERTER_P = Device("pmos", 1, 0.13)

# unit array: a 4 x 8 common-centroid array inside a ring of dummy units, one unit a slot.
# Rows from the bottom up, columns from the left; a digit is the bit that the unit sinks for,
# D the dummy unit. Every unit's mirror through the array's centre belongs to the same bit, so
# a linear gradient cancels in every bit; bit 0 has one unit, which is paired with the dummy
# unit instead. Each row holds two units of bit 4, one in an inner and one in an outer column,
# so that bit 4 also sees the array's mean square distance in x and in y.
PLACEMENT = [
    "4 2 3 4",
    "4 3 4 1",
    "3 4 4 3",
    "4 0 4 2",
    "2 4 D 4",
    "3 4 4 3",
    "1 4 3 4",
    "4 3 2 4",
]
COLUMNS = 4
DUMMY = "D"

# floorplan across (um, from the centre line outward): columns of units with their long gate
# across, the sources facing in the source gaps, where a substrate tap strip runs up the array,
# the drains facing in the drain gaps, where the steering lines run up
# source gap: a tap strip 0.4 clear of the units either side; drain gap: five steering lines at
# 0.6 um pitch, their landings 0.3 um clear of the drain strips
SOURCE_GAP = 1.58
DRAIN_GAP = 3.2
TAP = 0.78
INNER_X = SOURCE_GAP / 2
OUTER_X = INNER_X + UNIT.width + DRAIN_GAP
RING_X = OUTER_X + UNIT.width + SOURCE_GAP
MIDDLE_TAP_X = OUTER_X + UNIT.width + (SOURCE_GAP - TAP) / 2
EDGE_TAP_X = RING_X + UNIT.width + 0.4
DRAIN_LINES = INNER_X + UNIT.width + DRAIN_GAP / 2

# floorplan upward (um): pins, vss rail, the vb_n collector, the array, the channel of the
# steering and gate lines, the row of switches and inverters, the output track, vdd rail, pins
# row pitch: a unit's active, its gate contact row over it, and the poly space to the next
PIN_HEIGHT = 0.8
VSS_RAIL = (1.3, 3.5)
COLLECTOR_Y = 4.3
ARRAY_Y = 5.2
ROW_PITCH = 1.6
ROWS = len(PLACEMENT) + 2
ARRAY_TOP = ARRAY_Y + (ROWS - 1) * ROW_PITCH + UNIT.w
SWITCH_Y = 28.1
VDD_RAIL = (32.0, 34.2)
TOP = 35.5

# steering pairs across the centre line, bit 0 nearest; the inverters between them
SWITCH_X = [6.0 + 2.0 * bit for bit in range(5)]
INVERTER_X = [-4.2 + 1.6 * bit for bit in range(5)]
INVERTER_P_Y = SWITCH_Y + 1.6
VSS_BAR = (SWITCH_Y - 0.7, SWITCH_Y - 0.4)
VDD_BAR = (INVERTER_P_Y + 1.3, INVERTER_P_Y + 1.6)
NTAP_X = 3.6

# pins: outputs at the top edge, mirror-equal; trim lines at the bottom edge outside the bias
# block below; vb_n above the bias block's own vb_n pin
OUT_X = 10.0
TRIM_X = {4: -41.0, 3: -43.0, 2: -45.0, 1: -47.0, 0: -49.0}
VB_N_X = 6.0

# substrate tap strips from the vss rail up the array, the one on the centre line on to the
# inverters' vss bar
TAP_Y = VSS_RAIL[0] + 0.4
AXIS_TAP = Device("ptap1", TAP, round(VSS_BAR[1] - 0.1 - TAP_Y, 2))
ARRAY_TAP = Device("ptap1", TAP, round(ARRAY_TOP - TAP_Y, 2))
DEVICES = [UNIT, SMALL_SWITCH, LARGE_SWITCH, INVERTER_P, AXIS_TAP, ARRAY_TAP]

# the lower channel, top track first: the gate lines of the steering pairs (trim to the left of
# the inverters, its complement to the right, on one track), then the steering nodes
TRACKS = [f"t{bit}" for bit in range(4, -1, -1)] + [f"d{bit}" for bit in range(4, -1, -1)]


def slots():
    """Each slot of the array: (column, row, bit or DUMMY), bottom row first."""
    return [(column, row, entry)
            for row, line in enumerate(PLACEMENT) for column, entry in enumerate(line.split())]


def column_centre(column):
    """The centre of a unit's gate in an array column, in um from the centre line."""
    half = INNER_X if column in (1, 2) else OUTER_X
    sign = -1 if column < COLUMNS // 2 else 1
    return sign * (half + UNIT.gate_x(0))


def row_centre(row):
    """The centre of a unit's channel in an array row (the ring's bottom row is below row 0)."""
    return ARRAY_Y + (row + 1) * ROW_PITCH + UNIT.w / 2


def line_x(bit):
    """A steering line's place in a drain gap, from the centre line outward."""
    return DRAIN_LINES + (bit - 2) * 0.6


class Tracks:
    """Horizontal Metal3 tracks across the whole block; nets that share a track lie apart."""

    def __init__(self, cell, library):
        self.plain = Side(cell, library, +1)
        self.y = {}
        for index, name in enumerate(TRACKS):
            self.y[name] = SWITCH_Y - 0.9 - 0.6 * index
        self.span = {}

    def track(self, net):
        return self.y[net.replace("trimb", "t").replace("trim", "t")]

    def reach(self, side, net, x, y):
        """A pad on Metal1 at (x, y) of a side, a Metal2 stub down to the track, a cut onto it."""
        x = side.sign * x
        self.plain.via("Metal1", "Metal2", x, y)
        self.plain.rect("Metal2", x - STUB_WIDTH / 2, self.track(net), x + STUB_WIDTH / 2, y)
        self.land(net, x)

    def land(self, net, x):
        """A cut from a Metal2 line onto the track at x (absolute)."""
        y = self.track(net)
        self.plain.square("Metal2", x, y, PAD)
        self.plain.square("Via2", x, y, 0.19)
        self.span.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.span.items():
            y = self.track(net)
            self.plain.rect("Metal3", min(xs) - PAD / 2, y - TRACK_WIDTH / 2,
                            max(xs) + PAD / 2, y + TRACK_WIDTH / 2)


# ---------------------------------------------------------------------------------------------
# the unit array

def unit(side, x, y, drain, line=None):
    """One unit at (x, y) of a side, its drain the inner or the outer strip. An active unit's
    drain jogs on Metal1 to its steering line at line (low from an inner unit, high from an
    outer one, so the two jogs of a gap never meet), and its gate reaches up to Metal2; returns
    the jog's height. A dummy (no line) has drain, gate and source on one Metal1 bar, which the
    tap strips put on vss."""
    dummy = line is None
    centre, gate_y = mos(side, UNIT, x, y, [None, None], None, None, None)
    first, last = x + UNIT.strip_x(0), x + UNIT.strip_x(1)
    if dummy:
        side.rect("Metal1", first - 0.08, gate_y - 0.155, last + 0.08, gate_y + 0.155)
        for strip in (first, last):
            side.rect("Metal1", strip - 0.08, y + UNIT.w - 0.05, strip + 0.08, gate_y)
        return None
    side.via("Metal1", "Metal2", centre, gate_y)

    if drain == "inner":
        side.rect("Metal1", last - 0.08, y + 0.1, line + PAD / 2, y + 0.4)
        return y + 0.25
    side.rect("Metal1", first - 0.08, y + UNIT.w - 0.05, first + 0.08, y + 1.0)
    side.rect("Metal1", line - PAD / 2, y + 0.7, first + 0.08, y + 1.0)
    return y + 0.85


def draw_array(cell, library, lower):
    """Units, dummies, taps, bridges and the steering and bias lines of the array."""
    left, right = Side(cell, library, -1), Side(cell, library, +1)
    plain = right
    lowest = {}       # (side sign, bit): lowest jog of the bit's steering line in that gap
    gate_lines = {}   # column centre: rows with an active unit

    for row in range(ROWS):
        y = ARRAY_Y + row * ROW_PITCH
        ring_row = row in (0, ROWS - 1)
        entries = ["R"] * COLUMNS if ring_row else PLACEMENT[row - 1].split()

        for side, inner, outer in ((left, entries[1], entries[0]), (right, entries[2], entries[3])):
            # ring column: always a dummy
            unit(side, RING_X, y, None)
            for kind, x, entry in (("inner", INNER_X, inner), ("outer", OUTER_X, outer)):
                if entry in ("R", DUMMY):
                    unit(side, x, y, kind)
                else:
                    jog = unit(side, x, y, kind, line_x(int(entry)))
                    key = (side.sign, int(entry))
                    lowest[key] = min(lowest.get(key, jog), jog)
                    side.via("Metal1", "Metal2", line_x(int(entry)), jog)
                    gate_lines.setdefault(side.sign * (x + UNIT.gate_x(0)), []).append(y)

            # sources onto the tap strip between outer and ring columns, the ring's far end
            # onto the edge strip
            side.rect("Metal1", OUTER_X + UNIT.strip_x(1) - 0.08, y + 0.05,
                      RING_X + UNIT.strip_x(0) + 0.08, y + 0.45)
            side.rect("Metal1", RING_X + UNIT.strip_x(1) - 0.08, y + 0.05,
                      EDGE_TAP_X + TAP - 0.14, y + 0.45)
            if ring_row:
                side.rect("Metal1", INNER_X + UNIT.strip_x(1) - 0.08, y + 0.05,
                          OUTER_X + UNIT.strip_x(0) + 0.08, y + 0.45)

        # sources of the inner columns onto the tap strip on the centre line
        plain.rect("Metal1", -(INNER_X + UNIT.strip_x(0) + 0.08), y + 0.05,
                   INNER_X + UNIT.strip_x(0) + 0.08, y + 0.45)

    # substrate tap strips: on the centre line, between the outer and ring columns, at the edges
    plain.place(AXIS_TAP, -TAP / 2, TAP_Y)
    plain.rect("Metal1", -TAP / 2 + 0.14, TAP_Y + AXIS_TAP.l - 0.2, TAP / 2 - 0.14, VSS_BAR[1])
    for side in (left, right):
        for x in (MIDDLE_TAP_X, EDGE_TAP_X):
            side.place(ARRAY_TAP, x, TAP_Y)
            side.stack("Metal1", "Metal4", x + TAP / 2, sum(VSS_RAIL) / 2)
    plain.stack("Metal1", "Metal4", 0.0, sum(VSS_RAIL) / 2)

    # steering lines: Metal2 up each drain gap from the bit's lowest unit to its track
    for (sign, bit), low in lowest.items():
        x = sign * line_x(bit)
        plain.rect("Metal2", x - 0.15, low - 0.15, x + 0.15, lower.track(f"d{bit}"))
        lower.land(f"d{bit}", x)

    # bias lines: Metal2 down each active column onto the collector under the array
    for x, ys in gate_lines.items():
        plain.rect("Metal2", x - 0.15, COLLECTOR_Y - 0.15, x + 0.15,
                   max(ys) + UNIT.w + 0.38 + 0.145)
    xs = sorted(gate_lines)
    plain.rect("Metal2", xs[0] - 0.15, COLLECTOR_Y - 0.15, xs[-1] + 0.15, COLLECTOR_Y + 0.15)
    return sorted(lowest)


# ---------------------------------------------------------------------------------------------
# steering pairs and inverters

def switch(side, device, x, bit, out, gate, lower, above):
    """A steering switch: source down to its bit's steering track, drain up to the output
    track, the gate contacted beside the device under its active and reached from below."""
    y = SWITCH_Y
    side.place(device, x, y)
    lower.reach(side, f"d{bit}", x + device.strip_x(0), y + min(0.31, device.w / 2))
    above.reach(out, x + device.strip_x(1), y + device.w - 0.31)
    contact = x + device.width + 0.4
    side.rect("GatPoly", x + device.gate_x(0) - device.l / 2, y - 0.56, contact + 0.15, y - 0.10)
    side.square("Cont", contact, y - 0.38, 0.16)
    side.square("Metal1", contact, y - 0.38, 0.31)
    lower.reach(side, gate, contact, y - 0.38)


def inverter(plain, x, bit, lower):
    """NMOS under PMOS on one gate line: input on the left of the pair, output on the right."""
    yn, yp = SWITCH_Y, INVERTER_P_Y
    plain.place(INVERTER_N, x, yn)
    plain.place(INVERTER_P, x, yp)

    # one gate: poly between the two devices, contacted to the left of it
    middle = (yn + INVERTER_N.w + yp) / 2
    plain.rect("GatPoly", x + 0.34, yn + INVERTER_N.w + 0.1, x + 0.47, yp - 0.1)
    plain.rect("GatPoly", x - 0.20, middle - 0.15, x + 0.47, middle + 0.15)
    plain.square("Cont", x - 0.05, middle, 0.16)
    plain.square("Metal1", x - 0.05, middle, 0.31)
    lower.reach(plain, f"trim{bit}", x - 0.05, middle)

    # drains joined, sources to the bars
    drain = x + INVERTER_N.strip_x(1)
    plain.rect("Metal1", drain - 0.08, yn + INVERTER_N.w - 0.05, drain + 0.08, yp + 0.05)
    lower.reach(plain, f"trimb{bit}", drain, middle)
    source = x + INVERTER_N.strip_x(0)
    plain.rect("Metal1", source - 0.08, VSS_BAR[0], source + 0.08, yn + 0.1)
    plain.rect("Metal1", source - 0.08, yp + INVERTER_P.w - 0.1, source + 0.08, VDD_BAR[1])


def draw_logic(cell, library, lower):
    """Steering pairs mirrored about the centre line, the inverters between them."""
    plain = Side(cell, library, +1)
    for side, out, gate in ((Side(cell, library, -1), "outp", "trim"),
                            (Side(cell, library, +1), "outn", "trimb")):
        above = Channel(side, SWITCH_Y + LARGE_SWITCH.w, +1, [out])
        for bit in range(5):
            device = SMALL_SWITCH if bit < 3 else LARGE_SWITCH
            switch(side, device, SWITCH_X[bit], bit, out, f"{gate}{bit}", lower, above)

        # output: the track up on Metal3 under the vdd rail to the pin at the top edge
        above.extend(out, OUT_X)
        above.draw()
        side.rect("Metal3", OUT_X - 0.15, above.track[out], OUT_X + 0.15, TOP - 0.4)
        side.via("Metal3", "Metal4", OUT_X, TOP - 0.4)
        side.rect("Metal4", OUT_X - 0.2, TOP - PIN_HEIGHT, OUT_X + 0.2, TOP)
        side.label("Metal4", out, OUT_X, TOP - 0.3)

    for bit, x in enumerate(INVERTER_X):
        inverter(plain, x, bit, lower)

    # bars: vss under the NMOS (onto the tap strip on the centre line), vdd over the PMOS
    first, last = INVERTER_X[0], INVERTER_X[-1]
    plain.rect("Metal1", first - 0.1, VSS_BAR[0], last + 0.8, VSS_BAR[1])
    plain.rect("Metal1", first - 0.1, VDD_BAR[0], NTAP_X + 1.0, VDD_BAR[1])

    # one n-well for the PMOS with its tie to vdd
    plain.ntap(NTAP_X, INVERTER_P_Y, 1.0, 1.0)
    plain.rect("Metal1", NTAP_X + 0.02, INVERTER_P_Y + 0.9, NTAP_X + 0.98, VDD_BAR[1])
    plain.rect("NWell", first - 0.31, INVERTER_P_Y - 0.31, NTAP_X + 1.31,
               INVERTER_P_Y + INVERTER_P.w + 0.31)

    # vdd: the bar up to the rail
    plain.stack("Metal1", "Metal4", 0.0, sum(VDD_BAR) / 2)
    plain.rect("Metal4", -0.2, sum(VDD_BAR) / 2, 0.2, VDD_RAIL[0] + 0.5)


# ---------------------------------------------------------------------------------------------
# rails and the pins at the bottom edge

def draw_edges(cell, library, lower, width):
    """The rails across the block, and the pins at the bottom edge with their lines."""
    plain = Side(cell, library, +1)
    plain.rect("Metal4", -width, VSS_RAIL[0], width, VSS_RAIL[1])
    plain.rect("Metal4", -width, VDD_RAIL[0], width, VDD_RAIL[1])
    plain.label("Metal4", "vss", -width + 1.0, sum(VSS_RAIL) / 2)
    plain.label("Metal4", "vdd", -width + 1.0, sum(VDD_RAIL) / 2)

    # trim lines: Metal2 under the vss rail and past the left ring column up to their tracks
    for bit, x in TRIM_X.items():
        plain.stack("Metal2", "Metal4", x, PIN_HEIGHT / 2)
        plain.rect("Metal4", x - 0.2, 0.0, x + 0.2, PIN_HEIGHT)
        plain.label("Metal4", f"trim{bit}", x, 0.3)
        plain.rect("Metal2", x - 0.15, PIN_HEIGHT / 2, x + 0.15, lower.track(f"t{bit}"))
        lower.land(f"trim{bit}", x)

    # vb_n: from the collector down under the vss rail
    plain.stack("Metal2", "Metal4", VB_N_X, PIN_HEIGHT / 2)
    plain.rect("Metal4", VB_N_X - 0.2, 0.0, VB_N_X + 0.2, PIN_HEIGHT)
    plain.label("Metal4", "vb_n", VB_N_X, 0.3)
    plain.rect("Metal2", VB_N_X - 0.15, PIN_HEIGHT / 2, VB_N_X + 0.15, COLLECTOR_Y)


def build(out):
    out.parent.mkdir(parents=True, exist_ok=True)
    devices = out.parent / "nsh_trimdac_devices.gds"
    print(f"nsh_trimdac: device cells from the kit's PCells into {devices}", flush=True)
    make_device_library(list(dict.fromkeys(DEVICES)), devices)
    library = gdstk.read_gds(str(devices))
    cells = {cell.name: cell for cell in library.cells}
    missing = [device.name for device in DEVICES if device.name not in cells]
    if missing:
        raise SystemExit(f"nsh_trimdac: PCell variants missing from {devices}: {missing}")

    top = gdstk.Cell("nsh_trimdac")
    lower = Tracks(top, cells)
    print("nsh_trimdac: drawing the unit array (4 x 8 in a ring of dummies)", flush=True)
    for row, line in reversed(list(enumerate(PLACEMENT))):
        print(f"nsh_trimdac:   row {row}: {line}", flush=True)
    draw_array(top, cells, lower)
    print("nsh_trimdac: drawing the steering pairs and inverters", flush=True)
    draw_logic(top, cells, lower)
    width = EDGE_TAP_X + TAP + 0.4
    draw_edges(top, cells, lower, width)
    lower.draw()

    result = gdstk.Library("nsh_trimdac", unit=1e-6, precision=1e-9)
    result.add(top, *top.dependencies(True))
    result.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"nsh_trimdac: wrote {out} ({x1 - x0:.1f} um x {y1 - y0:.1f} um, "
          f"x {x0:.2f} to {x1:.2f}, y {y0:.2f} to {y1:.2f})", flush=True)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/nsh_trimdac.gds")
