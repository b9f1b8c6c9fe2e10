"""Writes the results table of README.md from a sign-off run's spec/table.md.

Usage: python3 tools/readme_table.py [RUN_FOLDER]   (default build/signoff/noshold)
The table between the lines '<!-- results: start -->' and '<!-- results: end -->' in README.md is
replaced by the run's table, with each row's name (from signoff/noshold.limits.toml, then
signoff/noshold.toml, in the order signoff prints them) in place of its description. The text
above the table, which names the run, is written by hand.
"""
import re
import sys
import tomllib

START, END = "<!-- results: start -->", "<!-- results: end -->"


def row_names() -> list[str]:
    names = []
    for path in ("signoff/noshold.limits.toml", "signoff/noshold.toml"):
        with open(path, "rb") as f:
            names += [s["name"] for s in tomllib.load(f).get("spec", [])]
    return names


def table(run: str) -> str:
    lines = [l for l in open(f"{run}/spec/table.md") if l.startswith("|")][2:]
    names = row_names()
    if len(lines) != len(names):
        sys.exit(f"readme_table: {len(lines)} rows in the run's table, {len(names)} in the configuration")
    out = ["| row | limit | worst | unit | where | status |", "|---|---|---|---|---|---|"]
    for name, line in zip(names, lines):
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            sys.exit(f"readme_table: unexpected row {line.strip()!r}")
        _, limit, worst, unit, where, _, _, status = cells
        out.append(f"| {name} | {limit} | {worst} | {unit} | {where} | {status} |")
    return "\n".join(out)


def main() -> None:
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/noshold"
    text = open("README.md").read()
    if START not in text or END not in text:
        sys.exit("readme_table: README.md lacks the results markers")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    open("README.md", "w").write(f"{head}{START}\n{table(run)}\n{END}{tail}")


if __name__ == "__main__":
    main()
