"""Post of the noise bench."""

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
        "track_series_corner_p_hz": 1.2e12, "track_series_corner_n_hz": 1.1e12,
        "track_noise_to_hz": 1.1e11,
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


# The run's netlist: the bench's top (the macro's blocks, the clock driver, a source resistor)
# and its cells, in each view of the core.
RUN_SP = """* run
.include cells.spice
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk pd phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias pd vb vb_n vdd vss nsh_bias
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac
xck   ckb clk vddck vss bench_clkinv
rsp   sp inp 50
.end
"""
BLOCKS = """.subckt nsh_clockgen clk pd phi1 phi1b phi2 phi2b vdd vss
xn1 phi1 clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends nsh_clockgen
.subckt nsh_bias ibias pd vb vb_n vdd vss
xrf ibias vb vss rppd w=0.5u l=19.2u
xcf vdd vb cap_cmim w=25.8u l=25.8u
.ends nsh_bias
.subckt nsh_trimdac trim4 trim3 trim2 trim1 trim0 outp outn vb_n vdd vss
xu4_0 outp vb_n vss vss sg13_lv_nmos w=0.5u l=16u
.ends nsh_trimdac
.subckt bench_clkinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends bench_clkinv
"""
CORE = {
    "schematic": """.subckt nsh_bootstrap vin vout phi1 phi1b phi2 phi2b vdd vss
xm1 vout g vin vss sg13_lv_nmos w=14u l=0.13u ng=2
xmt m p ct ct sg13_lv_pmos w=3u l=0.13u
.ends nsh_bootstrap
.subckt nsh_follower in out vdd vss vb
xmsf vss in out out sg13_lv_pmos w=270u l=0.5u ng=54
xmcs out vb vdd vdd sg13_lv_pmos w=200u l=1u ng=40
xcout out vss cap_cmim w=31.6u l=31.6u
.ends nsh_follower
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
xswp inp hp phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xswn inn hn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xchp hp vss cap_cmim w=44.7u l=44.7u
xchn hn vss cap_cmim w=44.7u l=44.7u
xbfp hp outp vdd vss vb nsh_follower
xbfn hn outn vdd vss vb nsh_follower
.ends nsh_core
""",
    "extracted": """* nsh_core, extracted by Magic
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
X0 vss hp outp outp sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 outn hn vss outn sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 hp xswp_g inp vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X3 inn xswn_g hn vss sg13_lv_nmos ad=2.38p pd=14.68u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X4 xswp_m xswp_p xswp_ct xswp_ct sg13_lv_pmos w=3u l=0.13u pre_layout=0
X5 hp vss cap_cmim l=44.7u w=44.7u
X6 hn vss cap_cmim l=44.7u w=44.7u
X7 vdd vb outp vdd sg13_lv_pmos w=5u l=1u pre_layout=0
X8 outp vss cap_cmim l=31.6u w=31.6u
X9 vdd vdd vdd vdd sg13_lv_pmos w=5u l=1u pre_layout=0
Cw0 hp vss 4.2e-15
Cw1 xswp_g hp 1.1e-16
.ends nsh_core
""",
}
# each noise source's device in either view
DEVICE = {
    "schematic": {"msf_p": "xcore.xbfp.xmsf", "msf_n": "xcore.xbfn.xmsf", "mcs_p": "xcore.xbfp.xmcs",
                  "m1_p": "xcore.xswp.xm1", "m1_n": "xcore.xswn.xm1", "mt_p": "xcore.xswp.xmt",
                  "ch_p": "xcore.xchp", "cout_p": "xcore.xbfp.xcout"},
    "extracted": {"msf_p": "xcore.x0", "msf_n": "xcore.x1", "mcs_p": "xcore.x7", "m1_p": "xcore.x2",
                  "m1_n": "xcore.x3", "mt_p": "xcore.x4", "ch_p": "xcore.x5", "cout_p": "xcore.x8"},
}


def hold_entries(view="schematic"):
    """Hold: 100 uV in all, followers 80, bias 36, DAC 48, switch 0 (powers add exactly)."""
    d = DEVICE[view]
    f, b, dac = 80e-6, 36e-6, 48e-6
    total = math.sqrt(f * f + b * b + dac * dac)          # 100 uV
    return [
        ("onoise_total_r.xbias.xcf.r1_thermal", 0.0),   # ngspice's first column
        ("inoise_total", 3.7e2),
        ("onoise_total", total),
        # a compiled device's own line: its value is no sum of its sources and must be left out
        (f"onoise_total_n.{d['msf_p']}.nsg13_lv_pmos", 172.4),
        (f"onoise_total_n.{d['msf_p']}.nsg13_lv_pmos_idid", f / 2),
        (f"onoise_total_n.{d['msf_n']}.nsg13_lv_pmos_idid", f / 2),
        (f"onoise_total_n.{d['mcs_p']}.nsg13_lv_pmos_idid", f / 2),
        (f"onoise_total_r.{d['cout_p']}.r1_thermal", f / 2),
        ("onoise_total_n.xbias.xrf.nr1_body thermal noise", b),
        ("onoise_total_n.xdac.xu4_0.nsg13_lv_nmos_idid", dac),
        (f"onoise_total_n.{d['m1_p']}.nsg13_lv_nmos_idid", 0.0),
        ("onoise_total_n.xck.xn.nsg13_lv_nmos_idid", 0.0),
    ]


def track_entries(view="schematic"):
    """Track: 80 uV on the hold nodes: switches 64, followers 48, the rest 0."""
    d = DEVICE[view]
    s, f = 64e-6, 48e-6
    return [
        ("onoise_total_rsp_thermal", 0.0),
        ("inoise_total", 1.0),
        ("onoise_total", 80e-6),
        (f"onoise_total_n.{d['m1_p']}.nsg13_lv_nmos_idid", s / 2),
        (f"onoise_total_n.{d['m1_n']}.nsg13_lv_nmos_idid", s / 2),
        (f"onoise_total_n.{d['mt_p']}.nsg13_lv_pmos_idid", s / math.sqrt(2)),
        (f"onoise_total_n.{d['msf_p']}.nsg13_lv_pmos_igig", f / math.sqrt(2)),
        (f"onoise_total_n.{d['msf_n']}.nsg13_lv_pmos_igig", f / math.sqrt(2)),
        (f"onoise_total_r.{d['ch_p']}.r1_thermal", 0.0),
    ]


def totals_entries(total):
    return [("inoise_total", 1.0), ("onoise_total", total)]


def write_run(path, view):
    (path / "run.sp").write_text(RUN_SP)
    (path / "cells.spice").write_text(BLOCKS + CORE[view])


def make_run(path, view="schematic"):
    write_op(path / "noise_op.txt", op_values())
    write_raw(path / "noise_hold.raw", hold_entries(view))
    write_raw(path / "noise_track.raw", track_entries(view))
    write_raw(path / "noise_track_third.raw", totals_entries(78e-6))
    write_raw(path / "noise_track_three.raw", totals_entries(82e-6))
    write_run(path, view)
    return path


@pytest.fixture
def run_dir(tmp_path):
    return make_run(tmp_path)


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


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_known_answer(tmp_path, view):
    """A known answer reads back, its parts by block in both views of the core."""
    r = run_post(make_run(tmp_path, view))
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    print(view, fig)
    assert fig["leak_corner_hz"] == pytest.approx(25.0, rel=1e-4)
    assert fig["hold_uv"] == pytest.approx(100.0, rel=1e-4)
    assert fig["hold_follower_uv"] == pytest.approx(80.0, rel=1e-4)
    assert fig["hold_bias_dac_uv"] == pytest.approx(60.0, rel=1e-4)
    assert fig["hold_switch_uv"] == pytest.approx(0.0, abs=1e-9)
    ktc = math.sqrt(2 * KT / CH) * 1e6                 # 70.3 uV at 85 C
    assert fig["ktc_uv"] == pytest.approx(ktc, rel=1e-4)
    assert fig["track_node_uv"] == pytest.approx(80.0, rel=1e-4)
    assert fig["track_node_switch_uv"] == pytest.approx(64.0, rel=1e-4)
    assert fig["track_node_follower_uv"] == pytest.approx(48.0, rel=1e-4)
    assert fig["track_node_other_uv"] == pytest.approx(0.0, abs=1e-9)
    assert fig["ktc_ratio"] == pytest.approx(80.0 / ktc, rel=1e-4)
    assert fig["track_uv"] == pytest.approx(64.0, rel=1e-4)        # gain 0.8
    assert fig["noise_uv"] == pytest.approx(math.sqrt(100.0 ** 2 + 64.0 ** 2), rel=1e-4)
    assert fig["series_corner_hz"] == pytest.approx(1.1e12)
    assert fig["track_limit_hz"] == pytest.approx(1.1e11)
    assert fig["track_node_third_uv"] == pytest.approx(78.0, rel=1e-4)
    assert fig["noise_three_uv"] == pytest.approx(math.sqrt(100.0 ** 2 + (0.8 * 82.0) ** 2), rel=1e-4)
    assert fig["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("name", ["noise_op.txt", "noise_hold.raw", "noise_track.raw",
                                  "noise_track_third.raw", "noise_track_three.raw", "run.sp"])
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
    entries = [(name, value * 0.5 if name != "inoise_total" else value) for name, value in track_entries()]
    write_raw(run_dir / "noise_track.raw", entries)
    write_raw(run_dir / "noise_track_third.raw", totals_entries(39e-6))
    write_raw(run_dir / "noise_track_three.raw", totals_entries(41e-6))
    with pytest.raises(noise.NoiseError, match="kT/C"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_same_plot_twice_fails(run_dir):
    write_raw(run_dir / "noise_track.raw", hold_entries())
    with pytest.raises(noise.NoiseError, match="same total"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_wrong_supply_fails(run_dir):
    with pytest.raises(noise.NoiseError, match="vdd"):
        noise.evaluate(str(run_dir), 1.08, TEMP_C)


def test_unknown_core_source_fails(tmp_path):
    """A noise source inside the core that no device of the netlist holds has no known block."""
    run = make_run(tmp_path, "extracted")
    entries = track_entries("extracted")
    entries[5] = ("onoise_total_n.xcore.x99.nsg13_lv_pmos_idid", entries[5][1])
    write_raw(run / "noise_track.raw", entries)
    with pytest.raises(noise.NoiseError, match="x99"):
        noise.evaluate(str(run), VDD, TEMP_C)


def test_figure_that_moves_with_the_limit_fails(run_dir):
    write_raw(run_dir / "noise_track_three.raw", totals_entries(120e-6))
    with pytest.raises(noise.NoiseError, match="depends on the limit"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_limit_totals_out_of_order_fail(run_dir):
    write_raw(run_dir / "noise_track_third.raw", totals_entries(80e-6))
    with pytest.raises(noise.NoiseError, match="do not rise"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_track_limit_not_a_tenth_of_the_corner_fails(run_dir):
    values = op_values()
    values["track_noise_to_hz"] = 1e11
    write_op(run_dir / "noise_op.txt", values)
    with pytest.raises(noise.NoiseError, match="a tenth"):
        noise.evaluate(str(run_dir), VDD, TEMP_C)


def test_blocks_by_nets_agree_in_both_views(tmp_path):
    """The same devices land in the same blocks in the schematic and the extracted netlist."""
    got = {}
    for view in ("schematic", "extracted"):
        write_run(tmp_path, view)
        blocks = noise.devices(str(tmp_path))
        got[view] = {role: blocks[path] for role, path in DEVICE[view].items()}
        print(view, got[view])
    assert got["schematic"] == got["extracted"]
    assert got["schematic"] == {"msf_p": "follower", "msf_n": "follower", "mcs_p": "follower",
                                "m1_p": "switch", "m1_n": "switch", "mt_p": "switch",
                                "ch_p": "other", "cout_p": "follower"}
    write_run(tmp_path, "extracted")
    assert noise.devices(str(tmp_path))["xcore.x9"] == "other"      # a dummy on the rails
