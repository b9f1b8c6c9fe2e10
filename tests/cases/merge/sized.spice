* sized, typed in the form of Magic's flat netlist
.subckt sized in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 in out vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0
Cw0 in out 1e-16
.ends
