"""Behavioural model of noshold."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, fields

import numpy as np

from . import spectrum

BOLTZMANN = 1.380649e-23          # J/K
ZERO_CELSIUS = 273.15             # K

# the switch tables hold a few levels: a quartic through them keeps a cubic exact
SWITCH_DEGREE = 4
# the follower's sweep is dense: a higher degree follows its curvature
FOLLOWER_DEGREE = 8
# the follower's restoring current: a quintic within 0.1 V of balance, straight lines beyond,
# where it only slews at the start of a track
RESTORING_DEGREE = 5
RESTORING_SPAN = 0.1              # V
# time steps per shortest time constant of a track phase
STEPS_PER_TIME_CONSTANT = 20
MAX_STEPS = 200_000
# a record repeats until no held sample moves by more than this
SETTLED = 1e-12                   # V
MAX_PASSES = 8


class ModelError(ValueError):
    """Parameters that are missing, garbled or outside what the model can use."""


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each from a block simulation at that corner."""
    corner: str
    temperature: float                    # C
    period: float                         # s: clock period
    track_time: float                     # s: switch gate high, rise to fall at vdd/2
    reading_start: float                  # s after the hold edge: the ADC's reading window
    reading_end: float                    # s after the hold edge
    source_resistance: float              # ohm: the driver's, a side
    switch_levels: tuple                  # V: input levels of the switch tables
    on_resistance_p: tuple                # ohm at each level
    on_resistance_n: tuple
    pedestal_p: tuple                     # V at each level: held less tracked
    pedestal_n: tuple
    follower_levels: tuple                # V: hold node levels of the follower sweep
    follower_output_p: tuple              # V at each level
    follower_output_n: tuple
    follower_time_constant: float         # s: small step with the gate held
    follower_offsets: tuple               # V: output less g(v), at the common-mode level
    follower_current: tuple               # A: into the output's load at each offset
    follower_feedforward: float           # share of a fast gate step that reaches the output
    hold_coupling: float                  # share of a fast output step that reaches the hold node
    hold_capacitance_p: float             # F
    hold_capacitance_n: float             # F
    follower_noise: float                 # V rms: both followers, differential, in hold

    def __post_init__(self):
        check(self)

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_dict(cls, data) -> "Parameters":
        if not isinstance(data, dict):
            raise ModelError("parameters: not a table of names and values")
        names = {f.name for f in fields(cls)}
        missing = sorted(names - set(data))
        extra = sorted(set(data) - names)
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        if extra:
            raise ModelError(f"parameters not known: {', '.join(extra)}")
        values = {k: tuple(v) if isinstance(v, list) else v for k, v in data.items()}
        return cls(**values)

    @classmethod
    def from_json(cls, text: str) -> "Parameters":
        try:
            data = json.loads(text)
        except json.JSONDecodeError as e:
            raise ModelError(f"parameters: not JSON ({e})") from None
        return cls.from_dict(data)


def _number(name, value, low=-math.inf, high=math.inf) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a number")
    if not low <= value <= high:
        raise ModelError(f"{name} = {value!r} outside {low:g}..{high:g}")


def _table(name, values, length, low=-math.inf, high=math.inf) -> None:
    if not isinstance(values, tuple) or len(values) != length:
        raise ModelError(f"{name}: expected {length} values, got {values!r}")
    for i, v in enumerate(values):
        _number(f"{name}[{i}]", v, low, high)


def _rising(name, levels, least) -> None:
    """Input levels of a table: at least `least` of them, each above the one before."""
    if not isinstance(levels, tuple) or len(levels) < least:
        raise ModelError(f"{name}: need at least {least} levels, got {levels!r}")
    _table(name, levels, len(levels), -1, 2)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelError(f"{name} must rise")


def check(p: Parameters) -> None:
    """Every parameter present, a finite number, in a range that a circuit can have."""
    if not isinstance(p.corner, str) or not p.corner:
        raise ModelError(f"corner = {p.corner!r} is not a name")
    _number("temperature", p.temperature, -273.15, 500)
    _number("period", p.period, 1e-12, 1)
    _number("track_time", p.track_time, 0, p.period)
    if not p.track_time > 0:
        raise ModelError("track_time must be above 0")
    hold = p.period - p.track_time
    _number("reading_start", p.reading_start, 0, hold)
    _number("reading_end", p.reading_end, p.reading_start, hold)
    if not p.reading_end > p.reading_start:
        raise ModelError("the reading window must end after it starts")
    _number("source_resistance", p.source_resistance, 0, 1e6)
    levels = p.switch_levels
    _rising("switch_levels", levels, SWITCH_DEGREE + 1)
    for name in ("on_resistance_p", "on_resistance_n"):
        _table(name, getattr(p, name), len(levels), 0, 1e9)
        if min(getattr(p, name)) <= 0:
            raise ModelError(f"{name}: every on-resistance must be above 0")
    for name in ("pedestal_p", "pedestal_n"):
        _table(name, getattr(p, name), len(levels), -1, 1)
    sweep = p.follower_levels
    _rising("follower_levels", sweep, FOLLOWER_DEGREE + 2)
    for name in ("follower_output_p", "follower_output_n"):
        _table(name, getattr(p, name), len(sweep), -1, 3)
    _number("follower_time_constant", p.follower_time_constant, 1e-15, 1e-6)
    offsets = p.follower_offsets
    if not isinstance(offsets, tuple) or len(offsets) < RESTORING_DEGREE + 2:
        raise ModelError(f"follower_offsets: need at least {RESTORING_DEGREE + 2} offsets")
    _table("follower_offsets", offsets, len(offsets), -1, 1)
    if any(b <= a for a, b in zip(offsets, offsets[1:])) or not offsets[0] < 0 < offsets[-1]:
        raise ModelError("follower_offsets must rise through 0")
    inner = [d for d in offsets if abs(d) <= RESTORING_SPAN + 1e-12]
    if len(inner) < RESTORING_DEGREE + 2:
        raise ModelError(f"follower_offsets: need {RESTORING_DEGREE + 2} within "
                         f"{RESTORING_SPAN * 1e3:g} mV of 0")
    _table("follower_current", p.follower_current, len(offsets), -1, 1)
    if any(b >= a for a, b in zip(p.follower_current, p.follower_current[1:])):
        raise ModelError("follower_current must fall as the output rises (a restoring follower)")
    _number("follower_feedforward", p.follower_feedforward, 0, 0.99)
    _number("hold_coupling", p.hold_coupling, 0, 0.99)
    _number("hold_capacitance_p", p.hold_capacitance_p, 1e-15, 1e-9)
    _number("hold_capacitance_n", p.hold_capacitance_n, 1e-15, 1e-9)
    _number("follower_noise", p.follower_noise, 0, 1)


class Curve:
    """A least-squares polynomial through a table, used only inside the table's levels."""

    def __init__(self, levels, values, degree: int, name: str):
        self.low, self.high = float(levels[0]), float(levels[-1])
        self.name = name
        fit = np.polynomial.Chebyshev.fit(np.asarray(levels, float), np.asarray(values, float),
                                          degree, domain=[self.low, self.high])
        self.coefficients = fit.coef
        self.residual = float(np.max(np.abs(self(np.asarray(levels, float)) - values)))

    def __call__(self, v):
        v = np.asarray(v, float)
        if v.min() < self.low - 1e-9 or v.max() > self.high + 1e-9:
            raise ModelError(f"{self.name}: level {float(np.min(v)):.4f}..{float(np.max(v)):.4f} V "
                             f"outside the table's {self.low:.4f}..{self.high:.4f} V")
        x = (2 * v - (self.low + self.high)) / (self.high - self.low)
        return np.polynomial.chebyshev.chebval(x, self.coefficients)


class Restoring:
    """r(d) = I(d) / -I'(0): the follower's current into its load, d volts off balance, in volts
    of offset that it corrects per time constant (r = -d for a linear follower)."""

    def __init__(self, offsets, current):
        d, i = np.asarray(offsets, float), np.asarray(current, float)
        inner = np.abs(d) <= RESTORING_SPAN + 1e-12
        fit = np.polynomial.Polynomial.fit(d[inner], i[inner], RESTORING_DEGREE,
                                           domain=[-RESTORING_SPAN, RESTORING_SPAN])
        self.coefficients = fit.coef
        self.slope = float(fit.deriv()(0.0))
        if not self.slope < 0:
            raise ModelError("follower_current does not fall through balance")
        self.offsets, self.current = d, i
        self.balance = float(fit(0.0))
        self.residual = float(np.max(np.abs(fit(d[inner]) - i[inner])))

    def __call__(self, d):
        d = np.asarray(d, float)
        low, high = d.min(), d.max()
        if low < self.offsets[0] or high > self.offsets[-1]:
            raise ModelError(f"follower offset {low:.3f}..{high:.3f} V outside the table's "
                             f"{self.offsets[0]:.3f}..{self.offsets[-1]:.3f} V")
        current = np.polynomial.polynomial.polyval(np.clip(d, -RESTORING_SPAN, RESTORING_SPAN)
                                                   / RESTORING_SPAN, self.coefficients)
        if low < -RESTORING_SPAN or high > RESTORING_SPAN:
            outer = np.abs(d) > RESTORING_SPAN
            current = np.where(outer, np.interp(d, self.offsets, self.current), current)
        return (current - self.balance) / -self.slope


@dataclass(frozen=True)
class Side:
    """One side's curves: Ron(vin), p(v), g(v), the follower's restoring current, CH."""
    on_resistance: Curve
    pedestal: Curve
    follower: Curve
    restoring: Restoring
    hold_capacitance: float


def sides(p: Parameters) -> tuple[Side, Side]:
    out = []
    for s in ("p", "n"):
        out.append(Side(
            Curve(p.switch_levels, getattr(p, f"on_resistance_{s}"), SWITCH_DEGREE, f"Ron {s}"),
            Curve(p.switch_levels, getattr(p, f"pedestal_{s}"), SWITCH_DEGREE, f"pedestal {s}"),
            Curve(p.follower_levels, getattr(p, f"follower_output_{s}"), FOLLOWER_DEGREE, f"follower {s}"),
            Restoring(p.follower_offsets, p.follower_current),
            getattr(p, f"hold_capacitance_{s}")))
    return out[0], out[1]


# --- the equations, per side ------------------------------------------------------------------

def _steps(duration: float, shortest: float) -> int:
    steps = math.ceil(duration / shortest * STEPS_PER_TIME_CONSTANT)
    if steps > MAX_STEPS:
        raise ModelError(f"a phase of {duration:.3e} s needs {steps} steps (time constant {shortest:.3e} s)")
    return max(steps, 1)


def _rk4(slope, t, state, dt):
    """One Runge-Kutta step of the state tuple."""
    k1 = slope(t, *state)
    k2 = slope(t + dt / 2, *(x + dt / 2 * k for x, k in zip(state, k1)))
    k3 = slope(t + dt / 2, *(x + dt / 2 * k for x, k in zip(state, k2)))
    k4 = slope(t + dt, *(x + dt * k for x, k in zip(state, k3)))
    return tuple(x + dt / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4))


def track(side: Side, p: Parameters, source, start, hold_node, output):
    """Track phase from `start` (s, each sample's own) over p.track_time:
        CH dv/dt = (vin - v) / (Rs + Ron(vin))
        tau dy/dt = r(y - g(v)) + f tau dv/dt
    with the follower's restoring current r and its gate's feedforward f. hold_node and output
    are the values at the start; returns both at the hold edge."""
    span = np.linspace(side.on_resistance.low, side.on_resistance.high, 61)
    least = max(float(np.min(side.on_resistance(span))), 0.0)
    shortest = min((p.source_resistance + least) * side.hold_capacitance, p.follower_time_constant)
    if not shortest > 0:
        raise ModelError("a track time constant of zero: no source or switch resistance")
    steps = _steps(p.track_time, shortest)
    dt = p.track_time / steps
    tau, f = p.follower_time_constant, p.follower_feedforward

    def slope(t, v, y):
        vin = source(t)
        dv = (vin - v) / ((p.source_resistance + side.on_resistance(vin)) * side.hold_capacitance)
        dy = side.restoring(y - side.follower(v)) / tau + f * dv
        return dv, dy

    state = (np.array(hold_node, float), np.array(output, float))
    for k in range(steps):
        state = _rk4(slope, start + k * dt, state, dt)
    return state


def hold_edge(side: Side, p: Parameters, tracked):
    """vh = v + p(v) - a (g(v + p(v)) - g(v)): the pedestal p(v) is read at the end of a hold
    with a static input, where it holds the follower's own pull a (g(v + p) - g(v)) on the
    hold node, which the hold phase adds again."""
    moved = tracked + side.pedestal(tracked)
    return moved - p.hold_coupling * (side.follower(moved) - side.follower(tracked))


def hold(side: Side, p: Parameters, held, output):
    """Hold phase, the hold node floating on CH and the follower's gate capacitance:
        tau (1 - f a) dy/dt = r(y - g(vh)),   vh = vh(edge) + a (y - y(edge))
    Returns the mean of y over the reading window, as the ADC's reading averages it, and vh and
    y at the end of the hold."""
    tau = p.follower_time_constant * (1 - p.follower_feedforward * p.hold_coupling)
    a = p.hold_coupling
    y0 = np.array(output, float)
    held = np.array(held, float)

    def node(y):
        return held + a * (y - y0)

    def slope(t, y):
        return (side.restoring(y - side.follower(node(y))) / tau,)

    # to the window, across it (trapezoids), to the end of the hold
    y = y0
    n = _steps(p.reading_start, tau)
    for k in range(n):
        (y,) = _rk4(slope, 0.0, (y,), p.reading_start / n)
    n = _steps(p.reading_end - p.reading_start, tau)
    dt = (p.reading_end - p.reading_start) / n
    total = y / 2
    for k in range(n):
        (y,) = _rk4(slope, 0.0, (y,), dt)
        total = total + (y / 2 if k == n - 1 else y)
    reading = total / n
    rest = p.period - p.track_time - p.reading_end
    if rest > 0:
        n = _steps(rest, tau)
        for k in range(n):
            (y,) = _rk4(slope, 0.0, (y,), rest / n)
    return reading, node(y), y


def sampled_noise(p: Parameters, side: Side, count: int, generator):
    """kT/CH of one side, frozen at the hold edge."""
    kelvin = p.temperature + ZERO_CELSIUS
    return generator.normal(0.0, math.sqrt(BOLTZMANN * kelvin / side.hold_capacitance), count)


def follower_noise(p: Parameters, count: int, generator):
    """The followers' noise in hold as the ADC samples it, one side's half of the power."""
    return generator.normal(0.0, p.follower_noise / math.sqrt(2.0), count)


# --- a record -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    samples: np.ndarray       # V: held differential output at each reading
    held_p: np.ndarray        # V: hold nodes just after each edge
    held_n: np.ndarray
    passes: int               # times the record was solved before it settled


def record(p: Parameters, amplitude: float, frequency: float, count: int, common_mode: float,
           seed: int | None = None, noise: bool = True) -> Record:
    """count held samples of a sine of `amplitude` a side about `common_mode`, hold edges at
    n * period. Each track starts from the hold node and output that the hold before it left
    (the record is periodic), so the record is solved as a whole until no held value moves.
    Noise is drawn from numpy's generator with `seed`; without noise the seed is not used."""
    if noise and seed is None:
        raise ModelError("a record with noise needs a seed")
    _number("amplitude", amplitude, 0, 1)
    _number("frequency", frequency, 0, 1 / p.period)
    _number("common_mode", common_mode, -1, 2)
    side_p, side_n = sides(p)
    edges = np.arange(count) * p.period
    start = edges - p.track_time

    def source_p(t):
        return common_mode + amplitude * np.sin(2 * math.pi * frequency * t)

    def source_n(t):
        return common_mode - amplitude * np.sin(2 * math.pi * frequency * t)

    if noise:
        generator = np.random.default_rng(seed)
        frozen = [sampled_noise(p, s, count, generator) for s in (side_p, side_n)]
        buffered = [follower_noise(p, count, generator) for _ in (side_p, side_n)]
    else:
        frozen = buffered = [np.zeros(count), np.zeros(count)]

    # first guess: each hold node and output at its own input's start level
    ends = [(source_p(start), side_p.follower(source_p(start))),
            (source_n(start), side_n.follower(source_n(start)))]
    last = None
    for passes in range(1, MAX_PASSES + 1):
        held, samples, new_ends = [], [], []
        for k, (side, source) in enumerate(((side_p, source_p), (side_n, source_n))):
            node, output = (np.roll(x, 1) for x in ends[k])
            tracked, output_at_edge = track(side, p, source, start, node, output)
            vh = hold_edge(side, p, tracked) + frozen[k]
            reading, node_end, output_end = hold(side, p, vh, output_at_edge)
            held.append(vh)
            samples.append(reading + buffered[k])
            new_ends.append((node_end, output_end))
        ends = new_ends
        diff = samples[0] - samples[1]
        if last is not None and float(np.max(np.abs(diff - last))) < SETTLED:
            return Record(diff, held[0], held[1], passes)
        last = diff
    raise ModelError(f"the record did not settle in {MAX_PASSES} passes")


def sndr(p: Parameters, amplitude: float, cycles: int, count: int, common_mode: float,
         seed: int | None = None, noise: bool = True) -> spectrum.Spectrum:
    """Spectrum of a coherent record: `cycles` input periods in `count` samples."""
    frequency = cycles / count / p.period
    r = record(p, amplitude, frequency, count, common_mode, seed, noise)
    return spectrum.analyse(r.samples, cycles, count)
