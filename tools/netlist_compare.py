"""Per-finger and merged extracted netlists side by side."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("signoff/noshold.toml")
FOLDER = Path("build/compare")
EXTRACTED = re.compile(r'^extracted = "[^"]*"\n', re.M)
RELTOL = re.compile(r"reltol=[0-9.eE+-]+")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)

# the netlists: Magic's own where the cells have no extracted key (every drawn block per
# finger), or the merged ones
NETLISTS = ("finger", "merged")


class CompareError(Exception):
    pass


def say(text):
    print(f"netlist_compare: {text}", flush=True)


def configuration(netlist, reltol):
    """A copy of the models configuration with one netlist and one reltol, under build/."""
    text = CONFIG.read_text()
    if not EXTRACTED.search(text) or len(RELTOL.findall(text)) != 1:
        raise CompareError(f"{CONFIG}: expected extracted keys and one reltol")
    if netlist == "finger":
        text = EXTRACTED.sub("", text)
    text = RELTOL.sub(f"reltol={reltol}", text)
    path = FOLDER / "config" / f"{netlist}_{reltol}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# made by tools/netlist_compare.py from {CONFIG}, not edited by hand\n"
                    + text)
    return path


def figures(folder):
    """Every 'name = value' line that the bench's post or command printed, per run folder."""
    found = {}
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("post.log", "command.log"):
            continue
        values = dict(FIGURE.findall(log.read_text()))
        if values:
            found[str(log.parent.relative_to(folder))] = values
    if not found:
        raise CompareError(f"{folder}: no figures printed")
    return found


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/netlist_compare.py", description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--reltol", default="1e-4", help="values with commas between them")
    parser.add_argument("--netlists", default="finger,merged",
                        help="finger, merged or schematic, with commas between them")
    parser.add_argument("--samples", type=int, help="samples of a row that has them")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs side by side")
    arguments = parser.parse_args()

    # one run a netlist and reltol, one ngspice thread each
    runs = []
    for netlist in arguments.netlists.split(","):
        if netlist not in NETLISTS + ("schematic",):
            raise CompareError(f"unknown netlist {netlist}")
        for reltol in arguments.reltol.split(","):
            config = configuration("merged" if netlist == "schematic" else netlist, reltol)
            out = FOLDER / f"{arguments.bench}_{arguments.corner}_{netlist}_{reltol}"
            command = ["signoff", "sim", str(config), arguments.bench, "--corner",
                       arguments.corner, "-j", "1", "--out", str(out)]
            if netlist == "schematic":
                command.append("--schematic")
            if arguments.samples is not None:
                command += ["--samples", str(arguments.samples)]
            runs.append((netlist, reltol, out, command))

    # side by side, with each run's own CPU from its process tree
    waiting, running, done = list(runs), {}, {}
    while waiting or running:
        while waiting and len(running) < arguments.jobs:
            netlist, reltol, out, command = waiting.pop(0)
            say(f"starting {arguments.bench} at {arguments.corner}, {netlist}, reltol {reltol}")
            log = open(f"{out}.log", "w")
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (netlist, reltol, out, log, time.time())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        netlist, reltol, out, log, start = running.pop(pid)
        log.close()
        cpu = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        say(f"finished {netlist}, reltol {reltol}: exit {code}, {cpu:.1f} CPU-s, "
            f"{time.time() - start:.0f} s")
        done[(netlist, reltol)] = (code, cpu, out)

    # one table: CPU and every figure
    failed = 0
    for netlist, reltol, out, _ in runs:
        code, cpu, _ = done[(netlist, reltol)]
        if code != 0:
            failed += 1
            say(f"{netlist} reltol {reltol}: signoff sim exited {code}, see {out}.log")
        try:
            found = figures(out)
        except CompareError as error:
            failed += 1
            say(str(error))
            continue
        for place, values in found.items():
            listed = ", ".join(f"{name}={value}" for name, value in values.items())
            print(f"{netlist}\t{reltol}\t{cpu:.1f} CPU-s\t{place}\t{listed}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CompareError as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        sys.exit(2)
