"""Sine fit on known sines."""

import math

import numpy as np
import pytest

from noshold import sinefit
from noshold.waveform import MeasurementError

F = 2.5e6
W = 2 * math.pi * F
T = 25e-9 * np.arange(16) + 89.8e-9          # 16 hold edges, one input period
LSB = 0.6 / 1024
T_IN = np.linspace(T[0], T[-1], 4001)
X_IN = 0.3 * np.sin(W * T_IN)


def held(gain=0.98, delay=0.35e-9, offset=2e-3, h3=0.0):
    return gain * 0.3 * np.sin(W * (T - delay)) + offset + h3 * np.cos(3 * W * (T - T[5]))


def test_delayed_sine_fits_to_zero_and_reads_gain_delay_offset():
    fit = sinefit.function_fit(T, held(), T_IN, X_IN, F)
    assert fit.worst_lsb < 1e-6
    assert fit.gain == pytest.approx(0.98, rel=1e-9)
    assert fit.delay == pytest.approx(0.35e-9, abs=1e-15)
    assert fit.offset == pytest.approx(2e-3, abs=1e-12)


def test_gain_and_offset_only_fit_would_not_pass_the_delayed_sine():
    x = 0.3 * np.sin(W * T)
    m = np.column_stack((x, np.ones_like(x)))
    coef, *_ = np.linalg.lstsq(m, held(), rcond=None)
    assert np.max(np.abs(held() - m @ coef)) / LSB > 2.0


def test_known_third_harmonic_is_the_residual():
    fit = sinefit.function_fit(T, held(h3=0.7 * LSB), T_IN, X_IN, F)
    assert fit.worst_lsb == pytest.approx(0.7, rel=1e-6)
    assert fit.residuals_lsb[5] == pytest.approx(0.7, rel=1e-6)
    assert fit.gain == pytest.approx(0.98, rel=1e-9)


def test_factor_of_two_and_swapped_sign_are_read():
    assert sinefit.function_fit(T, held(gain=1.96), T_IN, X_IN, F).gain == pytest.approx(1.96)
    flipped = sinefit.function_fit(T, held(gain=-0.98), T_IN, X_IN, F)
    assert flipped.gain == pytest.approx(-0.98, rel=1e-9)
    assert flipped.delay == pytest.approx(0.35e-9, abs=1e-15)


def test_negative_delay_reads_negative():
    assert sinefit.function_fit(T, held(delay=-0.2e-9), T_IN, X_IN, F).delay == \
        pytest.approx(-0.2e-9, abs=1e-15)


def test_input_offset_is_taken_out_of_the_output_offset():
    fit = sinefit.function_fit(T, held(offset=2e-3 + 0.98 * 1e-3), T_IN, X_IN + 1e-3, F)
    assert fit.offset == pytest.approx(2e-3, abs=1e-12)


def test_input_fit_is_time_weighted_on_a_nonuniform_grid():
    # points crowded on the rising half would pull an unweighted fit; the weighted one is exact
    t = np.sort(np.concatenate((np.linspace(0, 400e-9, 401), np.linspace(0, 100e-9, 4000))))
    x = 0.3 * np.sin(W * t) + np.where(t < 100e-9, 1e-3, 0.0)
    assert sinefit.input_fit(t, x, 0.0, 400e-9, F).c == pytest.approx(0.25e-3, abs=2e-5)
    assert sinefit.fit_sine(t, x, F).c > 0.35e-3


def test_fewer_than_16_samples_fail():
    with pytest.raises(MeasurementError, match="15 samples"):
        sinefit.function_fit(T[:15], held()[:15], T_IN, X_IN, F)


def test_samples_at_one_phase_fail():
    t = T[0] + 400e-9 * np.arange(16)               # every sample at the same input phase
    with pytest.raises(MeasurementError, match="phase"):
        sinefit.fit_sine(t, np.zeros(16), F)
