"""Power-down, wake-up and start-up posts on synthetic records."""

import math

import numpy as np
import pytest

from noshold import wake
from noshold.waveform import MeasurementError

import synth

F = wake.WAKE_FIN
PD_FALL = 200e-9                         # s: as benches/wake.sp
T_END = PD_FALL + wake.RECORD_CYCLES * synth.PERIOD + 5e-9
RAMP = 1e-6                              # s: as benches/powerup.sp
T95 = wake.SUPPLY_POINT * RAMP
T_END_UP = T95 + wake.RECORD_CYCLES * synth.PERIOD + 5e-9


def edge_of_cycle(event: float, k: int) -> float:
    """The k-th hold edge after event (k = 1 for the first clk fall after it)."""
    first = synth.FIRST_EDGE + synth.PERIOD * math.ceil((event - synth.FIRST_EDGE + synth.GATE_FALL)
                                                        / synth.PERIOD)
    return first + synth.PERIOD * (k - 1)


def settling_record(event: float, t_end: float, settles: int, error: float = 1e-3,
                    tone: float = 0.0) -> dict:
    """A sine record whose held samples are off by `error` before the hold of cycle `settles`
    after the event, and carry a tone at a quarter of the clock rate of amplitude `tone`."""
    rec = synth.sine_record(t_end, F)
    s = synth.sample_time(rec["time"])
    y = (rec["outp"] - rec["outn"]) + np.where(s < edge_of_cycle(event, settles) - 1e-9, error, 0.0)
    y = y + tone * np.cos(2.0 * math.pi * s / (4 * synth.PERIOD))
    rec["outp"], rec["outn"] = synth.VCM_OUT + 0.5 * y, synth.VCM_OUT - 0.5 * y
    return rec


def pd_column(t, fall: float | None) -> np.ndarray:
    if fall is None:
        return np.full_like(t, synth.VDD)
    return synth.VDD * np.clip((fall + 50e-12 - t) / 100e-12, 0.0, 1.0)


@pytest.mark.parametrize("settles", [1, 7, 23, 40])
def test_wake_reads_the_cycle_at_which_the_record_settles(settles):
    rec = settling_record(PD_FALL, T_END, settles)
    rec["pd"] = pd_column(rec["time"], PD_FALL)
    out = dict(wake.wake(rec, synth.VDD))
    print(f"settles at cycle {settles}: read {out['wake_cycles']:g}, {out['holds']:g} holds")
    assert out["wake_cycles"] == settles
    assert out["holds"] >= wake.RECORD_CYCLES - 1


def test_wake_fails_a_record_that_never_settles():
    rec = settling_record(PD_FALL, T_END, 1, tone=1e-3)
    rec["pd"] = pd_column(rec["time"], PD_FALL)
    with pytest.raises(MeasurementError, match="never settles"):
        wake.wake(rec, synth.VDD)


@pytest.mark.parametrize("fall, message", [(None, "falls 0 times"), (-1.0, "does not start")])
def test_wake_fails_a_record_with_no_pd_edge(fall, message):
    rec = settling_record(PD_FALL, T_END, 5)
    rec["pd"] = pd_column(rec["time"], fall) if fall is None else np.zeros_like(rec["time"])
    with pytest.raises(MeasurementError, match=message):
        wake.wake(rec, synth.VDD)


def test_wake_fails_a_record_that_ends_early():
    rec = settling_record(PD_FALL, PD_FALL + 30 * synth.PERIOD, 5)
    rec["pd"] = pd_column(rec["time"], PD_FALL)
    with pytest.raises(MeasurementError, match="48 clock periods"):
        wake.wake(rec, synth.VDD)


def ramp(t, start: float = 0.0) -> np.ndarray:
    return start + (synth.VDD - start) * np.clip(t / RAMP, 0.0, 1.0)


@pytest.mark.parametrize("settles", [2, 31])
def test_startup_reads_the_cycle_counted_from_the_supply(settles):
    rec = settling_record(T95, T_END_UP, settles)
    rec["vdd"] = ramp(rec["time"])
    out = dict(wake.startup(rec, synth.VDD))
    print(f"settles at cycle {settles}: read {out['startup_cycles']:g}")
    assert out["startup_cycles"] == settles


def test_startup_fails_a_record_with_no_supply_ramp():
    rec = settling_record(T95, T_END_UP, 3)
    rec["vdd"] = np.full_like(rec["time"], synth.VDD)
    with pytest.raises(MeasurementError, match="no ramp"):
        wake.startup(rec, synth.VDD)


def test_startup_fails_a_record_that_never_settles():
    rec = settling_record(T95, T_END_UP, 3, tone=1e-3)
    rec["vdd"] = ramp(rec["time"])
    with pytest.raises(MeasurementError, match="never settles"):
        wake.startup(rec, synth.VDD)


def pd_record(ivdd: float = 10.05e-6, toggle: str | None = None, fall: float | None = None) -> dict:
    """A power-down table: clk running, pd high, 22 quiet clock generator nodes (one toggling
    with clk if named), a current spike at each clk edge that integrates to zero."""
    t = synth.grid(256e-9)
    c = synth.clk(t)
    spike = 1e-3 * np.gradient(c, t) * 1e-11
    rec = {"time": t, "clk": c, "pd": pd_column(t, fall), "ivdd": ivdd + spike,
           "iib": np.full_like(t, 10e-6)}
    for i in range(22):
        rec[f"xclk.n{i}"] = np.full_like(t, synth.VDD if i % 2 else 0.0)
    if toggle:
        rec[toggle] = c
    return rec


def test_pd_current_is_the_mean_over_whole_periods():
    out = dict(wake.pd_current(pd_record(), synth.VDD))
    print(out)
    assert out["pd_current_ua"] == pytest.approx(0.05, abs=1e-4)
    assert out["toggling_nodes"] == 0 and out["nodes"] == 22


def test_pd_counts_a_toggling_node():
    out = dict(wake.pd_current(pd_record(toggle="xclk.n3"), synth.VDD))
    assert out["toggling_nodes"] == 1


def test_pd_fails_a_record_that_leaves_power_down():
    with pytest.raises(MeasurementError, match="not all in power-down"):
        wake.pd_current(pd_record(fall=100e-9), synth.VDD)
