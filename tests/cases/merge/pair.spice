* pair, typed in the form of Magic's flat netlist
.subckt pair d s g b
X0 d g s b sg13_lv_nmos ad=0.1p pd=1.1u as=0.2p ps=2.1u w=1u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.3p pd=3.1u as=0.4p ps=4.1u w=1u l=0.13u pre_layout=0
Cw0 d s 1.5e-15
X2 d g s b sg13_lv_nmos ad=0.5p pd=5.1u as=0.6p ps=6.1u w=1u l=0.13u pre_layout=0
Cw1 d g 2.5e-16
.ends
