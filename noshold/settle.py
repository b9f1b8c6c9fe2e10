"""Settling of the held output after an input step."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import timebase as tb
from .waveform import MeasurementError

READ_AFTER = 8.0e-9       # s: the settling reading, after the hold edge
SLOPE_SPAN = 4.5e-9       # s: the slope's span at the end of the hold
FULL_SCALE = 0.6          # V: differential step
STEP_TOL = 0.10           # share of FULL_SCALE the step may miss by
LATE = 0.5e-9             # s: the step may follow the start of track by this much


@dataclass(frozen=True)
class Settling:
    step_time: float      # s
    hold: tb.Hold
    early: float          # V: outp - outn at edge + READ_AFTER
    error: float          # V: |early - final|
    slope: float          # V/s, signed

    @property
    def final(self) -> float:
        return self.hold.sample


def step_time(t, v, full_scale: float = FULL_SCALE, tol: float = STEP_TOL) -> float:
    """Time of the one step in v (halfway crossing); its size must be full_scale within tol."""
    size = float(v[-1] - v[0])
    if abs(abs(size) - full_scale) > tol * full_scale:
        raise MeasurementError(f"the input steps by {size:.4f} V differential, expected "
                               f"{full_scale:.3f} V +- {tol:.0%}")
    mid = 0.5 * float(v[0] + v[-1])
    steps = np.concatenate((tb.falling_edges(t, v, mid), tb.rising_edges(t, v, mid)))
    if len(steps) != 1:
        raise MeasurementError(f"the input crosses its mid level {len(steps)} times, expected "
                               "one step")
    return float(steps[0])


def slope(t, v, t0: float, t1: float) -> float:
    """Least-squares slope (V/s) of v over [t0, t1], time-weighted on a non-uniform grid."""
    tw, vw = tb.window_values(t, v, t0, t1)
    w = tb.time_weights(tw)
    tm = np.sum(w * tw) / np.sum(w)
    vm = np.sum(w * vw) / np.sum(w)
    return float(np.sum(w * (tw - tm) * (vw - vm)) / np.sum(w * (tw - tm) ** 2))


def settling(rec: dict, vdd: float, read_after: float = READ_AFTER, span: float = SLOPE_SPAN,
             guard: float = tb.GUARD, late: float = LATE, **kw) -> Settling:
    """Settling error and held slope of the first hold after the one full-scale input step."""
    # the input step, halfway through its swing
    t = rec["time"]
    ts = step_time(t, rec["inp"] - rec["inn"])

    # first complete hold after it
    level = 0.5 * vdd if kw.get("level") is None else kw["level"]
    after = [iv for iv in tb.pair_intervals(rec, level) if min(iv.fall_p, iv.fall_n) > ts]
    if not after:
        raise tb.NotHeldError(f"no complete hold after the input step at {ts * 1e9:.3f} ns")
    iv = after[0]
    first = min(iv.fall_p, iv.fall_n)

    # no gate fall between the step and that hold
    falls = np.concatenate([tb.falling_edges(t, rec[g], level) for g in ("gp", "gn")])
    if np.any((falls > ts) & (falls < first)):
        raise tb.NotHeldError(f"a gate falls between the input step at {ts * 1e9:.3f} ns and the "
                              f"hold at {iv.edge * 1e9:.3f} ns: the record's first hold after the "
                              "step is not complete")

    # step at most `late` after the track starts, so the track is full length
    rises = [r[r < first] for r in (tb.rising_edges(t, rec[g], level) for g in ("gp", "gn"))]
    if not all(len(r) for r in rises):
        raise tb.NotHeldError(f"hold at {iv.edge * 1e9:.3f} ns: no start of track before it")
    start = max(float(r[-1]) for r in rises)
    if ts > start + late:
        raise tb.NotHeldError(f"the input steps at {ts * 1e9:.3f} ns, {(ts - start) * 1e9:.3f} ns "
                              f"after the track starts at {start * 1e9:.3f} ns (max "
                              f"{late * 1e9:g} ns): not at the start of track")

    # held window, input static
    hold = tb.assert_held(rec, [iv], vdd, input_static=True, guard=guard, **kw)[0]
    if iv.edge + read_after >= hold.window[0]:
        raise tb.NotHeldError(f"hold at {iv.edge * 1e9:.3f} ns: the reading {read_after * 1e9:g} ns "
                              f"after the edge is not before the final window at "
                              f"{hold.window[0] * 1e9:.3f} ns")

    # error against the window's mean, slope over the end of the hold
    v = rec["outp"] - rec["outn"]
    early = float(np.interp(iv.edge + read_after, t, v))
    s1 = iv.end - guard
    return Settling(ts, hold, early, abs(early - hold.sample), slope(t, v, s1 - span, s1))
