* Track-and-hold core
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss

* bootstrapped switches
xswp inp hp phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xswn inn hn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap

* off copies of the switches, gate at vss, from each hold node to the opposite input: the
* switch's own drain-source coupling lets the held sample follow its input by 0.05 %, and the
* copy couples the same amount of the other input, which cancels it in the differential sample
xdp hp vss inn vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xdn hn vss inp vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* hold capacitors, 3 pF: kT/C of 57 uV differential at 85 C
xchp hp vss cap_cmim w=44.7u l=44.7u
xchn hn vss cap_cmim w=44.7u l=44.7u

* followers into the ADC
xbfp hp outp vdd vss vb nsh_follower
xbfn hn outn vdd vss vb nsh_follower
.ends nsh_core
