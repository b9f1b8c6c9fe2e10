"""Netlist walk of the oxide post."""

import numpy as np
import pytest

from noshold import oxide
from noshold.waveform import MeasurementError

TOP = """* run
.include cells.spice
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk pd phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias pd vb vb_n vdd vss nsh_bias
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac
xck   ckb clk vddck vss bench_clkinv
"""
BLOCKS = """.subckt nsh_clockgen clk pd phi1 phi1b phi2 phi2b vdd vss
xn1 phi1 clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends nsh_clockgen
.subckt nsh_bias ibias pd vb vb_n vdd vss
xmdp ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u
xrf ibias vb vss rppd w=0.5u l=19.2u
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
.ends nsh_bootstrap
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
xswp inp hp phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xswn inn hn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xchp hp vss cap_cmim w=44.7u l=44.7u
.ends nsh_core
""",
    "extracted": """* nsh_core, extracted by Magic
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
X0 hp xswp_g inp vss sg13_lv_nmos ad=1.33p pd=7.38u
+ as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X1 inn xswn_g hn vss sg13_lv_nmos w=7u l=0.13u pre_layout=0
X2 hp vss cap_cmim l=44.7u w=44.7u
Cw0 hp vss 4.2e-15
.ends nsh_core
""",
}
EXPECT = {
    "schematic": {("xcore.xswp.xm1", "xcore.hp", "xcore.xswp.g", "inp", "vss"),
                  ("xcore.xswn.xm1", "xcore.hn", "xcore.xswn.g", "inn", "vss")},
    "extracted": {("xcore.x0", "xcore.hp", "xcore.xswp_g", "inp", "vss"),
                  ("xcore.x1", "inn", "xcore.xswn_g", "xcore.hn", "vss")},
}


def _lines(tmp_path, view, top=TOP):
    (tmp_path / "run.sp").write_text(top)
    (tmp_path / "cells.spice").write_text(BLOCKS + CORE[view])
    return oxide.read_netlist(str(tmp_path / "run.sp"))


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_walk_from_the_blocks(tmp_path, view):
    lines = _lines(tmp_path, view)
    defs = oxide.subckts(lines)
    devices = []
    for block in oxide.macro_blocks(lines):
        oxide.flatten(defs, block, "", {}, devices)
    print(view, devices)
    names = {d[0] for d in devices}
    assert {d for d in devices if d[0].startswith("xcore.")} == EXPECT[view]
    assert {"xclk.xn1", "xbias.xmdp", "xdac.xu4_0"} <= names
    assert "xck.xn" not in names, "the bench's clock driver counted as the macro's"


def test_missing_block_fails(tmp_path):
    lines = _lines(tmp_path, "schematic", TOP.replace("xdac ", "* xdac "))
    with pytest.raises(MeasurementError, match="xdac"):
        oxide.macro_blocks(lines)


def test_block_twice_at_the_top_fails(tmp_path):
    lines = _lines(tmp_path, "schematic", TOP + "xclk clk pd phi1 phi1b phi2 phi2b vdd vss nsh_clockgen\n")
    with pytest.raises(MeasurementError, match="twice"):
        oxide.macro_blocks(lines)


def write_raw(path, record: dict):
    """A binary raw file of one real plot, as the benches' `write NAME.raw` leaves it."""
    names = list(record)
    head = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(record['time'])}", "Variables:"]
    head += [f"\t{k}\t{n if n == 'time' else f'v({n})'}\tvoltage" for k, n in enumerate(names)]
    data = np.column_stack([record[n] for n in names]).astype("<f8")
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())


def test_stress_is_the_worst_over_the_records(tmp_path):
    """Two records of one run: the gate figure is the larger, each record's own is kept."""
    many = "".join(f"xn{k} phi1 clk vss vss sg13_lv_nmos w=1u l=0.13u\n" for k in range(2, 60))
    (tmp_path / "run.sp").write_text(TOP)
    switch = "".join(f"xm{k} vout g vin vss sg13_lv_nmos w=14u l=0.13u\n" for k in range(2, 7))
    (tmp_path / "cells.spice").write_text(BLOCKS.replace("xn1 ", many + "xn1 ")
                                          + CORE["schematic"].replace("xm1 ", switch + "xm1 "))
    t = np.linspace(0.0, 1e-9, 11)
    nodes = ["xcore.hp", "xcore.hn", "xcore.xswp.g", "xcore.xswn.g", "inp", "inn", "vss", "clk",
             "phi1", "ibias", "vdd", "outp", "vb_n"]
    for name, peak in (("slow", 1.0), ("fast", 1.5)):
        record = {"time": t, **{n: np.zeros_like(t) for n in nodes}}
        record["clk"] = peak * t / t[-1]
        write_raw(tmp_path / f"{name}.raw", record)
    s = oxide.macro_stress(str(tmp_path), ["slow", "fast"])
    print(s.worst)
    assert s.vg_max == pytest.approx(1.5)
    assert s.each == pytest.approx({"slow": 1.0, "fast": 1.5})
    assert s.devices == 73 and s.core == 12 and s.worst.startswith("fast")


def test_stress_fails_a_missing_record(tmp_path):
    (tmp_path / "run.sp").write_text(TOP)
    (tmp_path / "cells.spice").write_text(BLOCKS + CORE["schematic"])
    with pytest.raises(MeasurementError):
        oxide.macro_stress(str(tmp_path), ["absent"])
