"""Sine fit of held samples at a known frequency."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .timebase import LSB, time_weights
from .waveform import MeasurementError

MIN_SAMPLES = 16


@dataclass(frozen=True)
class Sine:
    """y = amplitude sin(w t + phase) + c, and what the fit left over (V)."""
    amplitude: float
    phase: float               # rad
    c: float
    residuals: np.ndarray


def fit_sine(t, y, f: float, min_samples: int = MIN_SAMPLES, weights=None) -> Sine:
    """Least-squares fit of y ~ a sin(w t) + b cos(w t) + c, w = 2 pi f, at the known frequency f
    (each point weighted by `weights` if given, e.g. its share of time on a non-uniform grid)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasurementError("fit_sine: t and y must be 1-D arrays of equal length")
    if len(t) < min_samples:
        raise MeasurementError(f"fit_sine: {len(t)} samples, need at least {min_samples}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y)) and math.isfinite(f) and f > 0):
        raise MeasurementError("fit_sine: non-finite sample, time or frequency")

    w = 2.0 * math.pi * f
    m = np.column_stack((np.sin(w * t), np.cos(w * t), np.ones_like(t)))
    s = np.linalg.svd(m, compute_uv=False)   # unweighted: do the times cover the phase?
    if s[-1] < 1e-6 * s[0]:
        raise MeasurementError("fit_sine: the sample times do not spread over the sine's phase")

    # weighted least squares
    r = np.ones_like(t) if weights is None else np.sqrt(np.asarray(weights, dtype=float))
    if r.shape != t.shape or not np.all(r >= 0):
        raise MeasurementError("fit_sine: weights must be >= 0, one per sample")
    (a, b, c), *_ = np.linalg.lstsq(m * r[:, None], y * r, rcond=None)
    return Sine(float(math.hypot(a, b)), float(math.atan2(b, a)), float(c), y - m @ (a, b, c))


def _wrap(x: float) -> float:
    """Angle into (-pi, pi]."""
    return math.pi - (math.pi - x) % (2.0 * math.pi)


@dataclass(frozen=True)
class FunctionFit:
    out: Sine
    inp: Sine
    gain: float              # signed
    delay: float             # s, in (-T/4, T/4]
    offset: float            # V, output at zero differential input
    lsb: float

    @property
    def residuals_lsb(self) -> np.ndarray:
        return self.out.residuals / self.lsb

    @property
    def worst_lsb(self) -> float:
        return float(np.max(np.abs(self.residuals_lsb)))


def input_fit(t_in, x_in, t0: float, t1: float, f: float) -> Sine:
    """The input record (t_in, x_in) fitted over [t0, t1], each point weighted by its time share."""
    t_in = np.asarray(t_in, dtype=float)
    x_in = np.asarray(x_in, dtype=float)
    sel = (t_in >= t0) & (t_in <= t1)
    if np.count_nonzero(sel) < MIN_SAMPLES:
        raise MeasurementError(f"input_fit: {np.count_nonzero(sel)} input points in "
                               f"[{t0:.6e}, {t1:.6e}] s, need at least {MIN_SAMPLES}")
    ts = t_in[sel]
    return fit_sine(ts, x_in[sel], f, weights=time_weights(ts))


def function_fit(t, y, t_in, x_in, f: float, lsb: float = LSB) -> FunctionFit:
    """Fit the held samples y at the hold edges t, and the input record (t_in, x_in) over the
    same span, at frequency f: y = gain x(t - delay) + offset."""
    # delay free: a gain-and-offset fit would read the hold's delay (about 0.35 ns) as a
    # quadrature error of several LSB at 2.5 MHz
    out = fit_sine(t, y, f)

    # input fitted as a waveform, not read at the edges: the switch kicks the input pins through
    # the source's 50 ohm right at the hold edge
    inp = input_fit(t_in, x_in, float(np.min(t)), float(np.max(t)), f)
    if not inp.amplitude > 0:
        raise MeasurementError("function_fit: the input has no sine at the fitted frequency")

    # an inverted output reads as a negative gain, not as half a period of delay
    lag = _wrap(inp.phase - out.phase)
    sign = 1.0
    if abs(lag) > 0.5 * math.pi:
        sign, lag = -1.0, _wrap(lag - math.pi)
    gain = sign * out.amplitude / inp.amplitude

    # delay in (-T/4, T/4], offset at zero differential input
    return FunctionFit(out, inp, gain, lag / (2.0 * math.pi * f), out.c - gain * inp.c, lsb)
