"""Netlist walk of the oxide post."""

import pytest

from noshold import oxide
from noshold.waveform import MeasurementError

TOP = """* run
.include cells.spice
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias vb vb_n vdd vss nsh_bias
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac
xck   ckb clk vddck vss bench_clkinv
"""
BLOCKS = """.subckt nsh_clockgen clk phi1 phi1b phi2 phi2b vdd vss
xn1 phi1 clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends nsh_clockgen
.subckt nsh_bias ibias vb vb_n vdd vss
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
    lines = _lines(tmp_path, "schematic", TOP + "xclk clk phi1 phi1b phi2 phi2b vdd vss nsh_clockgen\n")
    with pytest.raises(MeasurementError, match="twice"):
        oxide.macro_blocks(lines)
