"""Offset trim of noshold."""

from __future__ import annotations

import argparse
import math
import os
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .ngspice import SetupError

CODE_MIN, CODE_MAX = 0, 31
BITS = 5
MID = (15, 16)                 # the middle of the range lies between these codes
LIMIT_MV = 0.6                 # trimmed offset, input-referred (rows offset_trimmed_27c, trim_yield)

# output common mode, V: about 40 mV clear of every working case, a missing bias refused (the
# simulated figures are in doc/trim-procedure.md)
CM_WINDOW = (0.50, 0.75)
# gain from the input to the held output, 0.987 at tt: outside this window the part does not
# follow its input, and an offset referred through it means nothing
GAIN_WINDOW = (0.90, 1.05)
VID_GAIN = 4e-3                # V: differential input of the gain reading (at code 16)

TRIM_VDD, TRIM_TEMP = 1.2, 27.0   # the trim condition of the tester and of rows offset_trimmed*
WORST_SEEDS = 40               # population drawn from each signoff sample (rows offset_trimmed*)
WORST_TRIMMED = 3              # the largest offsets before trim that are trimmed
SEED_STRIDE = 1000             # seed of population member i (1..40) of sample S: 1000*S + i


@dataclass(frozen=True)
class Reading:
    offset_mv: float           # input-referred offset, mV
    cm_v: float                # output common mode, V
    gain: float = 1.0          # input to held output


@dataclass
class Result:
    ok: bool
    reason: str                             # '' when ok
    code: int | None = None                 # chosen code (None when the search did not run)
    offset_mv: float | None = None          # offset at that code
    readings: dict[int, Reading] = field(default_factory=dict)


class _Refused(Exception):
    pass


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _check(code: int, r) -> Reading:
    """A reading that the search may use, or _Refused with the reason."""
    if not isinstance(r, Reading):
        raise _Refused(f"code {code}: reading {r!r} is not a reading")
    for name in ("offset_mv", "cm_v", "gain"):
        if not _finite(getattr(r, name)):
            raise _Refused(f"code {code}: {name} = {getattr(r, name)!r} is not a number")
    if not CM_WINDOW[0] <= r.cm_v <= CM_WINDOW[1]:
        raise _Refused(f"code {code}: output common mode {r.cm_v:.4f} V outside "
                       f"{CM_WINDOW[0]}..{CM_WINDOW[1]} V (bias missing or wrong)")
    if not GAIN_WINDOW[0] <= r.gain <= GAIN_WINDOW[1]:
        raise _Refused(f"code {code}: gain {r.gain:.4f} outside {GAIN_WINDOW[0]}..{GAIN_WINDOW[1]}")
    return r


def trim(measure: Callable[[int], Reading], limit_mv: float = LIMIT_MV) -> Result:
    """Search the code of a part read by measure(code), trim4 the MSB. A failed check gives
    Result.ok False with the reason; an error of measure itself (a failed simulation) passes
    through."""
    readings: dict[int, Reading] = {}

    def read(code: int) -> float:
        if code not in readings:
            readings[code] = _check(code, measure(code))
        return readings[code].offset_mv

    code = None
    try:
        # offset inside the range: a higher code lowers it (a bit at 1 sinks current from outp's
        # follower), so offset(0) > 0 > offset(31)
        low, high = read(CODE_MIN), read(CODE_MAX)
        if low > 0 > high:
            pass
        elif low < 0 < high:
            raise _Refused(f"DAC reversed: offset {low:+.3f} mV at code {CODE_MIN}, "
                           f"{high:+.3f} mV at {CODE_MAX}")
        elif low <= 0 and high <= 0:
            raise _Refused(f"offset below the trim range: {low:+.3f} mV at code {CODE_MIN}")
        else:
            raise _Refused(f"offset above the trim range: {high:+.3f} mV at code {CODE_MAX}")

        # most significant bit first, each kept while the offset stays above 0
        code = CODE_MIN
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            if read(trial) > 0:
                code = trial

        # best of the final code and its neighbours
        candidates = [c for c in (code - 1, code, code + 1) if CODE_MIN <= c <= CODE_MAX]
        code = min(candidates, key=lambda c: (abs(read(c)), c))
        offset = readings[code].offset_mv

        # within the limit, the code at neither end
        if code in (CODE_MIN, CODE_MAX):
            raise _Refused(f"final code {code} at the end of the range (offset {offset:+.3f} mV)")
        if abs(offset) > limit_mv:
            raise _Refused(f"offset {offset:+.3f} mV at code {code}, over {limit_mv} mV")
        return Result(True, "", code, offset, readings)
    except _Refused as e:
        offset = readings[code].offset_mv if code is not None and code in readings else None
        return Result(False, str(e), code, offset, readings)


def offset_before(measure: Callable[[int], Reading]) -> float:
    """Offset before trim: the mean of the readings at the two middle codes, mV (not checked)."""
    return sum(measure(c).offset_mv for c in MID) / len(MID)


# --- the simulated part --------------------------------------------------------------------

class SimulatedPart:
    """A mismatch sample in one ngspice process: input-referred readings at a supply and a
    temperature, each reading cached (the same deck and seed give the same numbers)."""

    def __init__(self, session, cache: dict | None = None):
        self.session = session
        self.cache = {} if cache is None else cache

    def raw(self, code: int, vid: float, vdd: float, temp: float):
        key = (code, vid, vdd, temp)
        if key not in self.cache:
            self.cache[key] = self.session.reading(code, vid, vdd, temp)
        return self.cache[key]

    def gain(self, vdd: float, temp: float) -> float:
        return (self.raw(16, VID_GAIN, vdd, temp).vos - self.raw(16, 0.0, vdd, temp).vos) / VID_GAIN

    def measure_at(self, vdd: float, temp: float) -> Callable[[int], Reading]:
        def measure(code: int) -> Reading:
            g = self.gain(vdd, temp)
            r = self.raw(code, 0.0, vdd, temp)
            return Reading(r.vos / g * 1e3 if g > 0 else math.nan, r.vcm, g)
        return measure


# --- decks, environment -------------------------------------------------------------------

def _print(name: str, value) -> None:
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def _note(text: str) -> None:
    print(f"note: {text}", flush=True)


def bench_yield() -> int:
    """Row trim_yield: this signoff sample trimmed at the run's supply and temperature."""
    from . import ngspice as ng
    header, netlist, folder, vdd, temp = ng.signoff_inputs()
    with ng.Session(ng.deck(header, [netlist], seed=None), folder, "yield") as s:
        part = SimulatedPart(s)
        measure = part.measure_at(vdd, temp)
        result = trim(measure)
        before = offset_before(measure)
        cpu = s.cpu_seconds()
        readings = s.readings
    _print("offset_before_mv", before)
    if result.code is not None:
        _print("code", result.code)
        _print("offset_mv", result.offset_mv)
    _print("trimmed_ok", 1 if result.ok else 0)
    if not result.ok:
        _note(f"trim failed at {vdd} V, {temp} C: {result.reason}")
    _note(f"{readings} readings, ngspice CPU {cpu:.1f} s ({cpu / max(readings, 1):.2f} s a reading with the load)")
    return 0


def bench_worst() -> int:
    """Rows offset_trimmed*: of 40 seeds drawn from this signoff sample's seed, the three with the
    largest offset before trim, trimmed at 27 C and 1.2 V, read there and at the run's corner."""
    from . import ngspice as ng
    header, netlist, folder, vdd, temp = ng.signoff_inputs()
    sample = int(ng.signoff_value("SIGNOFF_SEED"))
    seeds = [SEED_STRIDE * sample + i for i in range(1, WORST_SEEDS + 1)]
    cpu, readings = 0.0, 0
    before_out: dict[int, float] = {}
    parts: dict[int, SimulatedPart] = {}

    def ranked() -> list[int]:
        return sorted(before_out, key=lambda seed: (-abs(before_out[seed]), seed))

    def close(seed: int) -> None:
        nonlocal cpu, readings
        session = parts.pop(seed).session
        readings += session.readings
        cpu += session.close()

    try:
        # offset before trim of every seed, at the output
        # The gains of a population differ by about 0.03 %, which can reorder only offsets within
        # 0.3 uV of each other, so the ranking reads no gain; the three chosen read theirs.
        # The sessions of the three largest so far stay open, and their trims go on from there.
        for seed in seeds:
            session = ng.Session(ng.deck(header, [netlist], seed=seed), folder / f"seed{seed}", "offset")
            parts[seed] = SimulatedPart(session)
            before_out[seed] = sum(parts[seed].raw(c, 0.0, TRIM_VDD, TRIM_TEMP).vos for c in MID) / len(MID)
            for other in ranked()[WORST_TRIMMED:]:
                if other in parts:
                    close(other)
        if len({round(v, 9) for v in before_out.values()}) < len(seeds) // 2:
            raise ng.NgspiceError("offsets before trim nearly all equal: the seeds draw no mismatch")

        # spread of the population before trim, at the output
        population = [value * 1e3 for value in before_out.values()]
        mean, sigma = statistics.mean(population), statistics.stdev(population)
        _print("output_offset_sigma_mv", sigma)
        _note(f"offsets before trim at the output, {len(population)} seeds: mean {mean:+.4f} mV, "
              f"sigma {sigma:.4f} mV")

        # the three largest offsets, trimmed
        worst = ranked()[:WORST_TRIMMED]
        before, after_27, after_corner, failures = {}, [], [], 0
        for rank, seed in enumerate(worst, 1):
            part = parts[seed]
            at_trim = part.measure_at(TRIM_VDD, TRIM_TEMP)
            result = trim(at_trim)
            before[seed] = offset_before(at_trim)

            # a part whose trim fails keeps the code the search ended on, or code 16 if it never ran
            code = result.code if result.code is not None else 16
            at_27 = at_trim(code).offset_mv
            at_corner = part.measure_at(vdd, temp)(code).offset_mv
            close(seed)
            after_27.append(at_27)
            after_corner.append(at_corner)

            # each part's code and readings
            _print(f"code_{rank}", code)
            _note(f"rank {rank}: seed {seed}, offset before trim {before[seed]:+.4f} mV; code {code}: "
                  f"{at_27:+.4f} mV at {TRIM_VDD} V, {TRIM_TEMP:g} C, {at_corner:+.4f} mV at {vdd} V, {temp:g} C")
            if not result.ok:
                failures += 1
                _note(f"seed {seed}: trim failed at {TRIM_VDD} V, {TRIM_TEMP:g} C: {result.reason}")
    finally:
        for part in parts.values():
            part.session.kill()

    # the worst of each
    _print("offset_before_mv", max(abs(v) for v in before.values()))
    _print("offset_27c_mv", max(abs(v) for v in after_27))
    _print("offset_mv", max(abs(v) for v in after_corner))
    _print("trim_failures", failures)
    _note(f"{len(seeds)} seeds {seeds[0]}..{seeds[-1]}, ranked at the output; {readings} readings, "
          f"ngspice CPU {cpu:.1f} s")
    return 0


# --- the tester run -----------------------------------------------------------------------

def _own_header(folder: Path, process: str, seed: int | None) -> tuple[Path, Path]:
    """Header and cells for a run outside signoff: the kit's models at process (with its mismatch
    libraries when a seed is given), 27 C, 1.2 V, the project's ngspice options; the leaf cells."""
    from . import ngspice as ng
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/models")
    if not root.is_dir():
        raise SetupError(f"{root}: no such folder (PDK_ROOT)")
    rc = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[process]
    mm = "_mismatch" if seed is not None else ""
    config = tomllib.loads((ng.ROOT / "signoff/noshold.toml").read_text())
    options = config.get("spice", {}).get("options", "")
    lines = [f"* {process}, {TRIM_VDD} V, {TRIM_TEMP:g} C (noshold.trim tester)",
             f".lib {root}/cornerMOSlv.lib mos_{process}{mm}",
             f".lib {root}/cornerRES.lib res_{rc}{mm}",
             f".lib {root}/cornerCAP.lib cap_{rc}{mm}",
             f".lib {root}/cornerDIO.lib dio_{process}",
             f".option seed={seed or 1} {options}", f".temp {TRIM_TEMP:g}", f".param vdd={TRIM_VDD}"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join((ng.ROOT / f"ip/{c}.sp").read_text() for c in ng.LEAF_CELLS))
    return header, cells


CORE_WIRELOADS = "benches/core_wireloads.sp"
CORE_CELLS = ("nsh_core", "nsh_bootstrap", "nsh_follower")


def _capacitor(tok: list[str], conn: dict[str, str]) -> tuple[str, str, str]:
    """A capacitor's two nodes (sorted, mapped through conn) and its value."""
    if len(tok) != 4:
        raise SetupError(f"capacitor line '{' '.join(tok)}': expected 'name node node value'")
    a, b = sorted(conn.get(n, n) for n in tok[1:3])
    return a, b, tok[3]


def _wireloads_in(defs, cell: str, path: str, conn: dict[str, str], out: set) -> None:
    """The estimated wire loads (capacitors cw*) of cell and the cells under it, on the nets of
    the bench: an inner net n of instance path p is p.n."""
    def net(n: str) -> str:
        return conn.get(n, n if n == "0" else f"{path}.{n}")

    for tok in defs[cell][1]:
        if tok[0].startswith("cw"):
            out.add(_capacitor([tok[0], net(tok[1]), net(tok[2]), *tok[3:]], {}))
        elif tok[0].startswith("x"):
            nodes = [t for t in tok[1:] if "=" not in t]
            sub = nodes.pop()
            if sub in defs:
                sub_ports = defs[sub][0]
                if len(sub_ports) != len(nodes):
                    raise SetupError(f"{path}.{tok[0]}: {len(nodes)} nodes for {sub}")
                _wireloads_in(defs, sub, f"{path}.{tok[0]}", dict(zip(sub_ports, map(net, nodes))), out)


def schematic_wireloads(root: Path | None = None) -> tuple[str, ...]:
    """The extra body of the tester's schematic deck: benches/core_wireloads.sp once ip/ no longer
    holds the core's estimated wire loads, nothing while it holds them all (they would count
    twice). ip/ holding only some of them, or other values, is refused (SetupError)."""
    from . import ngspice as ng
    root = ng.ROOT if root is None else Path(root)
    lines = []
    for cell in CORE_CELLS:
        lines += (root / f"ip/{cell}.sp").read_text().splitlines()
    defs = ng.subcircuits(lines)
    bench = [t.lower().split() for t in (root / "benches/tb_noshold.sp").read_text().splitlines()]
    core = [t for t in bench if t[:1] == ["xcore"]]
    if len(core) != 1 or "nsh_core" not in defs:
        raise SetupError("benches/tb_noshold.sp needs one instance xcore of nsh_core (ip/nsh_core.sp)")
    ports = defs["nsh_core"][0]
    nodes = core[0][1:-1]
    if len(nodes) != len(ports):
        raise SetupError(f"xcore: {len(nodes)} nodes for nsh_core with {len(ports)} ports")
    in_ip: set = set()
    _wireloads_in(defs, "nsh_core", "xcore", dict(zip(ports, nodes)), in_ip)
    estimates = {_capacitor(t.lower().split(), {})
                 for t in (root / CORE_WIRELOADS).read_text().splitlines()
                 if t[:1].lower() == "c"}
    if not estimates:
        raise SetupError(f"{CORE_WIRELOADS} holds no capacitor")
    if not in_ip:
        return (CORE_WIRELOADS,)
    if in_ip == estimates:
        return ()
    raise SetupError(f"ip/ holds estimated wire loads of the core that differ from {CORE_WIRELOADS}: "
                     f"{sorted(in_ip ^ estimates)}")


def tester(out: Path, process: str, seed: int | None, folder: Path) -> int:
    """Trim one simulated part at 27 C, 1.2 V; the code is written to out only on PASS."""
    from . import ngspice as ng
    out, folder = Path(out), Path(folder).resolve()
    if out.exists():
        out.unlink()          # a failed run must leave no code behind, old or new
    try:
        header, cells = _own_header(folder, process, seed)
        extra = schematic_wireloads()
        with ng.Session(ng.deck(header, [cells], seed=None, extra=extra), folder, "tester") as s:
            part = SimulatedPart(s)
            result = trim(part.measure_at(TRIM_VDD, TRIM_TEMP))
    except (ng.NgspiceError, SetupError) as e:
        print(f"noshold.trim tester: measurement failed: {e}; no code written", file=sys.stderr)
        return 3
    if not result.ok:
        print(f"noshold.trim tester: FAIL: {result.reason}; no code written", file=sys.stderr)
        return 1
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(f"{result.code}\n")
    tmp.replace(out)
    print(f"noshold.trim tester: PASS: code {result.code} (trim4..trim0 = {result.code:05b}), "
          f"offset {result.offset_mv:+.3f} mV; written to {out}")
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m noshold.trim", description="Offset trim of noshold: "
                                "the search, its checks, and the benches and the tester run that use it.")
    sub = p.add_subparsers(dest="command", required=True)
    b = sub.add_parser("bench", help="a signoff command bench (environment from signoff)")
    b.add_argument("which", choices=["yield", "worst"])
    t = sub.add_parser("tester", help="trim one part at 27 C, 1.2 V and write its code")
    t.add_argument("--out", required=True, type=Path, help="file for the code (written only on PASS)")
    t.add_argument("--process", choices=["tt", "ss", "ff"], default="tt",
                   help="simulated part: the kit's process corner (default tt)")
    t.add_argument("--seed", type=int, default=None, help="simulated part: a mismatch seed (default: none)")
    t.add_argument("--dir", type=Path, default=Path("build/trim_tester"), help="working folder")
    a = p.parse_args(argv)
    from .ngspice import NgspiceError
    try:
        if a.command == "bench":
            return bench_yield() if a.which == "yield" else bench_worst()
        return tester(a.out, a.process, a.seed, a.dir)
    except (NgspiceError, SetupError) as e:
        print(f"noshold.trim: simulation failed: {e}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
