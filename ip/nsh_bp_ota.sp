* Fully differential OTA of the bottom-plate track-and-hold
.subckt nsh_bp_ota inp inn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss cmopen=0

* folded cascode, one stage: the hold load sets the noise and the only dominant pole,
* the PMOS pair suits the 0.30 V hold common mode, and the NMOS cascodes are boosted
* because this kit's NMOS has an intrinsic gain of about 25 near 0.2 V

* tail, 170 units of vbp: 1.7 mA, VSD_sat 0.15 V at ss_cold
xm0  t    vbp  vdd  vdd sg13_lv_pmos w=1020u l=0.5u ng=102 as=196.8p ad=193.8p ps=1079u pd=1059u

* input pair, well on the common source: gm about 13 mS a side at gm/ID 16, for tau with
* CL 9 pF; its gates load the bottom plates, so beta is 0.83 with CH 8 pF
xm1  fp   inp  t    t   sg13_lv_pmos w=420u l=0.18u ng=48 as=82.42p ad=79.8p ps=456.3u pd=438.2u
xm2  fn   inn  t    t   sg13_lv_pmos w=420u l=0.18u ng=48 as=82.42p ad=79.8p ps=456.3u pd=438.2u

* output branch sources, 0.40 mA a side at gm/ID 5: less noise power than a source on vbp
xm3  ap   vbs  vdd  vdd sg13_lv_pmos w=36u l=0.5u ng=8 as=8.19p ad=6.84p ps=48.72u pd=39.04u
xm4  an   vbs  vdd  vdd sg13_lv_pmos w=36u l=0.5u ng=8 as=8.19p ad=6.84p ps=48.72u pd=39.04u

* source line at gm/ID 5: one unit of vbn (20 uA) into a short PMOS diode; its noise is
* common to both sides
xmsd vbs  vbs  vdd  vdd sg13_lv_pmos w=1.8u l=0.5u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmsn vbs  vbn  vss  vss sg13_lv_nmos w=5.8u l=1u ng=1 as=1.972p ad=1.972p ps=12.28u pd=12.28u

* PMOS cascodes, gm/ID 15
xm5  outp vcp  ap   vdd sg13_lv_pmos w=330u l=0.25u ng=30 as=66p ad=62.7p ps=364u pd=341.4u
xm6  outn vcp  an   vdd sg13_lv_pmos w=330u l=0.25u ng=30 as=66p ad=62.7p ps=364u pd=341.4u

* NMOS cascodes, gates from the boosters: wide and long, since their gate capacitance to the
* folding node filters the boosters' noise; wider slows the hold settling
xm7  outp gp   fp   vss sg13_lv_nmos w=300u l=0.35u ng=30 as=60p ad=57p ps=332.1u pd=311.4u
xm8  outn gn   fn   vss sg13_lv_nmos w=300u l=0.35u ng=30 as=60p ad=57p ps=332.1u pd=311.4u

* folding sinks, long for output resistance at a 0.2 V drain: 0.82 mA fixed on vbk at about
* gm/ID 10, since their noise current goes straight into the folding nodes, and 0.45 mA a side
* under the common-mode loop
xm9  fp   vbk  vss  vss sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.8u pd=166.1u
xm10 fn   vbk  vss  vss sg13_lv_nmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.8u pd=166.1u
xm11 fp   cmg  vss  vss sg13_lv_nmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
xm12 fn   cmg  vss  vss sg13_lv_nmos w=80u l=0.5u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u

* sink line: two units of vbp (20 uA) into an NMOS diode; its width sets the fixed sinks'
* share and so the output common mode (0.45 V at tt). Its noise is common to both sides.
xmkp vbk  vbp  vdd  vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmkn vbk  vbk  vss  vss sg13_lv_nmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* boosters: a PMOS follower lifts each folding node by about 0.45 V into an NMOS pair that
* compares it with vfr lifted alike, so that the pair has headroom and the cascode gate can sit
* 0.5 V above the folding node

* reference follower, 10 uA
xmfr  vss  vfr  lr   lr  sg13_lv_pmos w=10u l=0.25u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmfsr lr   vbp  vdd  vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* positive side: follower at 100 uA, then the pair on a 180 uA tail
* The follower and the pair's gm set the boosters' noise, which the folding node's
* capacitance turns into output current near the loop's crossing.
xmfp  vss  fp   lp   lp  sg13_lv_pmos w=100u l=0.25u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xmfsp lp   vbs  vdd  vdd sg13_lv_pmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.44u pd=9.76u
xmb1p gp   lp   btp  vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.24u pd=64.56u
xmb2p dp   lr   btp  vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.24u pd=64.56u
xmbtp btp  vbn  vss  vss sg13_lv_nmos w=52.2u l=1u ng=6 as=12.53p ad=9.918p ps=72.56u pd=54.48u
xmb3p dp   dp   vdd  vdd sg13_lv_pmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.2u pd=45.52u
xmb4p gp   dp   vdd  vdd sg13_lv_pmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.2u pd=45.52u

* negative side
xmfn  vss  fn   ln   ln  sg13_lv_pmos w=100u l=0.25u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
xmfsn ln   vbs  vdd  vdd sg13_lv_pmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.44u pd=9.76u
xmb1n gn   ln   btn  vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.24u pd=64.56u
xmb2n dn   lr   btn  vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.24u pd=64.56u
xmbtn btn  vbn  vss  vss sg13_lv_nmos w=52.2u l=1u ng=6 as=12.53p ad=9.918p ps=72.56u pd=54.48u
xmb3n dn   dn   vdd  vdd sg13_lv_pmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.2u pd=45.52u
xmb4n gn   dn   vdd  vdd sg13_lv_pmos w=44u l=1u ng=4 as=11.66p ad=8.36p ps=68.2u pd=45.52u

* common-mode sense: 1 Mohm from each output and 400 kohm to vss put s at 0.44 of the
* output common mode, so that a PMOS pair can compare it; the capacitors keep the ratio
* at high frequency
xrsp  outp s    vss rhigh w=0.5u l=353u
xrsn  outn s    vss rhigh w=0.5u l=353u
xrs2  s    vss  vss rhigh w=0.5u l=141u
xcsp  outp s    cap_cmim w=8u l=8u
xcsn  outn s    cap_cmim w=8u l=8u
xcs2  s    vss  cap_cmim w=8u l=8u

* reference divider from vocm, the same resistors: two in parallel on top
xrra  vocm r    vss rhigh w=0.5u l=353u
xrrb  vocm r    vss rhigh w=0.5u l=353u
xrr2  r    vss  vss rhigh w=0.5u l=141u
xcra  vocm r    cap_cmim w=8u l=8u
xcrb  vocm r    cap_cmim w=8u l=8u
xcr2  r    vss  cap_cmim w=8u l=8u

* common-mode amplifier: 200 uA tail, the reference side's diode drives the sinks (5 : 1)
xmct  ct   vbp  vdd  vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmc1  cx   s    ct   ct  sg13_lv_pmos w=72u l=0.25u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
xmc2  cmd  r    ct   ct  sg13_lv_pmos w=72u l=0.25u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u
xmcd1 cx   cx   vss  vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xmcd2 cmd  cmd  vss  vss sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* gate line of the sinks; cmopen=1 opens it (130 Mohm) for the loop bench's probe
xrcm  cmd  cmg  vss rppd w=4u l={0.5u + cmopen}

* trim: each DAC output draws its units through a PMOS diode, mirrored 3.5 : 1 into the
* folding node of its side (more trimp current raises outp); 4 um long for a low gm/ID, since
* the mirror's noise current goes straight into the folding node
xmtp  trimp trimp vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmtn  trimn trimn vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmtp2 fp    trimp vdd vdd sg13_lv_pmos w=35u l=4u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u
xmtn2 fn    trimn vdd vdd sg13_lv_pmos w=35u l=4u ng=7 as=7.4p ad=7.4p ps=42.96u pd=42.96u

* reset in track: a bootstrapped switch ties the outputs together (noshold's input switch,
* 14 um, about 90 ohm at ss_hot) on the input switches' phases, so it opens after the sampling
* instant. Its gate rides k vdd above outp, since near vocm neither a plain NMOS nor a PMOS
* conducts at ss_cold and 1.08 V. The inner nodes stay in their hold operating point through
* the track, so the boosters start the hold settled.
xrst outp outn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap

* wire loads: input gates, folding nodes and outputs
cwire_inp inp vss 40f
cwire_inn inn vss 40f
cwire_fp  fp  vss 30f
cwire_fn  fn  vss 30f
cwire_op  outp vss 50f
cwire_on  outn vss 50f
.ends nsh_bp_ota
