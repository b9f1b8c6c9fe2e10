"""Gate-oxide and drain-source stress of the macro's MOS."""

from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from .post import run_inputs
from .rawfile import read_raw
from .waveform import MeasurementError

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def read_netlist(path: str) -> list[str]:
    """Lines of a SPICE file with its .include files inlined and continuations joined."""
    base = os.path.dirname(path)
    out: list[str] = []
    for raw in open(path, encoding="ascii", errors="replace"):
        line = raw.rstrip("\n")
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
            continue
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = m.group(1).strip("'\"")
            inc = inc if os.path.isabs(inc) else os.path.join(base, inc)
            if os.path.basename(inc) == "cells.spice" or inc.startswith(base):
                out.extend(read_netlist(inc))
            continue
        out.append(line)
    return out


def subckts(lines: list[str]) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (ports, instance lines as token lists)} of every .subckt."""
    defs, cur = {}, None
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            ports = [t.lower() for t in tok[2:] if "=" not in t]
            cur = (tok[1].lower(), ports, [])
        elif key == ".ends":
            if cur is None:
                raise MeasurementError(".ends without .subckt")
            defs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None and key.startswith("x"):
            cur[2].append([t.lower() for t in tok])
    return defs


def walk(defs, inst: list[str], prefix: str, conn: dict[str, str], out: list) -> None:
    """Walk one instance; append (instance path, cell, node names) of every instance of a kit
    cell (a cell that no .subckt of the netlist defines: MOS, cap_cmim, rppd)."""
    nodes = [t for t in inst[1:] if "=" not in t]
    cell, nodes = nodes[-1], nodes[:-1]
    path = prefix + inst[0]
    if cell not in defs:
        out.append((path, cell, [conn.get(n, n) for n in nodes]))
        return
    ports, body = defs[cell]
    if len(ports) != len(nodes):
        raise MeasurementError(f"{path}: {len(nodes)} nodes for {cell} with {len(ports)} ports")
    inner = dict(zip(ports, [conn.get(n, n) for n in nodes]))
    for sub in body:
        local = {}
        for n in [t for t in sub[1:] if "=" not in t][:-1]:
            local[n] = inner.get(n, n if n == "0" else f"{path}.{n}")
        walk(defs, sub, path + ".", local, out)


def flatten(defs, inst: list[str], prefix: str, conn: dict[str, str], out: list) -> None:
    """Walk one instance; append (device path, d, g, s, b node names) of every kit MOS."""
    found: list = []
    walk(defs, inst, prefix, conn, found)
    for path, cell, nodes in found:
        if cell in MOS:
            if len(nodes) != 4:
                raise MeasurementError(f"{path}: MOS with {len(nodes)} nodes")
            out.append((path, *nodes))


def top_instances(lines: list[str]) -> dict[str, list[str]]:
    """{name: token list} of the instance lines outside every .subckt."""
    found, depth = {}, 0
    for line in lines:
        tok = line.lower().split()
        if not tok:
            continue
        if tok[0] == ".subckt":
            depth += 1
        elif tok[0] == ".ends":
            depth -= 1
        elif depth == 0 and tok[0].startswith("x"):
            if tok[0] in found:
                raise MeasurementError(f"instance {tok[0]} stands twice at the top of the deck")
            found[tok[0]] = tok
    return found


def macro_blocks(lines: list[str], root: str = ROOT, macro: str = "noshold") -> list[list[str]]:
    """The macro's blocks at the top of the bench: the instances that ip/MACRO.sp makes."""
    path = os.path.join(root, "ip", f"{macro}.sp")
    names = [tok[0] for tok in subckts(read_netlist(path))[macro][1]]
    top = top_instances(lines)
    missing = [n for n in names if n not in top]
    if missing:
        raise MeasurementError(f"run.sp has no instance {', '.join(missing)} at its top (the blocks "
                               f"of ip/{macro}.sp)")
    return [top[n] for n in names]


def stress(rec: dict, devices: list) -> tuple[float, float, str]:
    """(max |VGS| or |VGD| over devices and time, max |VDS|, the worst devices in words)."""
    def v(n):
        if n in ("0", "gnd"):
            return 0.0
        if n not in rec:
            raise MeasurementError(f"node {n} is not in the record")
        return rec[n]
    vg_max, vds_max, worst, worst_ds = 0.0, 0.0, "", ""
    for path, d, g, s, b in devices:
        vgs = float(np.max(np.abs(v(g) - v(s)) + 0.0))
        vgd = float(np.max(np.abs(v(g) - v(d)) + 0.0))
        vds = float(np.max(np.abs(v(d) - v(s)) + 0.0))
        if max(vgs, vgd) > vg_max:
            vg_max = max(vgs, vgd)
            worst = f"{path} (d {d}, g {g}, s {s}): |VGS| {vgs:.4f} V, |VGD| {vgd:.4f} V"
        if vds > vds_max:
            vds_max = vds
            worst_ds = f"{path} (d {d}, s {s}): |VDS| {vds:.4f} V"
    return vg_max, vds_max, worst + "; worst drain-source: " + worst_ds


@dataclass(frozen=True)
class Stress:
    """The macro's stress over one or more records of one run."""
    vg_max: float                 # V: largest abs(VGS) or abs(VGD), every MOS, every record
    vds_core: float               # V: largest abs(VDS) over the MOS of nsh_core
    vds_macro: float              # V: largest abs(VDS) over every MOS
    devices: int
    core: int
    worst: str                    # the worst devices in words
    each: dict                    # {record: its vg_max}


def macro_stress(folder: str, records: list[str], macro: str = "noshold") -> Stress:
    """Gate stress over every MOS of the macro's blocks and drain-source stress over the core's,
    in each record NAME.raw of the run folder, with the run's netlist run.sp."""
    lines = read_netlist(os.path.join(folder, "run.sp"))

    # the kit's MOS under the macro's blocks (xcore, xclk, xbias, xdac and the variant's xota),
    # in either core view
    defs = subckts(lines)
    devices: list = []
    for block in macro_blocks(lines, macro=macro):
        flatten(defs, block, "", {}, devices)
    if len(devices) < 50:
        raise MeasurementError(f"only {len(devices)} MOS found in the macro's blocks")
    core = [d for d in devices if d[0].startswith("xcore.")]
    if len(core) < 10:
        raise MeasurementError(f"only {len(core)} MOS found under xcore")

    # the worst over the records
    vg_max, vds_core, vds_macro, worst, each = 0.0, 0.0, 0.0, "", {}
    for name in records:
        rec = read_raw(os.path.join(folder, name + ".raw"))
        vg, vds, text = stress(rec, devices)
        _, vds_c, text_core = stress(rec, core)
        each[name] = vg
        if vg >= vg_max:
            worst = f"{name}: {text}; under xcore: {text_core}"
        vg_max, vds_core, vds_macro = max(vg_max, vg), max(vds_core, vds_c), max(vds_macro, vds)
    return Stress(vg_max, vds_core, vds_macro, len(devices), len(core), worst, each)


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print("usage: python3 -m noshold.oxide BENCH [MACRO]", file=sys.stderr)
        return 2
    try:
        # gate stress over the macro; drain-source over the core, as nsh_bootstrap's budget bounds
        # it (the clock generator's stack nodes overshoot the rails at its edges: printed only)
        folder, vdd = run_inputs()
        s = macro_stress(folder, [argv[0]], macro=argv[1] if len(argv) == 2 else "noshold")
    except (KeyError, ValueError, OSError, MeasurementError) as e:
        print(f"oxide: {e}", file=sys.stderr)
        return 1

    # worst devices to stderr, figures to stdout
    print(f"oxide: {s.devices} MOS in the macro's blocks, {s.core} under xcore; worst gate: "
          f"{s.worst}", file=sys.stderr)
    print(f"vg_max_v = {s.vg_max:.6g}")
    print(f"vds_margin_mv = {1e3 * (vdd - s.vds_core):.6g}")
    print(f"vds_margin_macro_mv = {1e3 * (vdd - s.vds_macro):.6g}")
    print(f"devices = {s.devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
