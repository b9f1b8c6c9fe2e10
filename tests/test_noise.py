"""Tests of the noise bench's post (noshold/noise.py) on inputs written here, in the deck's formats.

A known answer reads back; a missing, garbled or inconsistent input exits non-zero and prints no
figure.
"""

import math
import os
import subprocess
import sys

import pytest

from noshold import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TEMP_C = 85.0
VDD = 1.2
KT = noise.K_B * (TEMP_C + noise.T_ZERO_C)
CH = 2.0e-12
R_RPPD = 38645.0


def op_values():
    """A consistent set of the deck's operating-point lines (a run that is valid)."""
    return {
        "vdd": VDD,
        "gate_rise_p_s": 27.8e-9, "gate_fall_p_s": 40.08e-9,
        "gate_rise_n_s": 27.8e-9, "gate_fall_n_s": 40.08e-9,
        "gate_track_p_v": 1.2476, "gate_track_n_v": 1.2476,
        "gate_min_track_p_v": 1.2470, "gate_min_track_n_v": 1.2470,
        "hold_leak_p_a": 7.9e-11, "hold_leak_n_a": 7.9e-11,
        "hold_hp_v": 0.1998, "hold_hn_v": 0.1999,
        "hold_gate_p_v": 8e-7, "hold_gate_n_v": 8e-7,
        "hold_inp_v": 0.2, "hold_inn_v": 0.2,
        "hold_outp_v": 0.597, "hold_outn_v": 0.597,
        # corner G / (2 pi C) = 25 Hz on the n side, 20 Hz on the p side
        "hold_g_p_s": 2 * math.pi * CH * 20.0, "hold_c_p_f": CH,
        "hold_g_n_s": 2 * math.pi * CH * 25.0, "hold_c_n_f": CH,
        "hold_noise_from_hz": 250.0,
        "track_hp_v": 0.2, "track_hn_v": 0.2,
        "track_gate_p_v": 1.2476, "track_gate_n_v": 1.2476, "track_clk_v": 1.2,
        "track_outp_v": 0.597, "track_outn_v": 0.597,
        "track_follower_gain": 0.8, "track_node_over_input": 1.0, "track_bw_hz": 5.2e8,
        "rppd_ohm": R_RPPD, "rppd_noise_v_rthz": math.sqrt(4 * KT * R_RPPD),
    }


def write_op(path, values, end=True):
    with open(path, "w") as f:
        for k, v in values.items():
            f.write(f"{k} {v!r}\n")
        if end:
            f.write("end 1\n")


def write_raw(path, entries, plotname="Integrated Noise"):
    """An ngspice ASCII raw file of one point, as 'write' leaves it after .noise."""
    lines = ["Title: * test", "Date: today", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(entries)}", "No. Points: 1", "Variables:"]
    for k, (name, _) in enumerate(entries):
        lines.append(f"\t{k}\tv({name})\tvoltage")
    lines.append("Values:")
    for k, (_, value) in enumerate(entries):
        lines.append(f" 0\t{value!r}" if k == 0 else f"\t{value!r}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def hold_entries():
    """Hold: 100 uV in all, followers 80, bias 36, DAC 48, switch 0 (powers add exactly)."""
    f, b, d = 80e-6, 36e-6, 48e-6
    total = math.sqrt(f * f + b * b + d * d)          # 100 uV
    return [
        ("onoise_total_r.xdut.xbias.xcf.r1_thermal", 0.0),   # ngspice's first column
        ("inoise_total", 3.7e2),
        ("onoise_total", total),
        # a compiled device's own line: its value is no sum of its sources and must be left out
        ("onoise_total_n.xdut.xcore.xbfp.xmsf.nsg13_lv_pmos", 172.4),
        ("onoise_total_n.xdut.xcore.xbfp.xmsf.nsg13_lv_pmos_idid", f / math.sqrt(2)),
        ("onoise_total_n.xdut.xcore.xbfn.xmsf.nsg13_lv_pmos_idid", f / math.sqrt(2)),
        ("onoise_total_n.xdut.xbias.xrf.nr1_body thermal noise", b),
        ("onoise_total_n.xdut.xdac.xu4_0.nsg13_lv_nmos_idid", d),
        ("onoise_total_n.xdut.xcore.xswp.xm1.nsg13_lv_nmos_idid", 0.0),
    ]


def track_entries():
    """Track: 80 uV across the plates, all of it from the switches."""
    return [
        ("onoise_total_rsp_thermal", 0.0),
        ("inoise_total", 1.0),
        ("onoise_total", 80e-6),
        ("onoise_total_n.xdut.xcore.xswp.xm1.nsg13_lv_nmos_idid", 80e-6 / math.sqrt(2)),
        ("onoise_total_n.xdut.xcore.xswn.xm1.nsg13_lv_nmos_idid", 80e-6 / math.sqrt(2)),
    ]


@pytest.fixture
def run_dir(tmp_path):
    write_op(tmp_path / "noise_op.txt", op_values())
    write_raw(tmp_path / "noise_hold.raw", hold_entries())
    write_raw(tmp_path / "noise_track.raw", track_entries())
    return tmp_path


def run_post(run_dir, **env_over):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD),
               SIGNOFF_TEMP=str(TEMP_C))
    for k, v in env_over.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = v
    return subprocess.run([sys.executable, "-m", "noshold.noise"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, _, value = line.partition("=")
            out[name.strip()] = float(value)
    return out


def test_known_answer(run_dir):
    r = run_post(run_dir)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["leak_corner_hz"] == pytest.approx(25.0, rel=1e-4)
    assert fig["hold_uv"] == pytest.approx(100.0, rel=1e-4)
    assert fig["hold_follower_uv"] == pytest.approx(80.0, rel=1e-4)
    assert fig["hold_bias_dac_uv"] == pytest.approx(60.0, rel=1e-4)
    assert fig["hold_switch_uv"] == pytest.approx(0.0, abs=1e-9)
    ktc = math.sqrt(2 * KT / CH) * 1e6                 # 70.3 uV at 85 C
    assert fig["ktc_uv"] == pytest.approx(ktc, rel=1e-4)
    assert fig["track_node_uv"] == pytest.approx(80.0, rel=1e-4)
    assert fig["track_node_switch_uv"] == pytest.approx(80.0, rel=1e-4)
    assert fig["ktc_ratio"] == pytest.approx(80.0 / ktc, rel=1e-4)
    assert fig["track_uv"] == pytest.approx(64.0, rel=1e-4)        # gain 0.8
    assert fig["noise_uv"] == pytest.approx(math.sqrt(100.0 ** 2 + 64.0 ** 2), rel=1e-4)
    assert fig["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("name", ["noise_op.txt", "noise_hold.raw", "noise_track.raw"])
def test_missing_file_fails(run_dir, name):
    os.remove(run_dir / name)
    r = run_post(run_dir)
    assert r.returncode != 0
    assert "=" not in r.stdout
    assert name in r.stderr


@pytest.mark.parametrize("var", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_environment_fails(run_dir, var):
    r = run_post(run_dir, **{var: None})
    assert r.returncode != 0
    assert "=" not in r.stdout


def test_op_cut_short_fails(run_dir):
    write_op(run_dir / "noise_op.txt", op_values(), end=False)
    with pytest.raises(noise.NoiseError, match="end 1"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_op_missing_key_fails(run_dir):
    values = op_values()
    del values["track_follower_gain"]
    write_op(run_dir / "noise_op.txt", values)
    with pytest.raises(noise.NoiseError, match="track_follower_gain"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


@pytest.mark.parametrize("text", ["", "nan", "1.2.3", "inf"])
def test_op_garbled_value_fails(run_dir, text):
    path = run_dir / "noise_op.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + (" " + text if text else "")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_raw_truncated_fails(run_dir):
    path = run_dir / "noise_hold.raw"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(noise.NoiseError, match="values for"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_raw_wrong_plot_fails(run_dir):
    write_raw(run_dir / "noise_track.raw", track_entries(), plotname="Noise Spectral Density Curves")
    with pytest.raises(noise.NoiseError, match="Integrated Noise"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_raw_parts_not_adding_up_fails(run_dir):
    entries = hold_entries()
    entries[2] = ("onoise_total", 200e-6)
    write_raw(run_dir / "noise_hold.raw", entries)
    with pytest.raises(noise.NoiseError, match="add to"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_gate_source_not_connected_fails(run_dir):
    values = op_values()
    values["track_gate_p_v"] = 6.6e-9
    write_op(run_dir / "noise_op.txt", values)
    with pytest.raises(noise.NoiseError, match="not connected"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_hold_node_off_level_fails(run_dir):
    values = op_values()
    values["hold_hp_v"] = 0.63                        # leakage-set level, not the sample
    write_op(run_dir / "noise_op.txt", values)
    with pytest.raises(noise.NoiseError, match="hold node p"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_silent_poly_resistor_fails(run_dir):
    values = op_values()
    values["rppd_noise_v_rthz"] = 0.0
    write_op(run_dir / "noise_op.txt", values)
    with pytest.raises(noise.NoiseError, match="rppd"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_track_below_ktc_fails(run_dir):
    entries = track_entries()
    entries[2] = ("onoise_total", 40e-6)
    entries[3] = (entries[3][0], 40e-6 / math.sqrt(2))
    entries[4] = (entries[4][0], 40e-6 / math.sqrt(2))
    write_raw(run_dir / "noise_track.raw", entries)
    with pytest.raises(noise.NoiseError, match="kT/C"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_same_plot_twice_fails(run_dir):
    write_raw(run_dir / "noise_track.raw", hold_entries())
    with pytest.raises(noise.NoiseError, match="same total"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_wrong_supply_fails(run_dir):
    with pytest.raises(noise.NoiseError, match="vdd"):
        noise.evaluate(str(run_dir), 1.08, TEMP_C)
