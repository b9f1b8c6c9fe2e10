"""Hold intervals and the held-window checks."""

import numpy as np
import pytest

import synth
from noshold import timebase as tb

VDD = synth.VDD
F = 2.5e6


def good():
    return synth.sine_record(478e-9, F)


def test_holds_edges_and_samples_of_a_good_record():
    rec = good()
    holds = tb.measure_holds(rec, VDD, 16)
    edges = np.array([h.edge for h in holds])
    assert np.allclose(edges, synth.hold_edges(478e-9)[-16:], atol=1e-13)
    assert all(h.clk_delay == pytest.approx(synth.GATE_FALL, abs=1e-13) for h in holds)
    expect = 0.98 * 0.3 * np.sin(2 * np.pi * F * (edges - 0.35e-9)) + 2e-3
    assert np.allclose([h.sample for h in holds], expect, atol=1e-9)
    # the window is the last 2 ns before the gates rise, less the guard
    assert holds[0].window[1] == pytest.approx(edges[0] + synth.HOLD_END - tb.GUARD, abs=1e-13)


def test_clk_pin_inverted_fails():
    rec = good()
    rec["clk"] = VDD - rec["clk"]         # gates now fall 0.3 ns after the clk pin RISES
    with pytest.raises(tb.NotHeldError, match="follows a clk pin rise"):
        tb.measure_holds(rec, VDD, 16)


def test_swapped_edges_fail():
    rec = good()
    rec["gp"], rec["gn"] = VDD - rec["gp"], VDD - rec["gn"]   # the gates' rise taken as the hold edge
    with pytest.raises(tb.NotHeldError):
        tb.measure_holds(rec, VDD, 16)


def test_output_that_never_holds_fails():
    with pytest.raises(tb.NotHeldError, match="not held"):
        tb.measure_holds(synth.sine_record(478e-9, F, tracking=True), VDD, 16)


def test_gates_that_never_fall_fail():
    rec = good()
    rec["gp"] = rec["gn"] = np.full_like(rec["time"], VDD)
    with pytest.raises(tb.NotHeldError, match="0 complete hold"):
        tb.measure_holds(rec, VDD, 16)


def test_gate_high_in_the_window_fails():
    rec = good()
    t = rec["time"]
    rec["gn"] = np.where((t > 475.5e-9) & (t < 476e-9), VDD, rec["gn"])   # a glitch in the last window
    with pytest.raises(tb.NotHeldError, match="glitch"):
        tb.measure_holds(rec, VDD, 16)


def test_static_input_cannot_show_a_hold_unless_the_bench_says_so():
    rec = synth.sine_record(478e-9, F, amp=0.0)
    with pytest.raises(tb.NotHeldError, match="input moves"):
        tb.measure_holds(rec, VDD, 16)
    assert len(tb.measure_holds(rec, VDD, 16, input_static=True)) == 16


def test_too_few_holds_fail():
    rec = {k: v[: len(v) // 2] for k, v in good().items()}
    with pytest.raises(tb.NotHeldError, match="need 16"):
        tb.measure_holds(rec, VDD, 16)


def test_missing_hold_breaks_the_spacing():
    edges = synth.hold_edges(478e-9)
    tb.check_spacing(edges, synth.PERIOD, 0.1e-9)
    with pytest.raises(tb.NotHeldError, match="apart"):
        tb.check_spacing(np.delete(edges, 5), synth.PERIOD, 0.1e-9)
