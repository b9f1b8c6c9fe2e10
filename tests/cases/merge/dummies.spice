* units with shorted dummies beside them, typed in the form of Magic's flat netlist
.subckt units out g vss
X0 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X1 out g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X2 vss g out vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X3 out g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X4 vss g out vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
Cw0 out vss 3e-15
.ends
