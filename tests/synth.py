"""Synthetic records of an ideal track-and-hold."""

from __future__ import annotations

import math

import numpy as np

from noshold.timebase import END_FRAC

# the bench's clock: clk rises at 2 ns and every 25 ns after (track) and falls half a period
# later; the gates gp, gn follow its edges with linear edges of their own
VDD = 1.2
PERIOD = 25e-9
CLK_RISE = 2e-9          # s: first clk pin rise (start of track)
CLK_EDGE = 0.1e-9
GATE_RISE = 0.4e-9       # s: clk pin rise to gate rise (mid levels)
GATE_FALL = 0.3e-9       # s: clk pin fall to gate fall: the hold edge
GATE_EDGE = 0.2e-9
VCM_IN, VCM_OUT = 0.2, 1.0
LSB = 0.6 / 1024
COLUMNS = ("clk", "gp", "gn", "inp", "inn", "outp", "outn")


def grid(t_end: float, dt: float = 25e-12) -> np.ndarray:
    return np.arange(int(round(t_end / dt)) + 1) * dt


def trapezoid(t, rise: float, high: float, edge: float, lo: float = 0.0, hi: float = VDD,
              period: float = PERIOD) -> np.ndarray:
    """Periodic pulse whose edges cross mid level at rise + n period and rise + high + n period."""
    u = np.mod(t - (rise - 0.5 * edge), period)
    v = np.where(u < edge, u / edge, np.where(u < high, 1.0, np.where(u < high + edge,
                                                                      1.0 - (u - high) / edge, 0.0)))
    return lo + (hi - lo) * v


def clk(t) -> np.ndarray:
    return trapezoid(t, CLK_RISE, PERIOD / 2, CLK_EDGE)


def gate(t) -> np.ndarray:
    return trapezoid(t, CLK_RISE + GATE_RISE, PERIOD / 2 - GATE_RISE + GATE_FALL, GATE_EDGE)


FIRST_EDGE = CLK_RISE + PERIOD / 2 + GATE_FALL             # 14.8 ns
HOLD_LEN = PERIOD / 2 + GATE_RISE - GATE_FALL              # 12.6 ns: gate fall to gate rise
# where timebase ends a hold: the rising gate passes END_FRAC x vdd/2 (0.1 vdd), 0.08 ns before
# its mid level on these linear 0.2 ns edges (a gate edge here runs from 0 to vdd)
HOLD_END = HOLD_LEN - (0.5 - 0.5 * END_FRAC) * GATE_EDGE


def hold_edges(t_end: float) -> np.ndarray:
    """Edges of the holds that are complete (gate rise after them) within [0, t_end]."""
    n = int(math.floor((t_end - FIRST_EDGE - HOLD_LEN - GATE_EDGE) / PERIOD)) + 1
    return FIRST_EDGE + PERIOD * np.arange(n)


def sample_time(t) -> np.ndarray:
    """t in track, the hold edge's time in hold: an output F(sample_time(t)) holds values and
    edges that are known exactly."""
    u = np.mod(t - FIRST_EDGE, PERIOD)
    return np.where(u < HOLD_LEN, t - u, t)


def record(t, x, y, **extra) -> dict:
    """Record from the differential input x(t) and output y(t) arrays (V), a dict like
    waveform.read_table's; extra columns as given."""
    rec = {"time": t, "clk": clk(t), "gp": gate(t), "gn": gate(t),
           "inp": VCM_IN + 0.5 * x, "inn": VCM_IN - 0.5 * x,
           "outp": VCM_OUT + 0.5 * y, "outn": VCM_OUT - 0.5 * y}
    rec.update(extra)
    return rec


def sine_record(t_end: float, f: float, amp: float = 0.3, gain: float = 0.98,
                delay: float = 0.35e-9, offset: float = 2e-3, harmonics=(), dt: float = 25e-12,
                tracking: bool = False) -> dict:
    """Ideal T/H of a differential sine amp sin(2 pi f t). The output is
    gain x(s - delay) + offset + sum(h cos(k w (s - t_ref))) for (k, h, t_ref) in harmonics,
    s = sample_time(t) (or t if tracking: a record that never holds)."""
    t = grid(t_end, dt)
    s = t if tracking else sample_time(t)
    w = 2.0 * math.pi * f
    y = gain * amp * np.sin(w * (s - delay)) + offset
    for k, h, t_ref in harmonics:
        y = y + h * np.cos(k * w * (s - t_ref))
    return record(t, amp * np.sin(w * t), y)


STEP_TIME = CLK_RISE + 5 * PERIOD            # 127 ns: the step comes with the 6th clk rise
STEP_EDGE = FIRST_EDGE + 5 * PERIOD          # 139.8 ns: that track's hold edge


def step_record(e0=2e-3, tau=2e-9, ramp=0.0, t_step=STEP_TIME, size=0.6, gain=0.98,
                t_end=175e-9) -> dict:
    """-size/2 to +size/2 differential input at t_step; the output tracks and holds gain x, and
    in the hold at STEP_EDGE adds e0 exp(-(t - STEP_EDGE)/tau) + ramp (t - STEP_EDGE)."""
    t = grid(t_end)
    x = np.where(t < t_step, -0.5 * size, 0.5 * size)
    y = gain * np.interp(sample_time(t), t, x)
    hold = (t >= STEP_EDGE) & (t < STEP_EDGE + HOLD_LEN)
    u = t[hold] - STEP_EDGE
    y[hold] += e0 * np.exp(-u / tau) + ramp * u
    return record(t, x, y)


def droop_record(rate=4e3, f=19.375e6, t_end=478e-9, amp=0.3, gain=0.98, delay=0.35e-9) -> dict:
    """Sine record whose held value drifts in each hold at rate sin(w (s - delay)) V/s (a
    signal-dependent droop); the hold nodes hp, hn carry the same differential as the output."""
    t = grid(t_end)
    s = sample_time(t)
    w = 2.0 * math.pi * f
    shape = np.sin(w * (s - delay))
    y = gain * amp * shape + rate * shape * (t - s)
    return record(t, amp * np.sin(w * t), y, hp=VCM_IN + 0.5 * y, hn=VCM_IN - 0.5 * y)


def write_dat(path, rec: dict, columns=COLUMNS, vnames: bool = False) -> None:
    """Write rec as ngspice's wrdata with wr_singlescale and wr_vecnames does."""
    names = ["time"] + list(columns)
    head = [n if n == "time" or not vnames else f"v({n})" for n in names]
    data = np.column_stack([rec[n] for n in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{h:<17s}" for h in head) + "\n")
        np.savetxt(f, data, fmt="% .10e", delimiter=" ")
