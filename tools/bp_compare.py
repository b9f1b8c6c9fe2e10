"""What the bottom plate buys: SFDR side by side at one corner."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# each run: (name, configuration, bench, the comparison patch from tests/cases/ or None)
RUNS = (
    ("bottom_plate", "signoff/noshold_bp.toml", "bp_sfdr", None),
    ("s2_on_phi1", "signoff/noshold_bp.toml", "bp_sfdr", "top_plate_sampling.patch"),
    ("s2_after_s1", "signoff/noshold_bp.toml", "bp_sfdr", "s1_sampling.patch"),
    ("noshold", "signoff/noshold.toml", "sfdr", None),
)
FIGURES = ("sfdr_db", "hd2_dbc", "hd3_dbc", "hd5_dbc")
# the copy needs the drawn blocks' netlists that the configurations simulate
BUILT = ("build/merged", "build/gds", "build/ip")


def tree_copy(dest: str) -> None:
    """The working tree without build/ and .git, with the built netlists, at dest."""
    shutil.copytree(ROOT, dest, ignore=shutil.ignore_patterns(".git", "build"))
    for part in BUILT:
        shutil.copytree(os.path.join(ROOT, part), os.path.join(dest, part))


def run(name: str, config: str, bench: str, patch: str | None, corner: str, out: str) -> dict:
    """One signoff sim, in the tree or in a patched copy; its figures by name."""
    cwd = ROOT
    if patch:
        cwd = os.path.join(out, name, "tree")
        tree_copy(cwd)
        subprocess.run(["patch", "-p1", "-i", os.path.join(ROOT, "tests", "cases", patch)],
                       cwd=cwd, check=True, capture_output=True, text=True)
    folder = os.path.join(out, name, "run")
    print(f"--- {name}: signoff sim {config} {bench} --corner {corner}"
          + (f", with tests/cases/{patch} on a copy" if patch else ""), flush=True)
    r = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1",
                        "--out", folder], cwd=cwd, capture_output=True, text=True)
    print(r.stdout + r.stderr, end="", flush=True)
    # signoff exits non-zero when a row is missed, which a comparison run may well be: the
    # figures must be there
    line = next((l for l in r.stdout.splitlines() if l.startswith(f"{bench} {corner}:")), "")
    got = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    missing = [f for f in FIGURES if f not in got]
    if missing:
        raise SystemExit(f"{name}: no figures {missing} (exit {r.returncode})")
    return {f: float(got[f]) for f in FIGURES}


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--corner", default="tt")
    p.add_argument("--out", default=os.path.join(ROOT, "build", "compare"))
    a = p.parse_args(argv)
    shutil.rmtree(a.out, ignore_errors=True)
    os.makedirs(a.out)
    table = [(name, run(name, config, bench, patch, a.corner, a.out))
             for name, config, bench, patch in RUNS]

    # the table, printed, not judged
    print(f"\nSFDR at {a.corner}, schematic runs (trim DAC and noshold's blocks extracted):")
    print(f"{'run':14s} " + " ".join(f"{f:>9s}" for f in FIGURES))
    for name, fig in table:
        print(f"{name:14s} " + " ".join(f"{fig[f]:9.2f}" for f in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
