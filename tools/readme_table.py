"""Results table of the README from a sign-off run."""

import re
import sys
import tomllib
from pathlib import Path

START, END = "<!-- results: start -->", "<!-- results: end -->"
CONFIGURATION = ("signoff/noshold.limits.toml", "signoff/noshold.toml")
# the drawn blocks, each simulated from its extracted netlist, by their short names
DRAWN = {"nsh_core": "core", "nsh_clockgen": "clock generator", "nsh_bias": "bias",
         "nsh_trimdac": "DAC"}


def configuration():
    """The rows in the order signoff prints them, and the benches by name."""
    rows, benches = [], {}
    for path in CONFIGURATION:
        with open(path, "rb") as f:
            data = tomllib.load(f)
        rows += data.get("spec", [])
        benches |= {bench["name"]: bench for bench in data.get("bench", [])}
    return rows, benches


def deck_text(path, seen=()):
    """A deck with the project's own .include files read in."""
    text = Path(path).read_text()
    for match in re.finditer(r"(?im)^\.include\s+(\S+)", text):
        name = match[1].strip("'\"")
        if Path(name).is_file() and name not in seen:
            text += "\n" + deck_text(name, (*seen, name))
    return text


# the model's benches: the figure comes from the model, its parameters from the extracted blocks
MODELS = {"model": "model (blocks extracted parameters)",
          "model_check": "model against blocks extracted"}


def view(bench):
    """'blocks extracted' where the bench simulates all four drawn blocks, the extracted ones
    named where it simulates some (and 'follower schematic' where the deck includes the
    follower's own), else 'schematic'; the model's own view for its benches."""
    if bench["name"] in MODELS:
        return MODELS[bench["name"]]
    if "deck" in bench:
        text = deck_text(bench["deck"])
        held = [cell for cell in DRAWN if re.search(rf"(?im)^x\S*\s.*\s{cell}\s*$", text)]
        follower = re.search(r"(?im)^\.include\s+ip/nsh_follower\.sp", text)
    else:
        held = [cell for cell in DRAWN if cell in bench.get("cell", [])]
        follower = None
    if len(held) == len(DRAWN):
        return "blocks extracted"
    if not held:
        return "schematic"
    named = " and ".join(DRAWN[cell] for cell in held) + " extracted"
    return named + (", follower schematic" if follower else "")


def table(run):
    # the run's rows, in the configuration's order
    lines = [line for line in open(f"{run}/spec/table.md") if line.startswith("|")][2:]
    rows, benches = configuration()
    if len(lines) != len(rows):
        sys.exit(f"readme_table: {len(lines)} rows in the run's table, {len(rows)} in the configuration")

    # row, limit, figure, where, status and view
    out = ["| row | limit | worst | unit | where | status | view |", "|---|---|---|---|---|---|---|"]
    for row, line in zip(rows, lines):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            sys.exit(f"readme_table: unexpected row {line.strip()!r}")
        _, limit, worst, unit, where, _, _, status = cells
        bench = benches.get(row["figure"].split(".")[0])
        if bench is None and worst:
            sys.exit(f"readme_table: row {row['name']} has a figure but names no bench of the configuration")
        status = status.replace(" on the schematic", "")
        out.append(f"| {row['name']} | {limit} | {worst} | {unit} | {where} | {status} | {view(bench) if worst else ''} |")
    return "\n".join(out)


# only the table between the markers: the text above it, which names the run, is written by hand
def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/noshold"
    print(f"readme_table: rows of {run}/spec/table.md into README.md")
    text = open("README.md").read()
    if START not in text or END not in text:
        sys.exit("readme_table: README.md lacks the results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    open("README.md", "w").write(f"{head}{START}\n{table(run)}\n{END}{tail}")


if __name__ == "__main__":
    main()
