"""Hold timing of a simulated record."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .waveform import MeasurementError

# every time comes from the simulated gates, none from a source's nominal edges: with the bench's
# clock inverter, nominal times put a reading in track
LSB = 0.6 / 1024          # V: 10 bits over 0.6 Vpp differential
WINDOW = 2.0e-9           # s: reading window at the end of hold
GUARD = 0.1e-9            # s: kept clear of the next gate rise
FLAT_LSB = 0.05           # window flatness, in LSB
MOVE_FACTOR = 20.0        # the input must move by this times the flatness tolerance
MIN_MOVING = 0.5          # share of windows in which the input must move
MAX_SKEW = 0.2e-9         # s: gp and gn falls
MAX_CLK_DELAY = 2.0e-9    # s: clk pin fall to gate fall
END_FRAC = 0.2            # a hold ends where a gate, rising again, passes END_FRAC x level
                          # (0.1 vdd): the track starts before the mid level at slow corners


class NotHeldError(MeasurementError):
    """A reading window that is not shown to be held, or a hold edge not where it belongs."""


def crossings(t, v, level: float, direction: str) -> np.ndarray:
    """Times at which v crosses level, linearly interpolated between time points.

    direction 'fall' (from >= level to < level) or 'rise' (from < level to >= level). With one
    level and one waveform, falls and rises alternate.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("crossings: t and v must be 1-D arrays of equal length")
    s = v - level
    high = s >= 0
    if direction == "fall":
        i = np.nonzero(high[:-1] & ~high[1:])[0]
    elif direction == "rise":
        i = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        raise ValueError(f"crossings: direction must be 'fall' or 'rise', not {direction!r}")
    frac = s[i] / (s[i] - s[i + 1])
    return t[i] + frac * (t[i + 1] - t[i])


def falling_edges(t, v, level: float) -> np.ndarray:
    return crossings(t, v, level, "fall")


def rising_edges(t, v, level: float) -> np.ndarray:
    return crossings(t, v, level, "rise")


def hold_intervals(t, gate, level: float) -> np.ndarray:
    """Complete hold intervals of one gate: rows [fall, next rise] (a fall with no rise after it
    in the record is not complete)."""
    falls = falling_edges(t, gate, level)
    rises = rising_edges(t, gate, level)
    j = np.searchsorted(rises, falls, side="right")
    ok = j < len(rises)
    return np.column_stack((falls[ok], rises[j[ok]])) if np.any(ok) else np.zeros((0, 2))


@dataclass(frozen=True)
class Interval:
    """One hold of the differential pair, from the simulated gates."""
    fall_p: float      # s: gp falls through its threshold
    fall_n: float      # s: gn falls through its threshold (nearest to fall_p)
    end: float         # s: the earlier of the two gates' next rises

    @property
    def edge(self) -> float:
        """The differential hold edge: mean of the two gate falls."""
        return 0.5 * (self.fall_p + self.fall_n)

    @property
    def skew(self) -> float:
        return self.fall_n - self.fall_p


@dataclass(frozen=True)
class Hold:
    """A hold that passed every check, with its reading."""
    interval: Interval
    window: tuple[float, float]   # s: reading window
    sample: float                 # V: time-weighted mean of outp - outn over the window
    out_span: float               # V: max - min of outp - outn over the window
    in_span: float                # V: max - min of inp - inn over the window
    clk_delay: float              # s: the larger of the two gates' delays from the clk pin fall

    @property
    def edge(self) -> float:
        return self.interval.edge


def _rise_start(t, gate, rise: float, low: float) -> float:
    """The last time before `rise` (a rise through the mid level) at which gate rose through low."""
    r = crossings(t, gate, low, "rise")
    r = r[r <= rise]
    return float(r[-1]) if len(r) else rise


def pair_intervals(rec: dict, level: float) -> list[Interval]:
    """All complete holds of the pair, unchecked (assert_held checks them). A hold runs from a
    fall of gp, paired with gn's nearest fall, to the earlier of the two gates' next rises, taken
    where the rising gate passes END_FRAC x level."""
    t = rec["time"]
    low = END_FRAC * level
    p = hold_intervals(t, rec["gp"], level)
    n_falls = falling_edges(t, rec["gn"], level)
    n_rises = rising_edges(t, rec["gn"], level)
    out = []
    if len(n_falls) == 0:
        return out
    for fp, rp in p:
        k = int(np.searchsorted(n_falls, fp))
        cand = [c for c in (k - 1, k) if 0 <= c < len(n_falls)]
        fn = min((n_falls[c] for c in cand), key=lambda x: abs(x - fp))
        r = np.searchsorted(n_rises, fn, side="right")
        if r >= len(n_rises):
            continue                      # gn's hold is not complete in the record
        end = min(_rise_start(t, rec["gp"], rp, low), _rise_start(t, rec["gn"], n_rises[r], low))
        out.append(Interval(float(fp), float(fn), end))
    return out


def window_values(t, v, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """The time points of v inside [t0, t1], with the interpolated values at both ends."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise NotHeldError(f"window [{t0:.6e}, {t1:.6e}] s is not inside the record")
    i0, i1 = np.searchsorted(t, t0, side="right"), np.searchsorted(t, t1, side="left")
    tw = np.concatenate(([t0], t[i0:i1], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[i0:i1], [np.interp(t1, t, v)]))
    return tw, vw


def time_weights(t) -> np.ndarray:
    """Each point's share of time on a non-uniform grid (trapezoid rule: half of each interval
    to either end)."""
    dt = np.diff(np.asarray(t, dtype=float))
    w = np.zeros(len(dt) + 1)
    w[:-1] += 0.5 * dt
    w[1:] += 0.5 * dt
    return w


def window_mean(t, v, t0: float, t1: float) -> float:
    """Time-weighted (trapezoidal) mean of v over [t0, t1] on a non-uniform grid."""
    tw, vw = window_values(t, v, t0, t1)
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)) / (t1 - t0))


def clk_delays(rec: dict, vdd: float, times, max_delay: float = MAX_CLK_DELAY,
               gate_edge: str = "fall", strict: bool = True) -> np.ndarray:
    """Delay of each gate fall after the clk pin's last falling edge (vdd/2), or with
    gate_edge='rise' of each gate rise after its last rising edge. NotHeldError when there is no
    such clk edge, or if strict when the check below fails."""
    t, clk = rec["time"], rec["clk"]
    if gate_edge not in ("fall", "rise"):
        raise ValueError(f"clk_delays: gate_edge must be 'fall' or 'rise', not {gate_edge!r}")
    same, other = ("fall", "rise") if gate_edge == "fall" else ("rise", "fall")
    cs = crossings(t, clk, 0.5 * vdd, same)
    co = crossings(t, clk, 0.5 * vdd, other)
    out = []
    for f in np.atleast_1d(np.asarray(times, dtype=float)):
        i = np.searchsorted(cs, f, side="left") - 1
        j = np.searchsorted(co, f, side="left") - 1
        if i < 0:
            raise NotHeldError(f"gate {same} at {f * 1e9:.3f} ns: no clk pin {same} before it")
        d = f - cs[i]

        # not strict: the delay as it is, for a row to judge (an inverted clock gives about half
        # a period)
        if not strict:
            out.append(d)
            continue

        # strict: the last clk edge is the same kind, the delay in (0, max_delay]
        if j >= 0 and co[j] > cs[i]:
            raise NotHeldError(
                f"gate {same} at {f * 1e9:.3f} ns follows a clk pin {other} at {co[j] * 1e9:.3f} ns, "
                f"not a {same} (inverted clock polarity, swapped edges or a gate glitch)")
        if not (0.0 < d <= max_delay):
            raise NotHeldError(f"gate {same} at {f * 1e9:.3f} ns is {d * 1e9:.3f} ns after the clk "
                               f"pin {same}; allowed (0, {max_delay * 1e9:.3f}] ns")
        out.append(d)
    return np.array(out)


def assert_held(rec: dict, intervals, vdd: float, *, level: float | None = None,
                window: float = WINDOW, guard: float = GUARD, lsb: float = LSB,
                flat_lsb: float = FLAT_LSB, move_factor: float = MOVE_FACTOR,
                min_moving: float = MIN_MOVING, input_static: bool = False,
                max_skew: float = MAX_SKEW, max_clk_delay: float = MAX_CLK_DELAY,
                clk_strict: bool = True) -> list[Hold]:
    """Check each hold interval and read its sample; NotHeldError names the first failures.
    With clk_strict False the clk pin is only measured, for a row to judge."""
    if not intervals:
        raise NotHeldError("no complete hold interval in the record")
    level = 0.5 * vdd if level is None else level
    t = rec["time"]
    vd_out = rec["outp"] - rec["outn"]
    vd_in = rec["inp"] - rec["inn"]
    tol = flat_lsb * lsb
    faults: list[str] = []
    holds: list[Hold] = []
    moving = 0
    for iv in intervals:
        at = f"hold at {iv.edge * 1e9:.3f} ns"

        # gp and gn fall together
        if abs(iv.skew) > max_skew:
            faults.append(f"{at}: gp and gn fall {abs(iv.skew) * 1e9:.3f} ns apart "
                          f"(max {max_skew * 1e9:.3f} ns)")
            continue

        # gate falls after a clk pin fall, the hold's end after a clk pin rise: a gate that
        # rises in the middle of a hold (a glitch) fails rather than shortening the hold
        try:
            delay = float(np.max(clk_delays(rec, vdd, [iv.fall_p, iv.fall_n], max_clk_delay,
                                            strict=clk_strict)))
            clk_delays(rec, vdd, [iv.end], max_clk_delay, gate_edge="rise", strict=clk_strict)
        except NotHeldError as e:
            faults.append(f"{at}: {e}")
            continue

        # reading window: the last `window` before the gates rise, less `guard`
        w1 = iv.end - guard
        w0 = w1 - window
        if w0 <= max(iv.fall_p, iv.fall_n):
            faults.append(f"{at}: hold of {(iv.end - iv.edge) * 1e9:.3f} ns is shorter than the "
                          f"reading window plus guard ({(window + guard) * 1e9:.3f} ns)")
            continue
        try:
            gate_hi = max(float(np.max(window_values(t, rec[g], w0, w1)[1])) for g in ("gp", "gn"))
            _, vo = window_values(t, vd_out, w0, w1)
            _, vi = window_values(t, vd_in, w0, w1)
        except NotHeldError as e:
            faults.append(f"{at}: {e}")
            continue

        # both gates off over the window
        if gate_hi >= level:
            faults.append(f"{at}: a gate reaches {gate_hi:.4f} V >= {level:.4f} V in the window")
            continue

        # output flat over the window
        out_span = float(np.ptp(vo))
        in_span = float(np.ptp(vi))
        if out_span > tol:
            faults.append(f"{at}: output moves {out_span / lsb:.4f} LSB over the window "
                          f"(max {flat_lsb} LSB) while the input moves {in_span / lsb:.2f} LSB: "
                          "not held")
            continue
        moving += in_span > move_factor * tol
        holds.append(Hold(iv, (w0, w1), window_mean(t, vd_out, w0, w1), out_span, in_span, delay))

    if faults:
        more = f" (and {len(faults) - 3} more)" if len(faults) > 3 else ""
        raise NotHeldError(f"{len(faults)} of {len(intervals)} holds fail: "
                           + "; ".join(faults[:3]) + more)

    # input moving in enough windows, unless static: a tracking output can't pass
    need = math.ceil(min_moving * len(holds))
    if not input_static and moving < max(need, 1):
        raise NotHeldError(
            f"the input moves by more than {move_factor:g} x {flat_lsb} LSB in only {moving} of "
            f"{len(holds)} reading windows (need {max(need, 1)}): the record can't show that "
            "the output holds")
    return holds


def measure_holds(rec: dict, vdd: float, count: int, **kw) -> list[Hold]:
    """The last `count` complete holds of the record, checked by assert_held (keywords pass on)."""
    level = kw.get("level")
    level = 0.5 * vdd if level is None else level
    ivs = pair_intervals(rec, level)
    if len(ivs) < count:
        raise NotHeldError(f"record has {len(ivs)} complete hold intervals, need {count}")
    return assert_held(rec, ivs[len(ivs) - count:], vdd, **kw)


def check_spacing(edges, period: float, tol: float) -> None:
    """Consecutive hold edges are one clock period apart (within tol): no hold is missing."""
    d = np.diff(np.asarray(edges, dtype=float))
    bad = np.nonzero(np.abs(d - period) > tol)[0]
    if len(bad):
        i = int(bad[0])
        raise NotHeldError(f"hold edges at {edges[i] * 1e9:.3f} and {edges[i + 1] * 1e9:.3f} ns are "
                           f"{d[i] * 1e9:.3f} ns apart, expected {period * 1e9:.3f} +- "
                           f"{tol * 1e9:.3f} ns")
