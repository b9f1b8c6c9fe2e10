"""Capacitance of the wires between the macro's blocks."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from noshold import ngspice                      # noqa: E402

# the layout budgets of the wires between blocks (fF), and the pairs that must match (fF)
BUDGETS = {"phi1": 30.0, "phi1b": 30.0, "phi2": 30.0, "phi2b": 30.0,
           "outp": 20.0, "outn": 20.0, "vb": 30.0}
PAIRS = [("outp", "outn", 0.5)]


class WireError(Exception):
    """A netlist that can't be read, or a net that is missing."""


def say(text):
    print(f"wire_caps: {text}", flush=True)


def logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WireError(f"{path} can't be read: {error.strerror}")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def net_capacitance(path):
    """{net: total capacitance (F)} of a flat extracted netlist: each capacitor counts on both of
    its nets. Also the subcircuit's ports."""
    totals, ports = {}, None
    for line in logical_lines(path):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            ports = [t.lower() for t in tokens[2:] if "=" not in t]
        elif tokens[0][0].lower() == "c":
            if len(tokens) < 4:
                raise WireError(f"{path}: capacitor line '{line}' has no value")
            try:
                value = ngspice.value(tokens[3])
            except ValueError:
                raise WireError(f"{path}: '{tokens[3]}' in '{line}' is not a number")
            for node in tokens[1:3]:
                totals[node.lower()] = totals.get(node.lower(), 0.0) + value
    if ports is None:
        raise WireError(f"{path} holds no .subckt line")
    return totals, ports


def instances(path):
    """[(cell, [macro nets on its ports])] of the instances in the macro's schematic."""
    found = []
    for line in logical_lines(path):
        tokens = line.lower().split()
        if tokens and tokens[0].startswith("x"):
            found.append((tokens[-1], [t for t in tokens[1:-1] if "=" not in t]))
    if not found:
        raise WireError(f"{path} has no instance")
    return found


def wires(macro_path, block_paths, schematic_path):
    """{net: (macro total, blocks' total)} in F, for each net that joins blocks."""
    macro, _ = net_capacitance(macro_path)
    blocks = {}
    for path in block_paths:
        totals, ports = net_capacitance(path)
        name = Path(path).stem
        blocks[name] = (totals, ports)
    inside = {}
    for cell, nets in instances(schematic_path):
        if cell not in blocks:
            raise WireError(f"no extracted netlist of {cell} among {sorted(blocks)}")
        totals, ports = blocks[cell]
        if len(ports) != len(nets):
            raise WireError(f"{cell} has {len(ports)} ports in its netlist, {len(nets)} in {schematic_path}")
        for port, net in zip(ports, nets):
            inside[net] = inside.get(net, 0.0) + totals.get(port, 0.0)
    result = {}
    for net, total in inside.items():
        if net not in macro and total > 0:
            raise WireError(f"net {net} has no capacitance in {macro_path}, {total * 1e15:.3f} fF in its blocks")
        result[net] = (macro.get(net, 0.0), total)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("macro", help="the macro's flat extracted netlist (build/magic/noshold.spice)")
    parser.add_argument("blocks", nargs="+", help="each block's extracted netlist, named CELL.spice")
    parser.add_argument("--schematic", default=str(ROOT / "ip/noshold.sp"),
                        help="the macro's instances (ip/noshold.sp)")
    args = parser.parse_args(argv)
    say(f"reading {args.macro} against {', '.join(args.blocks)}")
    try:
        found = wires(args.macro, args.blocks, args.schematic)
    except WireError as error:
        print(f"wire_caps: stopped: {error}", file=sys.stderr, flush=True)
        return 1

    # each net: the macro's total less what its blocks hold
    failed = 0
    say(f"{'net':8s} {'macro fF':>9s} {'blocks fF':>9s} {'wire fF':>8s} {'budget fF':>9s}")
    wire = {}
    for net in sorted(found):
        total, inside = found[net]
        wire[net] = (total - inside) * 1e15
        budget = BUDGETS.get(net)
        verdict = ""
        if budget is not None:
            verdict = "within" if wire[net] <= budget else "OVER"
            failed += wire[net] > budget
        say(f"{net:8s} {total * 1e15:9.3f} {inside * 1e15:9.3f} {wire[net]:8.3f} "
            f"{'' if budget is None else f'{budget:9.1f}'} {verdict}")
    for net in sorted(set(BUDGETS) - set(wire)):
        failed += 1
        say(f"{net:8s} joins no blocks here: its budget can't be judged")
    for first, second, tolerance in PAIRS:
        if first not in wire or second not in wire:
            failed += 1
            say(f"{first} - {second}: a net of the pair joins no blocks here, not judged")
            continue
        difference = abs(wire[first] - wire[second])
        verdict = "within" if difference <= tolerance else "OVER"
        failed += difference > tolerance
        say(f"{first} - {second}: {difference:.3f} fF, tolerance {tolerance} fF, {verdict}")
    say(f"{failed} budget(s) missed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
