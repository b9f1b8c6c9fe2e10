"""Figures of the transient benches' posts."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

import synth
from noshold import post
from noshold import timebase as tb
from noshold.waveform import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = synth.LSB
FIN = 2.5e6
T_END = 478e-9                                   # the function deck's 19 periods
LAST16 = synth.hold_edges(T_END)[-16:]


def run_post(bench, env_extra, drop=()):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    for k in drop:
        env.pop(k, None)
    return subprocess.run([sys.executable, "-m", "noshold.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a 'name = number' line: {line!r}"
        out[name] = float(value)
    return out


@pytest.fixture
def function_dir(tmp_path):
    rec = synth.sine_record(T_END, FIN, harmonics=[(3, 0.4 * LSB, LAST16[6])])
    synth.write_dat(tmp_path / "function.dat", rec)
    return tmp_path


def test_function_prints_its_figures(function_dir):
    r = run_post("function", {"SIGNOFF_DIR": str(function_dir), "SIGNOFF_VDD": "1.2"})
    assert r.returncode == 0, r.stderr
    got = parse(r.stdout)
    assert list(got) == ["hold_error_lsb", "gain", "delay_ns", "offset_mv", "clk_to_hold_ns"]
    assert got["hold_error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert got["gain"] == pytest.approx(0.98, rel=1e-4)
    assert got["delay_ns"] == pytest.approx(0.35, abs=1e-4)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-4)
    assert got["clk_to_hold_ns"] == pytest.approx(synth.GATE_FALL * 1e9, abs=1e-4)


def test_missing_signoff_dir_exits_nonzero(function_dir):
    r = run_post("function", {"SIGNOFF_VDD": "1.2"}, drop=["SIGNOFF_DIR"])
    assert r.returncode != 0 and r.stdout == "" and "SIGNOFF_DIR" in r.stderr


@pytest.mark.parametrize("env", [{"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "1.2V"}, {"SIGNOFF_VDD": "nan"}])
def test_bad_supply_exits_nonzero(function_dir, env):
    r = run_post("function", {"SIGNOFF_DIR": str(function_dir), **env})
    assert r.returncode != 0 and r.stdout == "" and "SIGNOFF_VDD" in r.stderr


def test_unknown_bench_exits_nonzero(function_dir):
    r = run_post("nokit", {"SIGNOFF_DIR": str(function_dir), "SIGNOFF_VDD": "1.2"})
    assert r.returncode != 0 and r.stdout == ""


def env(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"}


def test_missing_or_garbled_record_fails(tmp_path, function_dir):
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasurementError, match="no such file"):
        post.figures("function", env(tmp_path / "empty"))
    path = function_dir / "function.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        post.figures("function", env(function_dir))


def test_truncated_record_fails(tmp_path):
    rec = synth.sine_record(300e-9, FIN)                     # 11 complete holds of 16
    synth.write_dat(tmp_path / "function.dat", rec)
    with pytest.raises(tb.NotHeldError, match="need 16"):
        post.figures("function", env(tmp_path))


def test_input_twice_the_deck_amplitude_fails(tmp_path):
    synth.write_dat(tmp_path / "function.dat", synth.sine_record(T_END, FIN, amp=0.6))
    with pytest.raises(MeasurementError, match="not this bench's record"):
        post.figures("function", env(tmp_path))


def test_clk_pin_inverted_reads_half_a_period(tmp_path):
    # the function post measures the clk pin for the row hold_edge (at most 2 ns): an inverted
    # clk pin puts each gate fall half a period (12.5 ns) plus the gate delay after a clk fall
    rec = synth.sine_record(T_END, FIN)
    got = dict(post.figures("function", env_with(tmp_path, rec)))
    assert got["clk_to_hold_ns"] == pytest.approx(synth.GATE_FALL * 1e9, abs=0.02)
    rec["clk"] = synth.VDD - rec["clk"]
    got = dict(post.figures("function", env_with(tmp_path, rec)))
    assert got["clk_to_hold_ns"] == pytest.approx(12.5 + synth.GATE_FALL * 1e9, abs=0.05)
    assert got["clk_to_hold_ns"] > 2.0


def test_clk_pin_inverted_fails_the_sfdr_post(tmp_path):
    rec = synth.sine_record(1678e-9, post.SFDR_FIN, dt=50e-12)
    rec["clk"] = synth.VDD - rec["clk"]
    synth.write_dat(tmp_path / "sfdr.dat", rec)
    with pytest.raises(tb.NotHeldError, match="clk pin rise"):
        post.figures("sfdr", env(tmp_path))


def env_with(tmp_path, rec):
    synth.write_dat(tmp_path / "function.dat", rec)
    return env(tmp_path)


def test_sfdr_reads_known_spurs(tmp_path):
    f, a = post.SFDR_FIN, 0.98 * 0.3
    t_ref = synth.hold_edges(1678e-9)[-64]
    spurs = [(2, a * 10 ** (-70 / 20), t_ref), (3, a * 10 ** (-65 / 20), t_ref),
             (5, a * 10 ** (-80 / 20), t_ref)]
    synth.write_dat(tmp_path / "sfdr.dat", synth.sine_record(1678e-9, f, harmonics=spurs, dt=50e-12))
    got = dict(post.figures("sfdr", env(tmp_path)))
    assert got["sfdr_db"] == pytest.approx(65.0, abs=0.01)
    assert got["hd2_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert got["hd3_dbc"] == pytest.approx(-65.0, abs=0.01)
    assert got["hd5_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert got["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -7 + 10 ** -6.5 + 10 ** -8), abs=0.01)
    assert got["clk_to_hold_ns"] == pytest.approx(0.3, abs=1e-4)


def test_sfdr_reads_a_known_alternation_on_the_fs2_bin(tmp_path):
    # the held samples alternate by +-52 uV: mean square a^2 on the fs/2 bin
    f, a, amp = post.SFDR_FIN, 52e-6, 0.98 * 0.3
    t_ref = synth.hold_edges(1678e-9)[-64]
    rec = synth.sine_record(1678e-9, f, dt=50e-12)
    alternation = a * np.cos(np.pi * (synth.sample_time(rec["time"]) - t_ref) / synth.PERIOD)
    rec["outp"] = rec["outp"] + 0.5 * alternation
    rec["outn"] = rec["outn"] - 0.5 * alternation
    synth.write_dat(tmp_path / "sfdr.dat", rec)
    got = dict(post.figures("sfdr", env(tmp_path)))
    assert got["fs2_dbc"] == pytest.approx(20 * math.log10(a / (amp / math.sqrt(2))), abs=0.05)
    assert got["fs2_dbc"] == pytest.approx(-72.05, abs=0.05)
    assert got["sfdr_db"] == pytest.approx(72.05, abs=0.05)


def test_sfdr_of_a_tracking_output_fails(tmp_path):
    synth.write_dat(tmp_path / "sfdr.dat",
                    synth.sine_record(1678e-9, post.SFDR_FIN, tracking=True, dt=50e-12))
    with pytest.raises(tb.NotHeldError, match="not held"):
        post.figures("sfdr", env(tmp_path))


def test_settle_prints_error_and_slope(tmp_path):
    rec = synth.step_record(e0=0.0, ramp=2e3)                    # +2 uV/ns through the hold
    synth.write_dat(tmp_path / "settle.dat", rec)
    got = dict(post.figures("settle", env(tmp_path)))
    w1 = synth.STEP_EDGE + synth.HOLD_END - tb.GUARD
    assert got["slope_uv_per_ns"] == pytest.approx(2.0, rel=1e-4)
    assert got["settle_error_mv"] == pytest.approx(2e3 * (w1 - 1e-9 - synth.STEP_EDGE - 8e-9) * 1e3,
                                                   rel=1e-4)


def test_droop_reads_a_known_ramp(tmp_path):
    rate = 4e3                                                   # 4 uV/ns at the sine's peak
    rec = synth.droop_record(rate=rate)
    synth.write_dat(tmp_path / "droop.dat", rec, columns=synth.COLUMNS + ("hp", "hn"))
    got = dict(post.figures("droop", env(tmp_path)))
    edges = synth.hold_edges(T_END)[-16:]
    shape = np.abs(np.sin(2 * np.pi * post.DROOP_FIN * (edges - 0.35e-9)))
    span = synth.HOLD_END - tb.GUARD - 8e-9                    # from 8 ns after the edge
    assert post.DROOP_FROM == 8e-9
    assert got["droop_mv"] == pytest.approx(rate * shape.max() * span * 1e3, rel=1e-4)
    assert got["droop_mv"] > 0.015


def test_droop_needs_the_hold_nodes(tmp_path):
    synth.write_dat(tmp_path / "droop.dat", synth.droop_record())
    with pytest.raises(MeasurementError, match="hp"):
        post.figures("droop", env(tmp_path))
