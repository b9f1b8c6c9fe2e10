"""Posts of the transient benches."""

from __future__ import annotations

import math
import os
import sys

import numpy as np

from . import settle, sinefit, spectrum
from . import timebase as tb
from .waveform import REQUIRED, MeasurementError, read_table

# the decks' own figures: change them with the decks
PERIOD = 25e-9            # s: clk period of tb_noshold
FULL_SCALE_AMP = 0.3      # V: differential peak of the decks' full-scale sine (0.15 V a side)
AMP_TOL = 0.02            # share: the record's input must be the deck's sine within this
EDGE_TOL = 0.1e-9         # s: hold edges one period apart within this (sfdr coherence)

FUNCTION_FIN, FUNCTION_HOLDS = 2.5e6, 16                       # benches/function.sp
SFDR_CYCLES, SFDR_N = 31, 64                                   # benches/sfdr.sp
SFDR_FIN = SFDR_CYCLES / SFDR_N / PERIOD                       # 19.375 MHz
# droop read from 8 ns after the edge, where the settling budget places it: before that the
# hold node still follows the follower's settling through its gate-source capacitance
DROOP_FIN, DROOP_HOLDS, DROOP_FROM = SFDR_FIN, 16, 8.0e-9      # benches/droop.sp


def _diff(rec, p, n):
    return rec[p] - rec[n]


def check_input(rec, holds, f: float) -> sinefit.Sine:
    """The record's differential input over the holds' span is the deck's full-scale sine."""
    edges = [h.edge for h in holds]
    x = sinefit.input_fit(rec["time"], _diff(rec, "inp", "inn"), min(edges), max(edges), f)
    if abs(x.amplitude - FULL_SCALE_AMP) > AMP_TOL * FULL_SCALE_AMP:
        raise MeasurementError(f"the input's differential amplitude at {f / 1e6:g} MHz is "
                               f"{x.amplitude:.4f} V, the deck's is {FULL_SCALE_AMP} V "
                               f"+- {AMP_TOL:.0%}: not this bench's record")
    return x


def _clk_to_hold_ns(holds) -> float:
    return max(h.clk_delay for h in holds) * 1e9


def function(rec, vdd):
    """Sine fit of the held samples, and the clk pin's delay."""
    # clk pin measured, not checked: row hold_edge judges the delay (an inverted clock reads
    # about half a period and fails it)
    holds = tb.measure_holds(rec, vdd, FUNCTION_HOLDS, clk_strict=False)
    check_input(rec, holds, FUNCTION_FIN)

    fit = sinefit.function_fit([h.edge for h in holds], [h.sample for h in holds], rec["time"],
                               _diff(rec, "inp", "inn"), FUNCTION_FIN)
    return [("hold_error_lsb", fit.worst_lsb), ("gain", fit.gain), ("delay_ns", fit.delay * 1e9),
            ("offset_mv", fit.offset * 1e3), ("clk_to_hold_ns", _clk_to_hold_ns(holds))]


def sfdr(rec, vdd):
    holds = tb.measure_holds(rec, vdd, SFDR_N)
    tb.check_spacing([h.edge for h in holds], PERIOD, EDGE_TOL)
    check_input(rec, holds, SFDR_FIN)

    s = spectrum.analyse([h.sample for h in holds], SFDR_CYCLES, SFDR_N)
    return [("sfdr_db", s.sfdr_db), ("sndr_db", s.sndr_db), ("hd2_dbc", s.hd_dbc(2)),
            ("hd3_dbc", s.hd_dbc(3)), ("hd5_dbc", s.hd_dbc(5)), ("fs2_dbc", s.fs2_dbc),
            ("clk_to_hold_ns", _clk_to_hold_ns(holds))]


def settle_bench(rec, vdd):
    s = settle.settling(rec, vdd)
    return [("settle_error_mv", s.error * 1e3), ("slope_uv_per_ns", abs(s.slope) * 1e6 * 1e-9)]


def droop(rec, vdd):
    """Largest change of hp - hn over a hold, from DROOP_FROM after its edge to the end of its
    reading window, over the last DROOP_HOLDS holds."""
    holds = tb.measure_holds(rec, vdd, DROOP_HOLDS)
    check_input(rec, holds, DROOP_FIN)

    t, v = rec["time"], _diff(rec, "hp", "hn")
    worst = 0.0
    for h in holds:
        t0, t1 = h.edge + DROOP_FROM, h.window[1]
        if not t0 < t1:
            raise tb.NotHeldError(f"hold at {h.edge * 1e9:.3f} ns ends before {DROOP_FROM * 1e9:g} ns")
        worst = max(worst, abs(float(np.interp(t1, t, v) - np.interp(t0, t, v))))
    return [("droop_mv", worst * 1e3)]


BENCHES = {"function": (function, REQUIRED), "sfdr": (sfdr, REQUIRED),
           "settle": (settle_bench, REQUIRED), "droop": (droop, REQUIRED + ("hp", "hn"))}


def run_inputs(env=os.environ) -> tuple[str, float]:
    """The run folder and the corner's supply from signoff's environment; MeasurementError if
    either is missing or garbled."""
    folder, vdd_text = env.get("SIGNOFF_DIR"), env.get("SIGNOFF_VDD")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set (the run folder holding the record)")
    if not os.path.isdir(folder):
        raise MeasurementError(f"SIGNOFF_DIR={folder} is not a folder")
    try:
        vdd = float(vdd_text or "")
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD={vdd_text!r} is not a supply in volts") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"SIGNOFF_VDD={vdd_text!r} is not a supply in volts")
    return folder, vdd


def finite(out: list[tuple[str, float]]) -> list[tuple[str, float]]:
    """The figures as they are, if every one is finite."""
    for name, value in out:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}: no finite figure")
    return out


def figures(bench: str, env=os.environ) -> list[tuple[str, float]]:
    """The bench's figures from $SIGNOFF_DIR/BENCH.dat; MeasurementError if any can't be read."""
    run, required = BENCHES[bench]
    folder, vdd = run_inputs(env)
    return finite(run(read_table(os.path.join(folder, f"{bench}.dat"), required), vdd))


def print_figures(module: str, benches, figures_of, argv) -> int:
    """The command line of a post: one bench's figures as 'name = number' lines, or the reason
    on stderr and exit 1 when they can't be read."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        out = figures_of(argv[0])
    except (MeasurementError, ValueError, OSError) as e:
        print(f"{module} {argv[0]}: {e}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None) -> int:
    return print_figures("noshold.post", BENCHES, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
