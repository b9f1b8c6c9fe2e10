* PMOS source follower
.subckt nsh_follower in out vdd vss vb

* follower, well on its own source: gm/ID about 16.5 at 200 uA
xmsf  vss  in   out  out sg13_lv_pmos w=270u l=0.5u ng=54 as=52.8p ad=51.3p ps=301.1u pd=290.5u

* current source, 20 times the bias diode: gm/ID 12 and VSD_sat 0.14 V at ss_cold
xmcs  out  vb   vdd  vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* output capacitor, 1.2 pF: with the ADC's 1 pF it sets the followers' sampled noise in hold,
* and the settling time constant, 1.34 ns at ss_hot on the extracted core
xcout out  vss cap_cmim w=28.3u l=28.3u
.ends nsh_follower
