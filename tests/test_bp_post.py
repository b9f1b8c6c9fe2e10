"""Figures of the bottom-plate variant's transient posts."""

import math

import numpy as np
import pytest

import synth
from noshold import bp_post
from noshold import timebase as tb
from noshold.waveform import MeasurementError

LSB12 = bp_post.LSB12
FIN = 2.5e6
T_END = 478e-9
LAST16 = synth.hold_edges(T_END)[-16:]
S2_LEAD = 0.3e-9          # s: the synthetic S2 gate falls this long before the hold signal


def env(tmp_path, vdd="1.2"):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": vdd}


def with_s2(rec):
    """The record with an S2 gate that falls S2_LEAD before the hold signal."""
    rec["s2"] = synth.gate(rec["time"] + S2_LEAD)
    return rec


def test_function_reads_a_known_residual_in_12_bit_lsb(tmp_path):
    rec = synth.sine_record(T_END, FIN, harmonics=[(3, 0.4 * LSB12, LAST16[6])])
    synth.write_dat(tmp_path / "bp_function.dat", rec)
    got = dict(bp_post.figures("bp_function", env(tmp_path)))
    assert list(got) == ["hold_error_lsb", "gain", "delay_ns", "offset_mv", "clk_to_hold_ns"]
    assert got["hold_error_lsb"] == pytest.approx(0.4, rel=1e-3)
    assert got["gain"] == pytest.approx(0.98, rel=1e-4)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-4)


def test_function_residual_of_one_10_bit_lsb_is_four(tmp_path):
    rec = synth.sine_record(T_END, FIN, harmonics=[(3, synth.LSB, LAST16[6])])
    synth.write_dat(tmp_path / "bp_function.dat", rec)
    got = dict(bp_post.figures("bp_function", env(tmp_path)))
    assert got["hold_error_lsb"] == pytest.approx(4.0, rel=1e-3)


def test_sfdr_reads_known_spurs(tmp_path):
    f, a = bp_post.SFDR_FIN, 0.98 * 0.3
    t_ref = synth.hold_edges(1678e-9)[-64]
    spurs = [(2, a * 10 ** (-85 / 20), t_ref), (3, a * 10 ** (-78 / 20), t_ref),
             (5, a * 10 ** (-90 / 20), t_ref)]
    synth.write_dat(tmp_path / "bp_sfdr.dat", synth.sine_record(1678e-9, f, harmonics=spurs, dt=50e-12))
    got = dict(bp_post.figures("bp_sfdr", env(tmp_path)))
    assert got["sfdr_db"] == pytest.approx(78.0, abs=0.01)
    assert got["hd2_dbc"] == pytest.approx(-85.0, abs=0.01)
    assert got["hd3_dbc"] == pytest.approx(-78.0, abs=0.01)
    assert got["hd5_dbc"] == pytest.approx(-90.0, abs=0.01)


def test_sfdr_of_a_tracking_output_fails(tmp_path):
    synth.write_dat(tmp_path / "bp_sfdr.dat",
                    synth.sine_record(1678e-9, bp_post.SFDR_FIN, tracking=True, dt=50e-12))
    with pytest.raises(tb.NotHeldError, match="not held"):
        bp_post.figures("bp_sfdr", env(tmp_path))


def test_settle_reads_10_ns_after_the_sampling_instant(tmp_path):
    rec = with_s2(synth.step_record(e0=0.0, ramp=2e3))          # +2 uV/ns through the hold
    synth.write_dat(tmp_path / "bp_settle.dat", rec, columns=synth.COLUMNS + ("s2",))
    got = dict(bp_post.figures("bp_settle", env(tmp_path)))
    w1 = synth.STEP_EDGE + synth.HOLD_END - tb.GUARD
    mean_at = w1 - 0.5 * bp_post.WINDOW
    read_at = synth.STEP_EDGE - S2_LEAD + bp_post.READ_AFTER
    assert got["settle_error_mv"] == pytest.approx(2e3 * (mean_at - read_at) * 1e3, rel=1e-3)
    assert got["hold_start_ns"] == pytest.approx(S2_LEAD * 1e9, abs=1e-3)
    assert got["out_cm_10ns_v"] == pytest.approx(synth.VCM_OUT, abs=1e-9)
    # the synthetic output tracks in track: the difference at the sampling instant is the input's
    assert got["track_diff_mv"] == pytest.approx(0.98 * 0.3 * 1e3, rel=1e-3)


def test_settle_reads_a_known_exponential(tmp_path):
    rec = with_s2(synth.step_record(e0=2e-3, tau=1e-9))
    synth.write_dat(tmp_path / "bp_settle.dat", rec, columns=synth.COLUMNS + ("s2",))
    got = dict(bp_post.figures("bp_settle", env(tmp_path)))
    # the final value, the window's mean, still holds the tail at the window's middle
    u = bp_post.READ_AFTER - S2_LEAD
    u_final = synth.HOLD_END - tb.GUARD - 0.5 * bp_post.WINDOW
    want = 2.0 * (math.exp(-u / 1e-9) - math.exp(-u_final / 1e-9))
    assert got["settle_error_mv"] == pytest.approx(want, rel=1e-2)


def test_settle_needs_the_s2_gate(tmp_path):
    rec = synth.step_record()
    synth.write_dat(tmp_path / "bp_settle.dat", rec)
    with pytest.raises(MeasurementError, match="s2"):
        bp_post.figures("bp_settle", env(tmp_path))


def test_settle_of_a_step_of_the_wrong_size_fails(tmp_path):
    rec = with_s2(synth.step_record(size=0.3))
    synth.write_dat(tmp_path / "bp_settle.dat", rec, columns=synth.COLUMNS + ("s2",))
    with pytest.raises(MeasurementError, match="steps by"):
        bp_post.figures("bp_settle", env(tmp_path))


def test_unknown_bench_exits_2():
    assert bp_post.main(["function"]) == 2
