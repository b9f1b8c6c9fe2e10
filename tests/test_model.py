"""Behavioural model of noshold."""

import json
import math
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from noshold import model, model_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
LEVELS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35)
SWEEP = tuple(np.round(np.arange(0.0, 0.4001, 0.005), 6))
OFFSETS = (-0.4, -0.2, -0.1, -0.06, -0.04, -0.02, -0.01, 0.0, 0.01, 0.02, 0.04, 0.06, 0.1, 0.2, 0.4)
PERIOD = 25e-9
COMMON_MODE, AMPLITUDE = 0.2, 0.15


def parameters(**changes) -> model.Parameters:
    """An ideal macro: constant Ron, no pedestal, a linear unity follower, no coupling through
    the follower's gate, no follower noise."""
    base = dict(
        corner="test", temperature=27.0, period=PERIOD, track_time=12.0e-9,
        reading_start=10.5e-9, reading_end=12.5e-9, source_resistance=50.0,
        switch_levels=LEVELS, on_resistance_p=(50.0,) * 7, on_resistance_n=(50.0,) * 7,
        pedestal_p=(0.0,) * 7, pedestal_n=(0.0,) * 7,
        follower_levels=SWEEP, follower_output_p=SWEEP, follower_output_n=SWEEP,
        follower_time_constant=1e-9, follower_offsets=OFFSETS,
        follower_current=tuple(-1e-3 * d for d in OFFSETS), follower_feedforward=0.0,
        hold_coupling=0.0, hold_capacitance_p=3e-12, hold_capacitance_n=3e-12, follower_noise=0.0)
    base.update(changes)
    return model.Parameters(**base)


# --- track phase ---------------------------------------------------------------------------------

def test_constant_ron_step_is_first_order():
    p = parameters(track_time=1.0e-9)
    side = model.sides(p)[0]
    tau = (50.0 + 50.0) * 3e-12
    start = np.array([0.0, 0.0])
    held = np.array([0.05, 0.35])

    def source(t):
        return np.full_like(np.asarray(t, float), 0.2)

    v, _ = model.track(side, p, source, start, held, held)
    expected = 0.2 + (held - 0.2) * math.exp(-p.track_time / tau)
    print(f"step: {v} against {expected}")
    assert np.max(np.abs(v - expected)) < 1e-9


def test_constant_ron_sine_is_first_order():
    p = parameters(track_time=2.0e-9)
    side = model.sides(p)[0]
    tau = (50.0 + 50.0) * 3e-12
    omega = 2 * math.pi * 19.883e6
    start = np.linspace(0, 200e-9, 9)
    held = np.full(9, 0.3)

    def source(t):
        return COMMON_MODE + AMPLITUDE * np.sin(omega * t)

    def steady(t):
        gain = 1 / math.sqrt(1 + (omega * tau) ** 2)
        return COMMON_MODE + AMPLITUDE * gain * np.sin(omega * t - math.atan(omega * tau))

    v, _ = model.track(side, p, source, start, held, held)
    end = start + p.track_time
    expected = steady(end) + (held - steady(start)) * math.exp(-p.track_time / tau)
    print(f"largest error {np.max(np.abs(v - expected)):.3e} V")
    assert np.max(np.abs(v - expected)) < 1e-9


def test_follower_feedforward_is_first_order():
    """A linear follower with feedforward f behind the first-order switch: at the hold edge of a
    long track the output is the sine through (1 + f s tau2) / ((1 + s tau1)(1 + s tau2))."""
    p = parameters(follower_feedforward=0.25, follower_time_constant=1e-9)
    side = model.sides(p)[0]
    tau1, tau2, f = 100.0 * 3e-12, 1e-9, 0.25
    omega = 2 * math.pi * 19.883e6
    start = np.linspace(0, 200e-9, 9)

    def source(t):
        return COMMON_MODE + AMPLITUDE * np.sin(omega * t)

    s = 1j * omega
    response = (1 + f * s * tau2) / ((1 + s * tau1) * (1 + s * tau2))
    _, y = model.track(side, p, source, start, source(start), source(start))
    end = start + p.track_time
    expected = COMMON_MODE + AMPLITUDE * np.imag(response * np.exp(1j * omega * end))
    print(f"largest error {np.max(np.abs(y - expected)):.3e} V")
    assert np.max(np.abs(y - expected)) < 1e-6


# --- pedestal -------------------------------------------------------------------------------------

@pytest.mark.parametrize("cubic", [0.178, -0.5])
def test_cubic_pedestal_gives_its_third_harmonic(cubic):
    pedestal = tuple(cubic * (v - COMMON_MODE) ** 3 for v in LEVELS)
    p = parameters(pedestal_p=pedestal, pedestal_n=pedestal)
    s = model.sndr(p, AMPLITUDE, 31, 64, COMMON_MODE, noise=False)
    tau = 100.0 * 3e-12
    omega = 2 * math.pi * 31 / 64 / PERIOD
    tracked = AMPLITUDE / math.sqrt(1 + (omega * tau) ** 2)
    ratio = abs(cubic) * tracked ** 2 / 4 / (1 + 3 * cubic * tracked ** 2 / 4)
    expected = 20 * math.log10(ratio)
    print(f"cubic {cubic}: HD3 {s.hd_dbc(3):.3f} dBc, expected {expected:.3f} dBc")
    assert abs(s.hd_dbc(3) - expected) < 0.5


@pytest.mark.parametrize("coupling", [0.0, 0.21])
def test_static_input_reads_its_pedestal(coupling):
    """The pedestal table is read at the end of a hold with a static input: the model gives it
    back there whatever share of the follower's pull reaches the hold node."""
    pedestal = tuple(-5e-3 - 2e-3 * (v - COMMON_MODE) - 0.1 * (v - COMMON_MODE) ** 2 for v in LEVELS)
    gain = tuple(0.43 + 0.98 * v + 0.05 * v * v for v in SWEEP)
    p = parameters(pedestal_p=pedestal, pedestal_n=pedestal, follower_output_p=gain,
                   follower_output_n=gain, hold_coupling=coupling, follower_feedforward=0.2)
    side = model.sides(p)[0]
    for level in (0.1, 0.3):
        held = level + float(side.pedestal(level))
        expected = float(side.follower(held))
        vh = model.hold_edge(side, p, np.array([level]))
        reading, node, _ = model.hold(side, p, vh, side.follower(np.array([level])))
        print(f"a = {coupling}, {level} V: output {reading[0]:.7f} V, expected {expected:.7f} V")
        # the coupled hold settles with tau / (1 - a g'), 1.2 ns here: under 1 uV is left
        assert abs(reading[0] - expected) < 2e-6
        assert abs(node[0] - held) < 2e-6


def test_ideal_macro_has_no_spur():
    s = model.sndr(parameters(), AMPLITUDE, 31, 64, COMMON_MODE, noise=False)
    print(f"ideal macro: SFDR {s.sfdr_db:.1f} dB")
    assert s.sfdr_db > 200


# --- noise --------------------------------------------------------------------------------------

def test_noise_free_model_does_not_depend_on_the_seed():
    p = parameters(follower_noise=100e-6)
    records = [model.record(p, AMPLITUDE, 19.883e6, 64, COMMON_MODE, seed=s, noise=False).samples
               for s in (None, 1, 2, 12345)]
    for r in records[1:]:
        assert np.array_equal(r, records[0])


def test_noisy_model_repeats_with_its_seed():
    p = parameters(follower_noise=100e-6)
    a = model.record(p, AMPLITUDE, 19.883e6, 64, COMMON_MODE, seed=7).samples
    b = model.record(p, AMPLITUDE, 19.883e6, 64, COMMON_MODE, seed=7).samples
    c = model.record(p, AMPLITUDE, 19.883e6, 64, COMMON_MODE, seed=8).samples
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)


def test_noise_needs_a_seed():
    with pytest.raises(model.ModelError):
        model.record(parameters(), AMPLITUDE, 19.883e6, 64, COMMON_MODE, noise=True)


def test_sampled_variance_is_kt_over_c():
    p = parameters(temperature=85.0, hold_capacitance_p=3e-12, hold_capacitance_n=2e-12)
    r = model.record(p, 0.0, 0.0, 4096, COMMON_MODE, seed=3)
    kelvin = 85.0 + 273.15
    for held, capacitance in ((r.held_p, 3e-12), (r.held_n, 2e-12)):
        expected = model.BOLTZMANN * kelvin / capacitance
        variance = float(np.var(held))
        print(f"CH {capacitance * 1e12:g} pF: variance {variance:.4e} V^2, kT/C {expected:.4e} V^2")
        assert abs(variance / expected - 1) < 0.10
    both = model.BOLTZMANN * kelvin * (1 / 3e-12 + 1 / 2e-12)
    assert abs(float(np.var(r.samples)) / both - 1) < 0.10


def test_follower_noise_adds_in_power():
    p = parameters(follower_noise=100e-6)
    r = model.record(p, 0.0, 0.0, 4096, COMMON_MODE, seed=5)
    kelvin = 27.0 + 273.15
    expected = 100e-6 ** 2 + 2 * model.BOLTZMANN * kelvin / 3e-12
    print(f"variance {np.var(r.samples):.4e} V^2, expected {expected:.4e} V^2")
    assert abs(float(np.var(r.samples)) / expected - 1) < 0.10


# --- parameters that can't be used --------------------------------------------------------------

def test_parameters_round_trip_through_json():
    p = parameters(pedestal_p=(1e-3,) * 7)
    assert model.Parameters.from_json(p.to_json()) == p


@pytest.mark.parametrize("name", ["track_time", "on_resistance_p", "follower_output_n",
                                  "hold_capacitance_p", "follower_noise"])
def test_missing_parameter_fails(name):
    data = asdict(parameters())
    del data[name]
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.from_dict(data)


@pytest.mark.parametrize("name, value", [
    ("track_time", "12n"), ("track_time", float("nan")), ("track_time", 30e-9),
    ("source_resistance", -1.0), ("hold_capacitance_n", 0.0), ("follower_time_constant", None),
    ("on_resistance_p", [50.0] * 6), ("on_resistance_n", [50.0] * 6 + [-1.0]),
    ("pedestal_p", [0.0] * 6 + ["x"]), ("switch_levels", list(reversed(LEVELS))),
    ("follower_levels", [0.0] * 81), ("follower_noise", float("inf")), ("corner", ""),
    ("reading_end", 5e-9)])
def test_garbled_parameter_fails(name, value):
    data = asdict(parameters())
    data[name] = value
    with pytest.raises(model.ModelError):
        model.Parameters.from_dict(json.loads(json.dumps(data)))


def test_unknown_parameter_fails():
    data = asdict(parameters())
    data["gain"] = 1.0
    with pytest.raises(model.ModelError, match="gain"):
        model.Parameters.from_dict(data)


def test_garbled_json_fails():
    with pytest.raises(model.ModelError):
        model.Parameters.from_json('{"corner": "tt", ')


def test_level_outside_the_tables_fails():
    p = parameters()
    with pytest.raises(model.ModelError, match="outside"):
        model.record(p, 0.2, 19.883e6, 64, COMMON_MODE, noise=False)


# --- the bench's readings ---------------------------------------------------------------------

def test_hold_capacitors_from_either_view():
    for path in (ROOT / "ip" / "nsh_core.sp", CASES / "core_flat.sp"):
        found = model_bench.hold_capacitors(path)
        print(f"{path.name}: {found}")
        assert found == {"hp": ("44.7u", "44.7u"), "hn": ("44.7u", "44.7u")}


def test_missing_hold_capacitor_fails():
    with pytest.raises(model_bench.BenchError, match="hn"):
        model_bench.hold_capacitors(CASES / "core_no_hn.sp")


@pytest.mark.parametrize("text, value", [("50", 50.0), ("1.5k", 1500.0), ("2meg", 2e6),
                                         ("3p", 3e-12), ("1e3", 1000.0), ("-4.7u", -4.7e-6)])
def test_spice_values(text, value):
    assert model_bench._value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k", "50 ohm", "1.2.3"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(model_bench.BenchError):
        model_bench._value(text)


def test_source_resistance_is_the_bench_driver():
    assert model_bench.source_resistance() == 50.0


def test_switch_run_not_in_track_fails():
    """A gate that never rises again before the probe reads as a failed run, not a figure."""
    v = {}
    for level in model_bench.SWITCH_LEVELS:
        for side in ("p", "n"):
            t = f"{side}{model_bench._tag(level)}"
            v.update({f"rise1_{t}": 2.4e-9, f"fall1_{t}": 14.9e-9, f"end1_{t}": 27.3e-9,
                      f"rise2_{t}": 27.6e-9, f"held_{t}": level - 5e-3, f"tracked_{t}": level,
                      f"output_{t}": level + 0.43, f"gate_{t}": level + 1.05, f"input_{t}": level,
                      f"gatemin_{t}": level + 1.0, f"low_{t}": -2.75e-3, f"high_{t}": 2.75e-3,
                      f"supply_{t}": 1.2})
    out = model_bench.switch_parameters(v, 1.2)
    assert out["on_resistance_p"][0] == pytest.approx(55.0)
    assert out["pedestal_n"][3] == pytest.approx(-5e-3)
    v["gatemin_p050"] = 0.1
    with pytest.raises(model_bench.BenchError, match="not in track"):
        model_bench.switch_parameters(v, 1.2)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model"]) == 3
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_singular_matrix_inside_a_completed_gmin_stepping_is_no_failure():
    passed = "Warning: singular matrix:  check nodes a and b\n\nNote: Dynamic gmin stepping completed\n"
    failed = "Warning: singular matrix:  check nodes a and b\n\nNote: Starting true gmin stepping\n"
    assert model_bench.failures(passed) == []
    assert model_bench.failures(failed) == ["Warning: singular matrix:  check nodes a and b"]
    assert model_bench.failures("Error: Transient op failed, timestep too small\n")
