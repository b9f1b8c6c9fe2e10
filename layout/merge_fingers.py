"""Fingers of an extracted netlist merged per schematic instance."""

import argparse
import ast
import operator
import re
import sys
from pathlib import Path

# the project's root first on the path: layout/ also holds noshold.py, the macro's layout, which
# would hide the package noshold
ROOT = Path(__file__).resolve().parents[1]
while str(ROOT) in sys.path:
    sys.path.remove(str(ROOT))
sys.path.insert(0, str(ROOT))

from noshold import ngspice                      # noqa: E402

# the kit's MOS subcircuits
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# parameters summed over the fingers of one instance
SUMMED = ("w", "as", "ad", "ps", "pd")

# widths and lengths agree within the 1 % that LVS allows
RELATIVE_TOLERANCE = 0.01



class MergeError(Exception):
    """A line that can't be read, or fingers that can't be given to one instance."""


def say(text):
    print(f"merge_fingers: {text}", flush=True)


def number(text, where):
    try:
        return ngspice.value(text)
    except ValueError:
        raise MergeError(f"{where}: '{text}' is not a number")


def close(a, b):
    return abs(a - b) <= RELATIVE_TOLERANCE * max(abs(a), abs(b))


def logical_lines(text, source):
    """Lines with their continuations joined, each with the numbers of its physical lines."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise MergeError(f"{source}:{number_}: continuation with no line before it: {raw}")
            first, joined, physical = lines[-1]
            lines[-1] = (first, joined + " " + raw[1:], physical + [raw])
        else:
            lines.append((number_, raw, [raw]))
    return lines


class Mos:
    """One MOS line: nodes, model and parameters in their written order."""

    def __init__(self, name, nodes, model, parameters, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.parameters = parameters
        self.where = where
        for key in ("w", "l"):
            if key not in parameters:
                raise MergeError(f"{where}: MOS {name} has no {key}")
        self.values = {key: number(parameters[key], where) for key in SUMMED + ("l",)
                       if key in parameters}
        self.fingers = int(round(number(parameters.get("ng", "1"), where)))
        if self.fingers < 1:
            raise MergeError(f"{where}: MOS {name} has ng={parameters['ng']}")

    def shorted(self):
        """Drain, gate, source and bulk on one net: a dummy that netgen drops for LVS."""
        return len({net.lower() for net in (self.drain, self.gate, self.source, self.bulk)}) == 1

    def key(self):
        """What fingers of one instance share: model, gate, bulk and the pair of channel nets."""
        nets = (self.gate, self.bulk, self.drain, self.source)
        gate, bulk, drain, source = (net.lower() for net in nets)
        return (self.model, gate, bulk, frozenset((drain, source)))


# a number with its SPICE scale in an expression, and the arithmetic that an expression may use
EXPRESSION_NUMBER = re.compile(r"(?<![a-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?![a-z_0-9])")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, parameters, where):
    """A parameter's value: a SPICE number, or an expression {...} of numbers and the subcircuit's
    parameters with + - * / and brackets."""
    text = text.strip().lower()
    if not (text.startswith("{") and text.endswith("}")):
        return number(text, where)
    body = EXPRESSION_NUMBER.sub(
        lambda m: repr(float(m[1]) * ngspice.SCALE.get(m[2] or "", 1.0)), text[1:-1])

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise MergeError(f"{where}: {text} names {node.id}, which is no parameter here")
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise MergeError(f"{where}: can't evaluate {text}")

    try:
        return walk(ast.parse(body, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise MergeError(f"{where}: can't evaluate {text}: {error}")


def mos_line(tokens, where, context=None):
    """A MOS from the tokens of an X line, or None for another subcircuit. Within a subcircuit,
    context holds its parameters, and an expression {...} is written back as its value."""
    models = [index for index, token in enumerate(tokens) if token.lower() in MOS_MODELS]
    if not models:
        return None
    if models != [5]:
        raise MergeError(f"{where}: a MOS line needs four nodes before its model: "
                         + " ".join(tokens))
    parameters = {}
    for token in tokens[6:]:
        if token.count("=") != 1 or token.startswith("=") or token.endswith("="):
            raise MergeError(f"{where}: parameter '{token}' is not NAME=VALUE")
        key, value = token.split("=")
        key = key.lower()
        if key in parameters:
            raise MergeError(f"{where}: parameter {key} given twice")
        if context is not None and value.startswith("{"):
            value = repr(evaluate(value, context, where))
        parameters[key] = value
    return Mos(tokens[0], tokens[1:5], tokens[5].lower(), parameters, where)


def read_extracted(path):
    """Magic's flat netlist: its lines in order, each a MOS or a line that passes unchanged."""
    with open(path) as handle:
        text = handle.read()
    entries = []
    for first, joined, physical in logical_lines(text, path):
        where = f"{path}:{first}"
        stripped = joined.strip()
        if not stripped or stripped.startswith("*"):
            entries.append(("text", physical))
            continue
        letter = stripped[0].lower()
        if stripped.startswith("."):
            entries.append(("text", physical))
        elif letter == "x":
            mos = mos_line(stripped.split(), where)
            entries.append(("text", physical) if mos is None else ("mos", mos))
        elif letter == "c":
            tokens = stripped.split()
            if len(tokens) < 4:
                raise MergeError(f"{where}: a capacitor needs two nodes and a value: {stripped}")
            entries.append(("capacitor", physical, number(tokens[3], where)))
        elif letter == "r":
            tokens = stripped.split()
            if len(tokens) < 4:
                raise MergeError(f"{where}: a resistor needs two nodes and a value: {stripped}")
            number(tokens[3], where)
            entries.append(("text", physical))
        else:
            raise MergeError(f"{where}: can't read this line: {stripped}")
    return entries


def read_subcircuits(path):
    """The schematic's subcircuits: ports and element lines of each, lower case, and the default
    parameters that each .subckt line gives (name=value after its ports)."""
    with open(path) as handle:
        text = handle.read()
    defaults = {}
    for _, line, _ in logical_lines(text, path):
        tokens = line.lower().split()
        if tokens[:1] == [".subckt"] and len(tokens) > 1 and tokens[1] not in defaults:
            defaults[tokens[1]] = [token.split("=", 1) for token in tokens[2:] if "=" in token]
    return ngspice.subcircuits(text.splitlines()), defaults


def flatten(schematic, cell, source):
    """The schematic's MOS instances with flat names and nets, as the extraction names them,
    each subcircuit's parameters applied."""
    circuits, defaults = schematic
    if cell.lower() not in circuits:
        raise MergeError(f"the schematic has no subcircuit {cell}")
    devices = []

    def walk(name, prefix, nets, context):
        ports, elements = circuits[name]
        for tokens in elements:
            if not tokens[0].startswith("x"):
                continue
            where = f"{source}, {tokens[0]} in {name}"
            flat_name = prefix + tokens[0]
            mos = mos_line(tokens, where, context)
            if mos is not None:
                mos.name = flat_name
                mos.drain, mos.gate, mos.source, mos.bulk = (
                    net(node, prefix, nets) for node in tokens[1:5])
                devices.append(mos)
                continue

            # a subcircuit of the schematic: nodes up to its name
            nodes = [token for token in tokens[1:] if "=" not in token]
            inner = nodes[-1] if nodes else None
            if inner in circuits:
                inner_ports = circuits[inner][0]
                outer = nodes[:-1]
                if len(outer) != len(inner_ports):
                    raise MergeError(f"{where}: {tokens[0]} gives {len(outer)} nodes to {inner}, "
                                     f"which has {len(inner_ports)} ports")
                mapping = {port: net(node, prefix, nets)
                           for port, node in zip(inner_ports, outer)}

                # the inner subcircuit's parameters: its defaults, then the instance's own
                inner_context = {key: evaluate(value, {}, where) for key, value in defaults.get(inner, [])}
                for token in tokens[1:]:
                    if "=" in token:
                        key, value = token.split("=", 1)
                        inner_context[key] = evaluate(value, context, where)
                walk(inner, flat_name + "_", mapping, inner_context)

    def net(node, prefix, nets):
        return nets.get(node, prefix + node)

    top_ports = circuits[cell.lower()][0]
    walk(cell.lower(), "", {port: port for port in top_ports},
         {key: evaluate(value, {}, source) for key, value in defaults.get(cell.lower(), [])})
    return devices


def give_fingers(instances, fingers):
    """Fingers of one key shared out among the schematic instances on it, in netlist order."""
    left = list(fingers)
    shares = []
    for instance in instances:
        width = instance.values["w"] / instance.fingers
        share = []
        for finger in list(left):
            if len(share) == instance.fingers:
                break
            if close(finger.values["w"] / finger.fingers, width) and \
                    close(finger.values["l"], instance.values["l"]):
                share.append(finger)
                left.remove(finger)
        if sum(finger.fingers for finger in share) != instance.fingers:
            found = ", ".join(finger.where for finger in share) or "none"
            raise MergeError(f"schematic instance {instance.name} ({instance.where}) needs "
                             f"{instance.fingers} fingers of w={width * 1e6:.6g}u "
                             f"l={instance.values['l'] * 1e6:.6g}u, found {found}")
        shares.append((instance, share))
    if left:
        raise MergeError(f"{left[0].where}: finger {left[0].name} belongs to no schematic "
                         f"instance on the same nets, gate, bulk and l")
    return shares


def unit(value, scale, suffix):
    return f"{value / scale:.7g}{suffix}"


def merged_line(instance, share):
    """One MOS line for the fingers of one schematic instance, oriented as the schematic."""
    sums = dict.fromkeys(SUMMED, 0.0)
    first = share[0]
    for finger in share:
        for key in ("as", "ad", "ps", "pd"):
            if key not in finger.values:
                raise MergeError(f"{finger.where}: finger {finger.name} has no {key}")
        others = {key: value for key, value in finger.parameters.items()
                  if key not in SUMMED + ("ng",)}
        first_others = {key: value for key, value in first.parameters.items()
                        if key not in SUMMED + ("ng",)}
        if others != first_others:
            raise MergeError(f"{finger.where}: finger {finger.name} has parameters other than "
                             f"those of {first.name} ({first.where})")

        # each finger's areas by its own orientation
        reversed_ = finger.drain.lower() != instance.drain
        sums["w"] += finger.values["w"]
        sums["ad"] += finger.values["as" if reversed_ else "ad"]
        sums["as"] += finger.values["ad" if reversed_ else "as"]
        sums["pd"] += finger.values["ps" if reversed_ else "pd"]
        sums["ps"] += finger.values["pd" if reversed_ else "ps"]

    fingers = sum(finger.fingers for finger in share)
    written = {"w": unit(sums["w"], 1e-6, "u"), "ng": str(fingers),
               "as": unit(sums["as"], 1e-12, "p"), "ad": unit(sums["ad"], 1e-12, "p"),
               "ps": unit(sums["ps"], 1e-6, "u"), "pd": unit(sums["pd"], 1e-6, "u")}
    parameters = []
    for key, value in first.parameters.items():
        parameters.append(f"{key}={written.get(key, value)}")
        if key == "l" and "ng" not in first.parameters:
            parameters.append(f"ng={fingers}")
    nodes = (instance.drain, instance.gate, instance.source, instance.bulk)
    return " ".join([instance.name, *nodes, first.model, *parameters])


def merge(extracted_path, schematic_path, cell):
    """The merged netlist's lines, and the capacitance of the extraction and of the result."""
    entries = read_extracted(extracted_path)
    schematic = flatten(read_subcircuits(schematic_path), cell, schematic_path)

    # schematic instances and fingers by key; a shorted dummy that no schematic instance is
    # made of is dropped, as netgen drops it for LVS
    instances = {}
    for device in schematic:
        instances.setdefault(device.key(), []).append(device)
    fingers = {}
    dropped = []
    for entry in entries:
        if entry[0] == "mos":
            finger = entry[1]
            if finger.shorted() and finger.key() not in instances:
                dropped.append(finger)
            else:
                fingers.setdefault(finger.key(), []).append(finger)
    for key, group in instances.items():
        if key not in fingers:
            device = group[0]
            raise MergeError(f"schematic instance {device.name} ({device.where}): no finger of "
                             f"{device.model} with gate {device.gate}, bulk {device.bulk} and "
                             f"channel {' '.join(sorted(key[3]))} in {extracted_path}")
    for key, group in fingers.items():
        if key not in instances:
            finger = group[0]
            raise MergeError(f"{finger.where}: finger {finger.name} belongs to no schematic "
                             f"instance on the same nets, gate and bulk")

    # each instance written where its first finger stood
    lines_at = {}
    for key, group in instances.items():
        for instance, share in give_fingers(group, fingers[key]):
            lines_at[id(share[0])] = merged_line(instance, share)

    lines = []
    capacitance = 0.0
    for entry in entries:
        if entry[0] == "mos":
            if id(entry[1]) in lines_at:
                lines.append(lines_at[id(entry[1])])
        else:
            lines.extend(entry[1])
            if entry[0] == "capacitor":
                capacitance += entry[2]
    finger_count = sum(1 for entry in entries if entry[0] == "mos")
    return lines, capacitance, len(schematic), finger_count, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's flat netlist of the cell")
    parser.add_argument("schematic", help="the cell's schematic, with its subcircuits")
    parser.add_argument("output", help="the merged netlist to write")
    parser.add_argument("--cell", required=True, help="the cell's subcircuit name")
    arguments = parser.parse_args()

    say(f"reading {arguments.extracted} against {arguments.schematic} ({arguments.cell})")
    try:
        lines, capacitance, devices, finger_count, dropped = merge(
            arguments.extracted, arguments.schematic, arguments.cell)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: stopped: {error}", file=sys.stderr, flush=True)
        return 1

    # the title says how the file was made; Magic's own title gives way to it
    title = (f"* {arguments.cell}, extracted by Magic, fingers merged per schematic instance "
             "by layout/merge_fingers.py (made by make, not edited by hand)")
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join([title] + lines) + "\n")

    # capacitance read back from the written file
    try:
        written = sum(entry[2] for entry in read_extracted(arguments.output)
                      if entry[0] == "capacitor")
    except (MergeError, OSError) as error:
        print(f"merge_fingers: stopped: the written netlist can't be read back: {error}",
              file=sys.stderr, flush=True)
        return 1

    if dropped:
        nets = ", ".join(sorted({finger.drain for finger in dropped}))
        say(f"dropped {len(dropped)} shorted dummies (drain, gate, source and bulk on one net: "
            f"{nets}), as netgen does for LVS")
    say(f"{finger_count - len(dropped)} MOS fingers into {devices} devices, as many as the "
        "schematic has")
    say(f"capacitance: {capacitance * 1e15:.3f} fF in Magic's netlist, "
        f"{written * 1e15:.3f} fF in the merged one")
    say(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
