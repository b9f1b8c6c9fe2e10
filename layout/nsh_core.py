"""Layout of the noshold core."""

import sys
from pathlib import Path

import gdstk

from draw import (CUT, PAD, STACK_PAD, STUB_WIDTH, TRACK_PITCH, TRACK_WIDTH, Channel, Device,
                  Side, make_device_library, mos, tap)

ROOT = Path(__file__).resolve().parents[1]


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
    half = Side(cell, library, sign)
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
