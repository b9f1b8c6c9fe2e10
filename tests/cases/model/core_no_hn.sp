* Track-and-hold core, flat view with no hold capacitor on hn (typed in)
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
X22 hn xswn_g inn vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X23 hp xswp_g inp vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X72 hp vss cap_cmim l=44.7u w=44.7u
X81 outn vss cap_cmim l=28.3u w=28.3u
X142 outp vss cap_cmim l=28.3u w=28.3u
C0 hp vss 12.5f
.ends
