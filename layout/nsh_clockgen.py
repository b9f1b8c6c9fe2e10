"""Layout of the non-overlapping clock generator."""

import sys
from pathlib import Path

import gdstk

from draw import (CUT, PAD, STACK_PAD, STUB_WIDTH, TRACK_PITCH, TRACK_WIDTH, Device, Side,
                  make_device_library, substrate_tie)

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------------------------
# devices, sized as in ip/nsh_clockgen.sp: unit NMOS 0.5 um and PMOS 1 um, times the gate's s

def nmos(w):
    return Device("nmos", w, 0.13)


def pmos(w):
    return Device("pmos", w, 0.13)


# the gates in signal order, left to right: instance, kind, s, inputs, output. The phase outputs
# stand in the middle, over their pins on the bottom edge; xb2 and xb3 have their output on the
# left strip, so that the four pins fit within 3 um of the axis
GATES = [
    ("xe1", "inv", 1, ["phi2b"], "e1a"),
    ("xe2", "inv", 1, ["e1a"], "e1b"),
    ("xe3", "inv", 1, ["e1b"], "e1c"),
    ("xe4", "inv", 1, ["e1c"], "e1d"),
    ("xe5", "inv", 1, ["e1d"], "d2"),
    ("xn1", "nor2", 1, ["clkb", "d2"], "n1"),
    ("xa1", "inv", 1, ["n1"], "a1"),
    ("xa3", "inv", 1, ["phi1"], "a3"),
    ("xa4", "inv", 4, ["a3"], "a4"),
    ("xa2", "inv", 3, ["a1"], "phi1"),
    ("xnb", "nor2", 4, ["a4", "n1"], "phi1b"),
    ("xb2", "inv", 3, ["b1"], "phi2"),
    ("xb3", "inv", 3, ["phi2"], "phi2b"),
    ("xb1", "inv", 1, ["n2"], "b1"),
    ("xn2", "nor2", 1, ["clkg", "d1"], "n2"),
    ("xc1", "inv", 1, ["phi1b"], "c1a"),
    ("xc2", "inv", 1, ["c1a"], "c1b"),
    ("xc3", "inv", 1, ["c1b"], "c1c"),
    ("xc4", "inv", 1, ["c1c"], "c1d"),
    ("xc5", "inv", 1, ["c1d"], "d1"),
    ("xig", "inv", 1, ["clkb"], "clkg"),
    ("xib", "nand2", 1, ["clk", "pdb"], "clkb"),
    ("xpd", "inv", 1, ["pd"], "pdb"),
]
OUTPUT_LEFT = {"xb2", "xb3"}

# Metal3 tracks over the PMOS row, one a net; nets whose spans are apart share a track. The
# clock's track is the top one, since its riser to the top edge leaves it upward on Metal3
TRACKS = {
    "e1a": 0, "e1b": 0, "e1c": 0, "e1d": 0, "d2": 0, "a1": 0, "phi2": 0,
    "c1a": 0, "c1b": 0, "c1c": 0, "c1d": 0, "pdb": 0,
    "phi1": 1, "b1": 1, "d1": 1,
    "a3": 2, "a4": 2, "n2": 2,
    "n1": 3, "clkg": 3,
    "phi1b": 4,
    "phi2b": 5,
    "clkb": 6,
    "clk": 7,
}

# pins on the bottom edge, x in block coordinates (um)
PHASE_PINS = {"phi1": -2.4, "phi1b": -0.8, "phi2": 0.8, "phi2b": 2.4}

# floorplan (um): from the bottom edge up
PIN_Y = 0.45
VSS_RAIL = (1.1, 3.3)
VSS_BUS = (1.5, 3.0)
PTAP = (1.9, 2.6)
NMOS_TOP = 5.6
GATE_Y = 6.15
PMOS_BOTTOM = 6.8
TRACK_Y = 7.3
NTAP = (15.5, 16.3)
VDD_BUS = (15.4, 16.4)
VDD_RAIL = (15.2, 17.4)
CLK_Y = 17.95
TOP = 18.3

# columns, one for each gate input, the MOS PCell's origin at the column's x
COLUMN_PITCH = 1.6
FIRST_COLUMN = -19.6
GATE_DX = -0.40
LEFT, RIGHT = -20.8, 23.6
STRIP = (0.15, 0.66)


def track_y(net):
    return TRACK_Y + TRACK_PITCH * TRACKS[net]


class Wiring:
    """Metal2 risers from device pads to each net's Metal3 track, and the tracks themselves."""

    def __init__(self, half):
        self.half = half
        self.risers = {}
        self.drops = {}

    def pad(self, net, x, y, drop=False):
        """A Metal1 pad at (x, y) reaching the net's track; drop also takes it down to the pin row."""
        half = self.half
        half.via("Metal1", "Metal2", x, y)
        top = track_y(net)
        low = PIN_Y if drop else y
        if drop:
            self.drops[net] = x
        half.rect("Metal2", x - STUB_WIDTH / 2, low - PAD / 2, x + STUB_WIDTH / 2, top + PAD / 2)
        half.square("Via2", x, top, CUT)
        self.risers.setdefault(net, []).append(x)

    def extend(self, net, x):
        self.risers.setdefault(net, []).append(x)

    def draw(self):
        for net, xs in self.risers.items():
            y, start, end = track_y(net), min(xs) - PAD / 2, max(xs) + PAD / 2
            if end - start < 1.0:
                start, end = (start + end) / 2 - 0.5, (start + end) / 2 + 0.5
            self.half.rect("Metal3", start, y - TRACK_WIDTH / 2, end, y + TRACK_WIDTH / 2)

    def check(self):
        """Nets on one track must not meet: 0.5 um between their ends at least."""
        spans = {}
        for net, xs in self.risers.items():
            spans.setdefault(TRACKS[net], []).append((min(xs) - PAD / 2, max(xs) + PAD / 2, net))
        for track, items in spans.items():
            items.sort()
            for (_, end, net), (start, _, other) in zip(items, items[1:]):
                if start - end < 0.5:
                    raise SystemExit(f"nsh_clockgen: {net} and {other} meet on track {track}")


def column(half, wiring, x, n_device, p_device, n_nets, p_nets, gate, drops=()):
    """One gate input: NMOS below, PMOS above, one poly line, contacted left of the column.
    Strip nets: vss or vdd go to the supply bus on Metal1, a name to its track, None is drawn
    by the gate (an inner series node). An NMOS strip or a gate on a net of drops also goes down
    to the pin row: the phases leave from their drains, pd reaches its gate."""
    half.place(n_device, x, NMOS_TOP - n_device.w)
    half.place(p_device, x, PMOS_BOTTOM)

    # source and drain strips
    for strip, net in zip(STRIP, n_nets):
        if net == "vss":
            half.rect("Metal1", x + strip - 0.08, VSS_BUS[1] - 0.1, x + strip + 0.08, NMOS_TOP - n_device.w + 0.1)
        elif net:
            wiring.pad(net, x + strip, NMOS_TOP - 0.25, drop=net in drops)
    for strip, net in zip(STRIP, p_nets):
        if net == "vdd":
            half.rect("Metal1", x + strip - 0.08, PMOS_BOTTOM + p_device.w - 0.1, x + strip + 0.08, VDD_BUS[0] + 0.1)
        elif net:
            wiring.pad(net, x + strip, PMOS_BOTTOM + 0.25)

    # gate: poly from the NMOS to the PMOS, contacted on a pad left of the column
    half.rect("GatPoly", x + 0.34, NMOS_TOP, x + 0.47, PMOS_BOTTOM)
    gate_x = x + GATE_DX
    half.rect("GatPoly", gate_x - 0.15, GATE_Y - 0.15, x + 0.47, GATE_Y + 0.15)
    half.square("Cont", gate_x, GATE_Y, 0.16)
    half.square("Metal1", gate_x, GATE_Y, 0.31)
    if gate in drops and gate not in PHASE_PINS:
        half.via("Metal1", "Metal2", gate_x, GATE_Y)
        half.rect("Metal2", gate_x - STUB_WIDTH / 2, PIN_Y - PAD / 2, gate_x + STUB_WIDTH / 2, GATE_Y + PAD / 2)
    else:
        wiring.pad(gate, gate_x, GATE_Y)
    return gate_x


def gate(half, wiring, index, name, kind, s, inputs, output, drops):
    """One gate of ip/nsh_clockgen.sp at its columns; returns the columns it took."""
    x = FIRST_COLUMN + index * COLUMN_PITCH
    if kind == "inv":
        n_nets, p_nets = ("vss", output), ("vdd", output)
        if name in OUTPUT_LEFT:
            n_nets, p_nets = n_nets[::-1], p_nets[::-1]
        column(half, wiring, x, nmos(0.5 * s), pmos(1.0 * s), n_nets, p_nets, inputs[0], drops)
        return 1

    b = x + COLUMN_PITCH
    if kind == "nor2":
        # parallel NMOS to vss; series PMOS, the input a at vdd, the inner node m on Metal1
        column(half, wiring, x, nmos(0.5 * s), pmos(2.0 * s), ("vss", output), ("vdd", None), inputs[0], drops)
        column(half, wiring, b, nmos(0.5 * s), pmos(2.0 * s), (output, "vss"), (None, output), inputs[1])
        y = PMOS_BOTTOM + 1.2
    else:
        # series NMOS, the input a at the output, the inner node m on Metal1; parallel PMOS to vdd
        column(half, wiring, x, nmos(1.0 * s), pmos(1.0 * s), (output, None), ("vdd", output), inputs[0], drops)
        column(half, wiring, b, nmos(1.0 * s), pmos(1.0 * s), (None, "vss"), ("vdd", output), inputs[1], drops)
        y = NMOS_TOP - 0.7
    half.rect("Metal1", x + STRIP[1] - 0.08, y, b + STRIP[0] + 0.08, y + 0.2)
    return 2


def devices():
    found = []
    for _, kind, s, _, _ in GATES:
        if kind == "inv":
            pair = [nmos(0.5 * s), pmos(1.0 * s)]
        elif kind == "nor2":
            pair = [nmos(0.5 * s), pmos(2.0 * s)]
        else:
            pair = [nmos(1.0 * s), pmos(1.0 * s)]
        found += [device for device in pair if device not in found]
    return found


def supplies(half, drops):
    """Tie strips under Metal1 buses, Metal4 rails over them, and stacks between the two."""
    substrate_tie(half, LEFT + 0.4, PTAP[0], RIGHT - LEFT - 0.8, PTAP[1] - PTAP[0])
    half.ntap(LEFT + 0.4, NTAP[0], RIGHT - LEFT - 0.8, NTAP[1] - NTAP[0])
    half.rect("NWell", LEFT + 0.05, PMOS_BOTTOM - 0.31, RIGHT - 0.05, NTAP[1] + 0.31)
    half.rect("Metal1", LEFT + 0.2, VSS_BUS[0], RIGHT - 0.2, VSS_BUS[1])
    half.rect("Metal1", LEFT + 0.2, VDD_BUS[0], RIGHT - 0.2, VDD_BUS[1])
    half.rect("Metal4", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    half.rect("Metal4", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])

    # stacks every 1.2 um, clear of the lines that pass under the rails
    vss_y, vdd_y = sum(VSS_BUS) / 2, sum(VDD_BUS) / 2
    x = LEFT + 0.8
    while x < RIGHT - 0.7:
        if all(abs(x - drop) >= 0.8 for drop in drops):
            half.stack("Metal1", "Metal4", x, vss_y)
        if abs(x) >= 0.8:
            half.stack("Metal1", "Metal4", x, vdd_y)
        x += 1.2
    half.label("Metal4", "vss", LEFT + 1.0, sum(VSS_RAIL) / 2)
    half.label("Metal4", "vdd", LEFT + 1.0, sum(VDD_RAIL) / 2)


def pin(half, net, x):
    """A Metal4 pin on the bottom edge, reached by Metal3 from the pin row."""
    half.via("Metal3", "Metal4", x, PIN_Y)
    half.rect("Metal4", x - 0.2, 0.0, x + 0.2, PIN_Y + 0.2)
    half.label("Metal4", net, x, 0.25)


def build(out):
    out.parent.mkdir(parents=True, exist_ok=True)
    library_path = out.parent / "nsh_clockgen_devices.gds"
    print(f"nsh_clockgen: device cells from the kit's PCells into {library_path}", flush=True)
    needed = devices()
    make_device_library(needed, library_path)
    library = gdstk.read_gds(str(library_path))
    cells = {cell.name: cell for cell in library.cells}
    missing = [device.name for device in needed if device.name not in cells]
    if missing:
        raise SystemExit(f"nsh_clockgen: PCell variants missing from {library_path}: {missing}")

    top = gdstk.Cell("nsh_clockgen")
    half = Side(top, cells, +1)
    wiring = Wiring(half)
    print(f"nsh_clockgen: {len(GATES)} gates in one row", flush=True)

    # the gates; the phase outputs and pd leave through the bottom edge
    drops = set(PHASE_PINS) | {"pd"}
    index, drop_x = 0, {}
    for name, kind, s, inputs, output in GATES:
        gate_x = FIRST_COLUMN + index * COLUMN_PITCH + GATE_DX
        used = gate(half, wiring, index, name, kind, s, inputs, output, drops)
        if "pd" in inputs:
            drop_x["pd"] = gate_x
        index += used
    drop_x.update(wiring.drops)
    wiring.extend("clk", 0.0)
    wiring.check()

    # pins: the phases each from its drop by Metal3 in the pin row, pd straight down, clk up
    # from its track on Metal3 under the vdd rail
    for net, x in PHASE_PINS.items():
        half.via("Metal2", "Metal3", drop_x[net], PIN_Y)
        half.rect("Metal3", min(x, drop_x[net]) - 0.2, PIN_Y - 0.15, max(x, drop_x[net]) + 0.2, PIN_Y + 0.15)
        pin(half, net, x)
    half.via("Metal2", "Metal3", drop_x["pd"], PIN_Y)
    half.square("Metal3", drop_x["pd"], PIN_Y, STACK_PAD)
    pin(half, "pd", drop_x["pd"])
    half.rect("Metal3", -0.15, track_y("clk"), 0.15, CLK_Y)
    half.via("Metal3", "Metal4", 0.0, CLK_Y)
    half.rect("Metal4", -0.2, CLK_Y - 0.2, 0.2, TOP)
    half.label("Metal4", "clk", 0.0, TOP - 0.15)

    wiring.draw()
    supplies(half, list(drop_x.values()))

    result = gdstk.Library("nsh_clockgen", unit=1e-6, precision=1e-9)
    result.add(top, *top.dependencies(True))
    result.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    pins = {**PHASE_PINS, "pd": drop_x["pd"]}
    print(f"nsh_clockgen: bottom pins {', '.join(f'{n} x={x:.2f}' for n, x in pins.items())}; "
          f"clk x=0.00 at the top", flush=True)
    print(f"nsh_clockgen: wrote {out} ({x1 - x0:.1f} um x {y1 - y0:.1f} um, "
          f"x {x0:.2f} to {x1:.2f}, y {y0:.2f} to {y1:.2f})", flush=True)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/nsh_clockgen.gds")
