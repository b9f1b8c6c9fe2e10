* Follower and trim bias
.subckt nsh_bias ibias vb vb_n vdd vss

* reference diode, two 5 um x 1 um fingers: the follower sources' unit (20 : 1)
xmdp  ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* one filtered gate for both follower sources, so that a kick or the filter's noise is common
* mode; 10 kohm and 1 pF, with the sources' gates tau is about 80 ns at ss_cold
xrf   ibias vb  vss rppd w=0.5u l=19.2u
xcf   vdd   vb  cap_cmim w=25.8u l=25.8u

* trim DAC bias: a 1 : 1 mirror into an NMOS diode of 12 DAC units, 0.83 uA a unit
xmpn  vb_n  ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdn  vb_n  vb_n vss vss  sg13_lv_nmos w=6u l=16u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u

* estimated wire loads, until the bias is drawn
cwvb  vb    vss 10f
cwvbn vb_n  vss 5f
.ends nsh_bias
