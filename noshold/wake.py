"""Power-down, wake-up and start-up of a simulated record."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import oxide, sinefit
from . import timebase as tb
from .post import PERIOD, check_input, finite, print_figures, run_inputs
from .waveform import REQUIRED, MeasurementError, read_table

# the decks' own figures: change them with the decks
WAKE_FIN = 5e6            # Hz: benches/wake.sp and benches/powerup.sp
FIT_SAMPLES = 8           # the last 8 held samples, one period of the 5 MHz sine
RECORD_CYCLES = 48        # clock periods from the event to the record's end
TOLERANCE = 0.5 * tb.LSB  # V: a settled sample lies this close to the fit (0.29 mV)
SUPPLY_POINT = 0.95       # start-up is counted from the supply reaching this share of vdd
DEAD = 0.05               # a ramp starts below this share of vdd
MIN_PERIODS = 4           # whole clk periods that the power-down current is read over
MIN_NODES = 20            # clock generator nodes in the power-down table


@dataclass(frozen=True)
class Settling:
    """Held samples after an event, against the sine fitted to the last FIT_SAMPLES."""
    event: float                  # s: pd's fall, or the supply reaching SUPPLY_POINT
    edges: np.ndarray             # s: hold edges after the event
    samples: np.ndarray           # V: held differential samples (nan where not held)
    residuals: np.ndarray         # V: sample less the fit (nan where not held)
    cycles: np.ndarray            # clk pin falls from the event to each edge
    first: int                    # index of the first sample from which every later one settles
    fit: sinefit.Sine

    @property
    def settled_cycles(self) -> int:
        return int(self.cycles[self.first])


def clk_falls(rec: dict, vdd: float) -> np.ndarray:
    return tb.falling_edges(rec["time"], rec["clk"], 0.5 * vdd)


def read_hold(rec: dict, interval: tb.Interval, vdd: float) -> float:
    """One hold's sample if it passes every check of a held reading, else nan. The input need not
    move in this one window: the record's last samples are checked for that together."""
    try:
        return tb.assert_held(rec, [interval], vdd, input_static=True)[0].sample
    except MeasurementError:
        return math.nan


def settling(rec: dict, vdd: float, event: float, f: float = WAKE_FIN) -> Settling:
    """The held samples after `event`, each against a sine at f fitted to the last FIT_SAMPLES of
    them, and the first from which every later sample is held and within TOLERANCE."""
    t = rec["time"]
    if t[-1] - event < RECORD_CYCLES * PERIOD - 1e-9:
        raise MeasurementError(f"the record ends {(t[-1] - event) * 1e9:.1f} ns after the event, "
                               f"not {RECORD_CYCLES} clock periods ({RECORD_CYCLES * PERIOD * 1e9:g} ns)")
    intervals = [iv for iv in tb.pair_intervals(rec, 0.5 * vdd) if iv.edge > event]
    if len(intervals) < FIT_SAMPLES + 1:
        raise MeasurementError(f"{len(intervals)} complete holds after the event, need more than "
                               f"{FIT_SAMPLES}")

    # the fit's samples pass every hold check, together
    last = tb.assert_held(rec, intervals[-FIT_SAMPLES:], vdd)
    check_input(rec, last, f)
    fit = sinefit.fit_sine([h.edge for h in last], [h.sample for h in last], f,
                           min_samples=FIT_SAMPLES)

    # every hold after the event, against the fit
    edges = np.array([iv.edge for iv in intervals])
    samples = np.array([read_hold(rec, iv, vdd) for iv in intervals[:-FIT_SAMPLES]]
                       + [h.sample for h in last])
    w = 2.0 * math.pi * f
    model = fit.amplitude * np.sin(w * edges + fit.phase) + fit.c
    residuals = samples - model
    good = np.isfinite(residuals) & (np.abs(np.nan_to_num(residuals, nan=np.inf)) <= TOLERANCE)
    if not good[-1]:
        raise MeasurementError(f"the last held sample lies {abs(residuals[-1]) * 1e3:.4f} mV from "
                               f"the fit of the last {FIT_SAMPLES} (tolerance "
                               f"{TOLERANCE * 1e3:.4f} mV): the record never settles")
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0

    # clock cycles from the event: clk pin falls in (event, edge]
    falls = clk_falls(rec, vdd)
    cycles = np.searchsorted(falls, edges, side="right") - np.searchsorted(falls, event, side="right")
    return Settling(event, edges, samples, residuals, cycles, first, fit)


def pd_fall(rec: dict, vdd: float) -> float:
    """The one fall of pd in a record that starts powered down."""
    t, pd = rec["time"], rec["pd"]
    if pd[0] < 0.5 * vdd:
        raise MeasurementError(f"pd starts at {pd[0]:.3f} V, low: the record does not start "
                               "powered down")
    falls = tb.falling_edges(t, pd, 0.5 * vdd)
    if len(falls) != 1 or len(tb.rising_edges(t, pd, 0.5 * vdd)):
        raise MeasurementError(f"pd falls {len(falls)} times and rises "
                               f"{len(tb.rising_edges(t, pd, 0.5 * vdd))} times: need one fall, "
                               "no rise")
    return float(falls[0])


def supply_point(rec: dict, vdd: float) -> float:
    """The time at which a supply that ramps from a dead start first reaches SUPPLY_POINT x vdd."""
    t, v = rec["time"], rec["vdd"]
    if v[0] > DEAD * vdd:
        raise MeasurementError(f"the supply starts at {v[0]:.4f} V, not below {DEAD:.0%} of "
                               f"{vdd:g} V: no ramp from a dead supply")
    if abs(v[-1] - vdd) > 1e-3 * vdd:
        raise MeasurementError(f"the supply ends at {v[-1]:.4f} V, not the corner's {vdd:g} V")
    rises = tb.rising_edges(t, v, SUPPLY_POINT * vdd)
    if not len(rises):
        raise MeasurementError(f"the supply never reaches {SUPPLY_POINT:.0%} of {vdd:g} V")
    return float(rises[0])


def wake(rec: dict, vdd: float) -> list[tuple[str, float]]:
    s = settling(rec, vdd, pd_fall(rec, vdd))
    return [("wake_cycles", s.settled_cycles), ("holds", len(s.edges)),
            ("wake_ns", (s.edges[s.first] - s.event) * 1e9),
            ("fit_amplitude_mv", s.fit.amplitude * 1e3), ("fit_offset_mv", s.fit.c * 1e3)]


def startup(rec: dict, vdd: float) -> list[tuple[str, float]]:
    """Cycles counted from the supply's SUPPLY_POINT; a sample settled before it counts 0."""
    s = settling(rec, vdd, supply_point(rec, vdd))
    return [("startup_cycles", max(s.settled_cycles, 0)), ("holds", len(s.edges)),
            ("startup_ns", (s.edges[s.first] - s.event) * 1e9),
            ("fit_amplitude_mv", s.fit.amplitude * 1e3), ("fit_offset_mv", s.fit.c * 1e3)]


def pd_current(rec: dict, vdd: float) -> list[tuple[str, float]]:
    """Mean of the vdd pin's current less the ibias pin's over whole clk periods, all in
    power-down, and how many clock generator nodes cross vdd/2."""
    t = rec["time"]
    if np.min(rec["pd"]) < 0.5 * vdd:
        raise MeasurementError(f"pd falls to {np.min(rec['pd']):.3f} V: the record is not all "
                               "in power-down")

    # whole periods between clk rises, the first period left out
    rises = tb.rising_edges(t, rec["clk"], 0.5 * vdd)
    if len(rises) < MIN_PERIODS + 2:
        raise MeasurementError(f"{len(rises)} clk rises, need {MIN_PERIODS + 2} (clk not running?)")
    t0, t1 = float(rises[1]), float(rises[-1])
    current = tb.window_mean(t, rec["ivdd"] - rec["iib"], t0, t1)

    # clock generator nodes that toggle
    nodes = [n for n in rec if n not in ("time", "clk", "pd", "ivdd", "iib")]
    if len(nodes) < MIN_NODES:
        raise MeasurementError(f"{len(nodes)} clock generator nodes in the table, need {MIN_NODES}")
    toggling = [n for n in nodes if len(tb.crossings(t, rec[n], 0.5 * vdd, "rise"))
                or len(tb.crossings(t, rec[n], 0.5 * vdd, "fall"))]
    for n in toggling:
        print(f"wake: node {n} crosses vdd/2 in power-down", file=sys.stderr)
    return [("pd_current_ua", current * 1e6), ("periods", len(rises) - 2),
            ("vdd_current_ua", tb.window_mean(t, rec["ivdd"], t0, t1) * 1e6),
            ("toggling_nodes", len(toggling)), ("nodes", len(nodes))]


def powerup(rec: dict, vdd: float, folder: str) -> list[tuple[str, float]]:
    """Start-up from powerup.dat, and the gate stress over both ramps' raw files."""
    out = startup(rec, vdd)
    stress = oxide.macro_stress(folder, ["powerup", "powerup_fast"])
    return out + [("vg_max_v", stress.vg_max), ("vg_max_slow_v", stress.each["powerup"]),
                  ("vg_max_fast_v", stress.each["powerup_fast"])]


BENCHES = {"pd": ("clk", "pd", "ivdd", "iib"), "wake": REQUIRED + ("pd",),
           "powerup": REQUIRED + ("vdd",)}


def figures(bench: str, env=os.environ) -> list[tuple[str, float]]:
    """The bench's figures from $SIGNOFF_DIR/BENCH.dat; MeasurementError if any can't be read."""
    folder, vdd = run_inputs(env)
    rec = read_table(os.path.join(folder, f"{bench}.dat"), BENCHES[bench])
    if bench == "powerup":
        return finite(powerup(rec, vdd, folder))
    return finite({"pd": pd_current, "wake": wake}[bench](rec, vdd))


def main(argv=None) -> int:
    return print_figures("noshold.wake", BENCHES, figures, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
