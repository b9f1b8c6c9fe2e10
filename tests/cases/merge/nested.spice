* nested, typed in the form of Magic's flat netlist
.subckt nested in out vdd vss
X0 x1_m in vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X1 vss in x1_m vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 out x1_m vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 out vss cap_cmim l=5u w=5u
C0 x1_m vss 1.25e-15
.ends
