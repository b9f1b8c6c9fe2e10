"""Settling reading on known records."""

import math

import numpy as np
import pytest

import synth
from noshold import settle
from noshold import timebase as tb

VDD = synth.VDD
T_STEP, EDGE = synth.STEP_TIME, synth.STEP_EDGE
step_record = synth.step_record


def window_mean_of_exp(e0, tau, w0, w1):
    return e0 * tau * (math.exp(-(w0 - EDGE) / tau) - math.exp(-(w1 - EDGE) / tau)) / (w1 - w0)


def test_known_exponential_reads_its_error():
    s = settle.settling(step_record(e0=5e-3, tau=2e-9), VDD)
    assert s.hold.edge == pytest.approx(EDGE, abs=1e-13)
    assert s.step_time == pytest.approx(T_STEP, abs=25e-12)      # one grid step
    w0, w1 = s.hold.window
    mean = window_mean_of_exp(5e-3, 2e-9, w0, w1)
    expect = 5e-3 * math.exp(-8e-9 / 2e-9) - mean
    assert 60e-6 < expect < 90e-6
    assert s.error == pytest.approx(expect, rel=1e-3)
    assert s.final == pytest.approx(0.98 * 0.3 + mean, abs=1e-9)


def test_error_sign_does_not_matter_and_a_faster_tail_reads_smaller():
    a = settle.settling(step_record(e0=-2e-3, tau=2e-9), VDD).error
    b = settle.settling(step_record(e0=2e-3, tau=2e-9), VDD).error
    assert a == pytest.approx(b, rel=1e-6)
    c = settle.settling(step_record(e0=2e-3, tau=1e-9), VDD).error
    assert c < 0.2 * b


def test_known_ramp_reads_its_slope():
    s = settle.settling(step_record(e0=0.0, ramp=-3e3), VDD)      # -3 uV/ns
    assert s.slope == pytest.approx(-3e3, rel=1e-6)
    w0, w1 = s.hold.window
    assert s.error == pytest.approx(3e3 * (0.5 * (w0 + w1) - EDGE - 8e-9), rel=1e-6)


def test_slope_is_read_over_the_last_4_5_ns():
    s = settle.settling(step_record(e0=5e-3, tau=2e-9), VDD)
    end = EDGE + synth.HOLD_END - tb.GUARD
    t = np.linspace(end - 4.5e-9, end, 20001)
    expect = np.polyfit(t - EDGE, 5e-3 * np.exp(-(t - EDGE) / 2e-9), 1)[0]
    assert s.slope == pytest.approx(expect, rel=1e-3)


def test_step_late_in_track_fails():
    with pytest.raises(tb.NotHeldError, match="not at the start of track"):
        settle.settling(step_record(t_step=T_STEP + 3e-9), VDD)


def test_step_in_the_hold_before_the_track_is_read():
    s = settle.settling(step_record(t_step=T_STEP - 5e-9), VDD)
    assert s.hold.edge == pytest.approx(EDGE, abs=1e-13)


def test_no_step_or_wrong_size_fails():
    with pytest.raises(tb.MeasurementError, match="steps by"):
        settle.settling(step_record(size=0.0), VDD)
    with pytest.raises(tb.MeasurementError, match="steps by"):
        settle.settling(step_record(size=0.3), VDD)


def test_clk_pin_inverted_fails():
    rec = step_record()
    rec["clk"] = VDD - rec["clk"]
    with pytest.raises(tb.NotHeldError, match="clk pin"):
        settle.settling(rec, VDD)


def test_output_moving_in_the_window_fails():
    # a tail this slow still moves more than 0.05 LSB over the final window: not a held value
    with pytest.raises(tb.NotHeldError, match="not held"):
        settle.settling(step_record(e0=20e-3, tau=3e-9), VDD)
