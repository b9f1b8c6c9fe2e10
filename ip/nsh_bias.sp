* Follower and trim bias
.subckt nsh_bias ibias pd vb vb_n vdd vss

* reference diode, two 5 um x 1 um fingers: the follower sources' unit (20 : 1)
xmdp  ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* one filtered gate for both follower sources, so that a kick or the filter's noise is common
* mode; 10 kohm and 1 pF, with the sources' gates tau is about 80 ns at ss_cold
xrf   ibias vb  vss rppd w=0.5u l=19.2u
xcf   vdd   vb  cap_cmim w=25.8u l=25.8u

* trim DAC bias: a 1 : 1 mirror into an NMOS diode of 12 DAC units, 0.83 uA a unit
xmpn  vb_n  ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
xmdn  vb_n  vb_n vss vss  sg13_lv_nmos w=6u l=16u ng=12 as=2.04p ad=1.14p ps=20.16u pd=10.56u

* power-down: vb to vdd (follower sources off), vb_n to vss (DAC off)
* The pin's current keeps flowing, from vdd through the pull-up and the filter resistor, so the
* reference diode carries almost none.

* unit inverter for pd's complement
xpdn  pdb   pd   vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp  pdb   pd   vdd vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vb pull-up, a few mV below vdd with the pin's 10 uA through it
xmup  vb    pdb  vdd vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vb_n pull-down, sinks only the DAC mirror's leakage
xmdo  vb_n  pd   vss vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends nsh_bias
