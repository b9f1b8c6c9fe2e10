"""The variant's noise estimate from two typed-in .noise files."""

import math

import pytest

from noshold import bp_noise
from noshold.noise import NoiseError
from test_noise import write_raw

# the run's netlist: the variant's blocks at the bench's top and small cells under them
RUN_SP = """* run
.include cells.spice
xcore inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss nsh_bp_core
xota  bp bn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss nsh_bp_ota
xclk  clk pd phi1e phi1 phi1b phih phihb phir phirb phi2 phi2b vdd vss nsh_bp_clockgen
xbias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss nsh_bp_bias
xdac  t4 t3 t2 t1 t0 trimp trimn vb_n vdd vss nsh_trimdac
rsp   sp inp 50
.end
"""
CELLS = """.subckt sw vin vout g vss
xm1 vout g vin vss sg13_lv_nmos w=1u l=0.13u
.ends sw
.subckt nsh_bp_core inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss
xs1p inp tp phi1 vss sw
xs2p bp vcmi phi1e vss sw
xs3p tp outp phih vss sw
xchp bp tp cap_cmim w=63u l=63u
.ends nsh_bp_core
.subckt nsh_bp_ota inp inn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss
xm1 fp inp t t sg13_lv_pmos w=1u l=0.13u
.ends nsh_bp_ota
.subckt nsh_bp_clockgen clk pd phi1e phi1 phi1b phih phihb phir phirb phi2 phi2b vdd vss
xn phi1 clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends nsh_bp_clockgen
.subckt nsh_bp_bias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss
xmdp ibias ibias vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends nsh_bp_bias
.subckt nsh_trimdac trim4 trim3 trim2 trim1 trim0 outp outn vb_n vdd vss
xu0 d0 vb_n vss vss sg13_lv_nmos w=0.5u l=16u
.ends nsh_trimdac
"""


def track():
    """Track: 50 uV, S1 30, S2 30, the source resistor 20, the capacitor's resistor 10 (V^2 add)."""
    parts = [30e-6, 30e-6, 20e-6, 10e-6]
    total = math.sqrt(sum(p * p for p in parts))
    return total, [
        ("inoise_total", 1.0), ("onoise_total", total),
        ("onoise_total_n.xcore.xs1p.xm1.nsg13_lv_nmos", 9.9),           # a device's own line
        ("onoise_total_n.xcore.xs1p.xm1.nsg13_lv_nmos_idid", parts[0]),
        ("onoise_total_n.xcore.xs2p.xm1.nsg13_lv_nmos_idid", parts[1]),
        ("onoise_total_rsp_thermal", parts[2]),
        ("onoise_total_r.xcore.xchp.r1_thermal", parts[3]),
    ]


def hold():
    """Hold: the OTA 40 uV, S3 20, the DAC 5, the bias 3, the clock 0."""
    parts = [40e-6, 20e-6, 5e-6, 3e-6]
    total = math.sqrt(sum(p * p for p in parts))
    return total, [
        ("inoise_total", 1.0), ("onoise_total", total),
        ("onoise_total_n.xota.xm1.nsg13_lv_pmos_idid", parts[0]),
        ("onoise_total_n.xcore.xs3p.xm1.nsg13_lv_nmos_idid", parts[1]),
        ("onoise_total_n.xdac.xu0.nsg13_lv_nmos_idid", parts[2]),
        ("onoise_total_n.xbias.xmdp.nsg13_lv_pmos_idid", parts[3]),
        ("onoise_total_n.xclk.xn.nsg13_lv_nmos_idid", 0.0),
    ]


@pytest.fixture
def run_dir(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_SP)
    (tmp_path / "cells.spice").write_text(CELLS)
    write_raw(tmp_path / "bp_noise_track.raw", track()[1])
    write_raw(tmp_path / "bp_noise_hold.raw", hold()[1])
    return tmp_path


def test_known_parts(run_dir):
    got = dict(bp_noise.evaluate(str(run_dir)))
    print(got)
    t, h = track()[0], hold()[0]
    assert got["noise_uv"] == pytest.approx(math.hypot(t, h) * 1e6, rel=1e-9)
    assert got["track_uv"] == pytest.approx(t * 1e6, rel=1e-9)
    assert got["track_s1_uv"] == pytest.approx(30.0, rel=1e-9)
    assert got["track_s2_uv"] == pytest.approx(30.0, rel=1e-9)
    assert got["track_source_uv"] == pytest.approx(20.0, rel=1e-9)
    assert got["track_other_uv"] == pytest.approx(10.0, rel=1e-9)
    assert got["hold_ota_uv"] == pytest.approx(40.0, rel=1e-9)
    assert got["hold_s3_uv"] == pytest.approx(20.0, rel=1e-9)
    assert got["hold_dac_uv"] == pytest.approx(5.0, rel=1e-9)
    assert got["hold_bias_uv"] == pytest.approx(3.0, rel=1e-9)
    assert "hold_clock_uv" not in got


def test_missing_state_fails(run_dir):
    (run_dir / "bp_noise_hold.raw").unlink()
    with pytest.raises(NoiseError, match="no such file"):
        bp_noise.evaluate(str(run_dir))


def test_parts_not_adding_up_fails(run_dir):
    total, entries = hold()
    entries = [(n, 2 * total) if n == "onoise_total" else (n, v) for n, v in entries]
    write_raw(run_dir / "bp_noise_hold.raw", entries)
    with pytest.raises(NoiseError, match="add to"):
        bp_noise.evaluate(str(run_dir))


def test_source_of_no_macro_device_fails(run_dir):
    _, entries = hold()
    write_raw(run_dir / "bp_noise_hold.raw",
              entries + [("onoise_total_n.xota.xghost.nsg13_lv_pmos_idid", 0.0)])
    with pytest.raises(NoiseError, match="no device"):
        bp_noise.evaluate(str(run_dir))


def test_run_without_the_ota_fails(run_dir):
    (run_dir / "run.sp").write_text(RUN_SP.replace("xota ", "xotb "))
    with pytest.raises(Exception, match="xota"):
        bp_noise.evaluate(str(run_dir))


def test_main_exits_1_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bp_noise.main() == 1
