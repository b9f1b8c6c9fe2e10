* nsh_bias: bias of noshold. The bench draws 10 uA out of ibias (to vss); ibias is a PMOS diode node.
* Hand-written schematic, sg13_lv devices, rppd and cap_cmim. Junction areas from ip/junctions.py.
*
* vb: one gate node shared by both follower current sources (R6): a kick through their Cgd, or the
* filter's noise, is common mode. The RC filter (rppd 10 kohm, cap_cmim 1 pF to vdd, with the
* diode's 1/gm of about 8 kohm: tau about 18 ns, a corner near 9 MHz)
* keeps the diode's noise out of the follower currents above about 4 MHz.
* vb_n: NMOS diode for the trim DAC's unit sinks; mpn mirrors 1:1 from the PMOS diode (10 uA) and
* the NMOS diode is 12 DAC units wide (unit current 10 uA / 12 = 0.83 uA: LSB 2*Iu/gm_sf, about
* 0.55 mV with gm_sf about 3.2 mS at 200 uA).
.subckt nsh_bias ibias vb vb_n vdd vss
* PMOS reference diode: two 5 um x 1 um fingers, the unit of the follower current sources
* (each source has 40: 200 uA from 10 uA).
xmdp  ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* filter: rppd 0.5 um x 19.2 um (38 squares of 260 ohm = 10 kohm) and 1 pF to vdd (25.8 um
* square). A kick on vb (the outputs' start-up jump, through the sources' Cgd) must die out within
* a few clock periods: with 39 kohm (tau 40 ns) the held outputs still crept at ss_cold 60 ns
* after start-up and broke the held window's 0.05 LSB over 2 ns in the settle bench (design notes).
xrf   ibias vb  vss rppd w=0.5u l=19.2u
xcf   vdd   vb  cap_cmim w=25.8u l=25.8u
* mirror into the DAC bias: same as the diode (10 uA)
xmpn  vb_n  ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* NMOS diode: 12 fingers of the DAC unit (0.5 um x 16 um), so vb_n sets 0.83 uA a unit
xmdn  vb_n  vb_n vss vss  sg13_lv_nmos w=6u l=16u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
* estimated wire loads until drawn
cwvb  vb    vss 10f
cwvbn vb_n  vss 5f
.ends nsh_bias
