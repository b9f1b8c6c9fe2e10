"""Layout of the follower and trim bias."""

import math
import sys
from pathlib import Path

import gdstk

from draw import (CUT, Channel, Device, Side, make_device_library, mos, snap, tap)

ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------------------------------------
# devices, sized as in ip/nsh_bias.sp

REFERENCE = Device("pmos", 5, 1.0)          # one finger of xmdp or xmpn, the follower source's
DAC_DIODE = Device("nmos", 1, 16.0, 2)      # two of the twelve fingers of xmdn
PULL_UP = Device("pmos", 4, 0.13)
INVERTER_P = Device("pmos", 1, 0.13)
INVERTER_N = Device("nmos", 0.5, 0.13)
PULL_DOWN = Device("nmos", 1, 0.13)
FILTER_RES = Device("rppd", 0.5, 19.2)
FILTER_CAP = Device("cmim", 25.8, 25.8)
PTAP = Device("ptap1", 0.78, 0.78)
PTAP_STRIP = Device("ptap1", 33.06, 0.78)
DEVICES = [REFERENCE, DAC_DIODE, PULL_UP, INVERTER_P, INVERTER_N, PULL_DOWN, FILTER_RES,
           FILTER_CAP, PTAP, PTAP_STRIP]

# floorplan (um): the block spans x -34..34, y 0..34
LEFT, RIGHT, TOP = -34.0, 34.0, 34.0
VDD_RAIL = (1.0, 3.0)
VSS_RAIL = (31.0, 33.0)
ROW_Y = 6.4                  # the PMOS row and the pd switches
RES_X, RES_Y = -3.0, 16.1    # the filter resistor, lying horizontally, body below RES_Y
DIODE_X, DIODE_Y = -4.0, 17.6
DIODE_PITCH = 1.5
DIODE_ROWS = 6
STRIP_Y = DIODE_Y + DIODE_ROWS * DIODE_PITCH - 0.1
CAP_X, CAP_Y = -33.0, 4.1
UNDER_RAIL = 30.4            # where vb and vb_n leave Metal4 to pass under the vss rail

# pins
IBIAS_X, PD_X, VB_X, VB_N_X = -6.0, 6.0, 0.0, 6.0

# vertical links on Metal4: vb on the axis, vb_n on the DAC diode's drain column, vss at the edge
VB_LINK = 0.0
VB_N_LINK = snap(DIODE_X + DAC_DIODE.strip_x(1))
VSS_LINK = 33.0
PDB_LINK = 9.9


def place_turned(half, device, x, y):
    """A device turned a quarter clockwise: its cell's (px, py) lands at (x + py, y - px)."""
    half.cell.add(gdstk.Reference(half.library[device.name], (snap(x), snap(y)),
                                  rotation=-math.pi / 2))


def riser(half, x, y0, y1):
    """A Metal2 line from y0 up to y1."""
    half.rect("Metal2", x - 0.145, y0 - 0.145, x + 0.145, y1 + 0.145)


def via2(half, x, y):
    half.square("Metal2", x, y, 0.29)
    half.square("Metal3", x, y, 0.29)
    half.square("Via2", x, y, CUT)


def draw_bias(cell, library):
    half = Side(cell, library, +1)

    # the PMOS row's channels: drains and sources below, gates above
    below = Channel(half, ROW_Y, -1, ["vss", "ibias", "vb_n", "vb", "pdb", "vdd"])
    row_top = ROW_Y + REFERENCE.finger
    above = Channel(half, row_top + 0.6, +1, ["ibias", "pdb", "pd", "vb"])

    # reference diode and DAC mirror, A B B A on one gate line, so that a gradient along the row
    # cancels in their ratio; the right pair mirrored
    quad = [(-3.5, ["vdd", "ibias"]), (-1.2, ["vdd", "vb_n"]), (1.1, ["vb_n", "vdd"]),
            (3.4, ["ibias", "vdd"])]
    gates = []
    for x, nets in quad:
        half.place(REFERENCE, x, ROW_Y)
        for index, net in enumerate(nets):
            below.reach(net, x + REFERENCE.strip_x(index), ROW_Y + 0.31)
        gates.append(x + REFERENCE.gate_x(0))
    gate_y = row_top + 0.38

    # one p+ implant over the four: theirs alone would stand 0.26 um apart (pSD.b)
    half.rect("pSD", quad[0][0] - 0.18, ROW_Y - 0.30, quad[-1][0] + REFERENCE.width + 0.18,
              row_top + 0.30)
    half.rect("GatPoly", gates[0] - 0.5, row_top + 0.10, gates[-1] + 0.5, row_top + 0.56)
    for x in gates:
        half.square("Cont", x, gate_y, 0.16)
    half.rect("Metal1", gates[0] - 0.155, row_top + 0.225, gates[-1] + 0.155, row_top + 0.535)
    for x in gates[1:3]:
        above.reach("ibias", x, gate_y)

    # n-well tie at the row's left end; one well on vdd for every PMOS
    half.ntap(-5.3, ROW_Y, 1.0, 1.0)
    below.reach("vdd", -4.8, ROW_Y + 0.5)

    # vb pull-up and the pd inverter's PMOS
    mos(half, PULL_UP, 6.7, ROW_Y, ["vdd", "vb"], "pdb", below, above)
    mos(half, INVERTER_P, 8.3, ROW_Y, ["vdd", "pdb"], "pd", below, above)
    well_end = 8.3 + INVERTER_P.width + 0.31
    half.rect("NWell", -5.3 - 0.31, ROW_Y - 0.31, well_end, row_top + 0.31)

    # the pd inverter's NMOS, the vb_n pull-down and their substrate tie
    mos(half, INVERTER_N, 10.8, ROW_Y, ["vss", "pdb"], "pd", below, above)
    mos(half, PULL_DOWN, 13.4, ROW_Y, ["vss", "vb_n"], "pd", below, above)
    tap(half, PTAP, 15.0, ROW_Y, "vss", below)

    # pdb from the inverter's drains up to the pull-up's gate
    below.extend("pdb", PDB_LINK)
    above.extend("pdb", PDB_LINK)
    via2(half, PDB_LINK, below.track["pdb"])
    via2(half, PDB_LINK, above.track["pdb"])
    riser(half, PDB_LINK, below.track["pdb"], above.track["pdb"])

    # filter resistor from ibias (left head) to vb (right head), above the gate channel
    place_turned(half, FILTER_RES, RES_X, RES_Y)
    head_y = RES_Y - 0.25
    above.reach("ibias", RES_X - 0.28, head_y)
    above.reach("vb", RES_X + FILTER_RES.l + 0.28, head_y)

    # DAC diode: rows of two 16 um fingers, source, drain, source; Metal1 columns join the
    # sources of every row and the drains with the gates
    columns = [DIODE_X + DAC_DIODE.strip_x(i) for i in range(3)]
    for row in range(DIODE_ROWS):
        y = DIODE_Y + row * DIODE_PITCH
        half.place(DAC_DIODE, DIODE_X, y)
        top = y + DAC_DIODE.finger
        first = DIODE_X + DAC_DIODE.gate_x(0) - DAC_DIODE.l / 2
        last = DIODE_X + DAC_DIODE.gate_x(1) + DAC_DIODE.l / 2
        half.rect("GatPoly", first, top + 0.10, last, top + 0.56)
        half.square("Cont", columns[1], top + 0.38, 0.16)
        half.square("Metal1", columns[1], top + 0.38, 0.31)
    half.place(PTAP_STRIP, DIODE_X, STRIP_Y)
    half.rect("Metal1", DIODE_X, STRIP_Y + 0.1, DIODE_X + PTAP_STRIP.w, STRIP_Y + 0.68)
    for x in (columns[0], columns[2]):
        half.rect("Metal1", x - 0.155, DIODE_Y, x + 0.155, STRIP_Y + 0.4)
    half.rect("Metal1", columns[1] - 0.155, DIODE_Y - 0.8,
              columns[1] + 0.155, DIODE_Y + (DIODE_ROWS - 1) * DIODE_PITCH + 1.0)
    half.stack("Metal1", "Metal4", VB_N_LINK, DIODE_Y - 0.6)

    # substrate strip up to the vss rail
    rail_y = sum(VSS_RAIL) / 2
    for x in (-2.5, 3.0, 9.0, 16.0, 22.0, 27.5):
        half.rect("Metal1", x - 0.2, STRIP_Y + 0.4, x + 0.2, rail_y)
        half.stack("Metal1", "Metal4", x, rail_y)

    # filter capacitor: top plate to the vdd rail through a stack beside it, bottom plate (vb)
    # to the vb link through a Metal5 tab
    half.place(FILTER_CAP, CAP_X, CAP_Y)
    plate_x = -20.0
    rail_mid = sum(VDD_RAIL) / 2
    half.top_stack(plate_x, rail_mid)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            half.via("Metal4", "Metal5", plate_x + dx, rail_mid + dy)
    half.rect("TopMetal1", plate_x - 1.05, rail_mid, plate_x + 1.05, CAP_Y + 1.0)
    cap_right = CAP_X + FILTER_CAP.w + 0.6
    tab_y = 17.0
    half.rect("Metal5", cap_right - 0.2, tab_y - 1.0, cap_right + 2.0, tab_y + 1.0)
    for dy in (-0.5, 0.0, 0.5):
        half.via("Metal4", "Metal5", cap_right + 1.2, tab_y + dy)
    half.rect("Metal4", cap_right + 0.9, tab_y - 0.65, VB_LINK + 0.15, tab_y + 0.65)

    # vertical links on Metal4
    for net, x in (("vb", VB_LINK), ("vb_n", VB_N_LINK)):
        below.extend(net, x)
        half.via("Metal3", "Metal4", x, below.track[net])
        half.rect("Metal4", x - 0.15, below.track[net], x + 0.15, UNDER_RAIL)
    above.extend("vb", VB_LINK)
    half.via("Metal3", "Metal4", VB_LINK, above.track["vb"])
    below.extend("vss", VSS_LINK)
    half.via("Metal3", "Metal4", VSS_LINK, below.track["vss"])
    half.rect("Metal4", VSS_LINK - 0.2, below.track["vss"], VSS_LINK + 0.2, VSS_RAIL[0] + 0.5)

    # vdd track up to its rail
    for x in (-2.2, 1.9, 5.5):
        below.extend("vdd", x)
        half.via("Metal3", "Metal4", x, below.track["vdd"])

    # bottom pins: Metal4 at the edge, down to Metal2 risers into the channels
    for net, x, channels in (("ibias", IBIAS_X, (below, above)), ("pd", PD_X, (above,))):
        half.rect("Metal4", x - 0.15, 0.0, x + 0.15, 0.6)
        half.stack("Metal2", "Metal4", x, 0.35)
        for channel in channels:
            channel.extend(net, x)
            via2(half, x, channel.track[net])
        riser(half, x, 0.35, max(channel.track[net] for channel in channels))
        half.label("Metal4", net, x, 0.3)

    # top pins: vb and vb_n pass under the vss rail on Metal3
    jog_y = UNDER_RAIL
    pin_y = TOP - 0.4
    for net, x, link in (("vb", VB_X, VB_LINK), ("vb_n", VB_N_X, VB_N_LINK)):
        half.via("Metal3", "Metal4", link, jog_y)
        half.rect("Metal3", min(x, link) - 0.15, jog_y - 0.15, max(x, link) + 0.15, jog_y + 0.15)
        half.rect("Metal3", x - 0.15, jog_y - 0.15, x + 0.15, pin_y)
        half.via("Metal3", "Metal4", x, pin_y)
        half.rect("Metal4", x - 0.15, pin_y - 0.145, x + 0.15, TOP)
        half.label("Metal4", net, x, TOP - 0.3)

    # supply rails on Metal4 across the block
    half.rect("Metal4", LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    half.rect("Metal4", LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    half.label("Metal4", "vdd", LEFT + 2.0, rail_mid)
    half.label("Metal4", "vss", LEFT + 2.0, rail_y)

    for channel in (below, above):
        channel.draw()


def build(out):
    out.parent.mkdir(parents=True, exist_ok=True)
    devices = out.parent / "nsh_bias_devices.gds"
    print(f"nsh_bias: device cells from the kit's PCells into {devices}", flush=True)
    make_device_library(DEVICES, devices)
    library = gdstk.read_gds(str(devices))
    cells = {cell.name: cell for cell in library.cells}
    missing = [device.name for device in DEVICES if device.name not in cells]
    if missing:
        raise SystemExit(f"nsh_bias: PCell variants missing from {devices}: {missing}")

    top = gdstk.Cell("nsh_bias")
    print("nsh_bias: drawing the reference row, the DAC diode, the filter and the pd switches",
          flush=True)
    draw_bias(top, cells)

    result = gdstk.Library("nsh_bias", unit=1e-6, precision=1e-9)
    result.add(top, *top.dependencies(True))
    result.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"nsh_bias: wrote {out} ({x1 - x0:.1f} um x {y1 - y0:.1f} um)", flush=True)


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/nsh_bias.gds")
