"""Sampled noise of the bottom-plate variant, an estimate from .noise."""

from __future__ import annotations

import math
import os
import sys

from . import oxide
from .noise import NoiseError, holder, integrated
from .post import run_inputs
from .waveform import MeasurementError

# parts by block: the core's devices by their switch (S1, S2, S3; the capacitors 'other'), the
# other blocks by their instance at the top of benches/tb_noshold_bp.sp, bench elements (the
# input's source resistors) as 'source'
GROUPS = ("s1", "s2", "s3", "ota", "bias", "dac", "clock", "source", "other")
BLOCKS = {"xota": "ota", "xbias": "bias", "xdac": "dac", "xclk": "clock"}
SWITCHES = {"xcore.xs1": "s1", "xcore.xs2": "s2", "xcore.xs3": "s3"}
STATES = ("track", "hold")


def devices(run_dir: str) -> dict[str, str]:
    """{instance path: block} of every kit device under the macro's blocks in run.sp."""
    lines = oxide.read_netlist(os.path.join(run_dir, "run.sp"))
    defs = oxide.subckts(lines)
    found: list = []
    for inst in oxide.macro_blocks(lines, macro="noshold_bp"):
        oxide.walk(defs, inst, "", {}, found)
    blocks = {}
    for path, _, _ in found:
        head = path.partition(".")[0]
        if head == "xcore":
            blocks[path] = next((g for p, g in SWITCHES.items() if path.startswith(p)), "other")
        else:
            blocks[path] = BLOCKS.get(head, "other")
    missing = {"s1", "s2", "s3", "ota"} - set(blocks.values())
    if missing:
        raise NoiseError(f"run.sp: no device of {', '.join(sorted(missing))} found")
    return blocks


def block_of(source: str, blocks: dict[str, str]) -> str:
    """The block of a noise source <device letter>.<instance path>.<source>; a source with no
    instance path is a bench element."""
    path = source.partition(".")[2]
    best = holder(path, blocks)
    if best:
        return blocks[best]
    head = path.partition(".")[0]
    if head in BLOCKS or head == "xcore":
        raise NoiseError(f"noise source {source}: no device of the macro holds it")
    return "source"


def evaluate(run_dir: str) -> list[tuple[str, float]]:
    """Figures in uV rms differential: the total, each state's total and each block's part."""
    blocks = devices(run_dir)
    out: list[tuple[str, float]] = []
    power_total = 0.0
    for state in STATES:
        v, parts = integrated(os.path.join(run_dir, f"bp_noise_{state}.raw"), blocks,
                              groups=GROUPS, block_of=block_of)
        power_total += v * v
        out.append((f"{state}_uv", v * 1e6))
        out.extend((f"{state}_{g}_uv", math.sqrt(parts[g]) * 1e6) for g in GROUPS if parts[g] > 0)
    return [("noise_uv", math.sqrt(power_total) * 1e6)] + out


def main() -> int:
    try:
        folder, _ = run_inputs()
        out = evaluate(folder)
    except (NoiseError, MeasurementError, OSError, ValueError) as e:
        print(f"bp_noise: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
