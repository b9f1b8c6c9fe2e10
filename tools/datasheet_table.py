"""Characteristics table of the datasheet from a sign-off run."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from readme_table import configuration, view     # noqa: E402

START, END = "<!-- characteristics: start -->", "<!-- characteristics: end -->"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
DATASHEET = Path("doc/datasheet.md")


def limit(row) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def figures(run: Path) -> dict:
    """{row: {corner: [values]}} from the run's spec/values.csv, every line read."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet_table: {path}: no such file")
    out: dict = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            sys.exit(f"datasheet_table: {path}: not a values table")
        for line in reader:
            words = line["where"].replace(",", "").split()
            corner = words[0]
            # the row's own condition, as 'temp=85' or 'mean of 40 samples', without sample numbers
            condition = " ".join(w for i, w in enumerate(words[1:], 1)
                                 if w != "sample" and not (words[i - 1] == "sample" and w.isdigit()))
            if corner not in CORNERS:
                sys.exit(f"datasheet_table: {path}: corner {line['where']!r} is not one of {CORNERS}")
            try:
                value = float(line["value"])
            except ValueError:
                sys.exit(f"datasheet_table: {path}: {line['row']} at {line['where']}: "
                         f"{line['value']!r} is not a number")
            out.setdefault(line["row"], {}).setdefault(corner, []).append((value, condition))
    return out


def cell(found) -> str:
    if not found:
        return ""
    values = [value for value, _ in found]
    conditions = sorted({condition for _, condition in found if condition})
    low, high = min(values), max(values)
    text = f"{low:.5g}" if len(values) == 1 or low == high else f"{low:.5g} to {high:.5g}"
    notes = ([f"{len(values)} samples"] if len(values) > 1 else []) + conditions
    return f"{text} ({', '.join(notes)})" if notes else text


def table(run: Path) -> list[str]:
    rows, benches = configuration()
    found = figures(run)
    out = ["| row | limit | unit | " + " | ".join(CORNERS) + " | view |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        at = found.get(row["name"], {})
        bench = benches.get(row["figure"].split(".")[0])
        if not at or bench is None:
            sys.exit(f"datasheet_table: row {row['name']} has no figure in the run")
        cells = [cell(at.get(corner, [])) for corner in CORNERS]
        out.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                   + f" | {view(bench)} |")
    return out


def main(argv) -> int:
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/noshold")
    print(f"datasheet_table: reading {run / 'spec' / 'values.csv'}", flush=True)
    lines = table(run)
    text = DATASHEET.read_text()
    if text.count(START) != 1 or text.count(END) != 1:
        sys.exit(f"datasheet_table: {DATASHEET} needs one {START} and one {END}")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    DATASHEET.write_text(head + START + "\n" + "\n".join(lines) + "\n" + END + tail)
    print(f"datasheet_table: wrote {len(lines) - 2} rows into {DATASHEET}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
