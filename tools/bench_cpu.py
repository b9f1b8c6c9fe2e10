"""CPU-minutes of each bench of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

# a command bench's own count of ngspice's CPU, in its log
CPU_NOTE = re.compile(r"ngspice CPU ([0-9.]+) s")
CPU_FIGURE = re.compile(r"^cpu_min = ([0-9.eE+-]+)$", re.M)


class RunError(Exception):
    pass


def span_seconds(folder: Path) -> float:
    """From the first to the last change of a file below folder, s. A run has one ngspice
    thread, so on a machine with a core for each run this is about its CPU time."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise RunError(f"{folder}: fewer than two files, no span")
    return max(times) - min(times)


def own_cpu_seconds(folder: Path) -> float | None:
    """The ngspice CPU that a command bench printed for this run, s, or None for a deck."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    text = log.read_text()
    notes = [float(x) for x in CPU_NOTE.findall(text)]
    figures = [float(x) * 60 for x in CPU_FIGURE.findall(text)]
    if len(notes) + len(figures) != 1:
        raise RunError(f"{log}: {len(notes) + len(figures)} CPU figures, expected one")
    return (notes + figures)[0]


def benches(run: Path) -> list[tuple[str, int, float, float | None]]:
    """(bench, runs, span minutes, own CPU minutes or None) for each bench folder of run/spec."""
    spec = run / "spec"
    if not spec.is_dir():
        raise RunError(f"{spec}: no such folder (not a sign-off run)")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        folders = sorted(p for p in bench.iterdir() if p.is_dir())
        if not folders:
            raise RunError(f"{bench}: no run folder")
        spans = [span_seconds(f) for f in folders]
        own = [own_cpu_seconds(f) for f in folders]
        own_total = sum(own) / 60 if all(x is not None for x in own) else None
        rows.append((bench.name, len(folders), sum(spans) / 60, own_total))
    if not rows:
        raise RunError(f"{spec}: no bench folder")
    return sorted(rows, key=lambda row: -row[2])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 tools/bench_cpu.py", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/noshold", type=Path,
                        help="the run's folder (default build/signoff/noshold)")
    options = parser.parse_args(argv)
    try:
        rows = benches(options.run)
    except RunError as e:
        print(f"bench_cpu: {e}", file=sys.stderr)
        return 1
    print(f"bench_cpu: {options.run}: the span of each run folder's files, and the bench's own "
          "ngspice CPU where it prints one")
    print("| bench | runs | CPU-min (spans) | CPU-min (its own count) |")
    print("|---|---|---|---|")
    for name, runs, span, own in rows:
        print(f"| {name} | {runs} | {span:.1f} | {'' if own is None else f'{own:.1f}'} |")
    print(f"| in all | {sum(r[1] for r in rows)} | {sum(r[2] for r in rows):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
