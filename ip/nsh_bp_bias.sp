* Bias of the bottom-plate track-and-hold
.subckt nsh_bp_bias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss

* reference diode at the pin, 10 uA: the unit of the OTA's PMOS sources (6 um x 0.5 um)
xmdp  ibias ibias vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* vbp filter, 10 kohm and 1 pF with the OTA's 7 pF of gates behind it
xrf   ibias vbp vss rppd w=0.5u l=19.2u
xcf   vdd   vbp cap_cmim w=25.8u l=25.8u

* vbn: two units of vbp into an NMOS diode, 20 uA, the folding sinks' unit at a 0.2 V drain
xmpb  vbn   vbp  vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmdb  vbn   vbn  vss vss sg13_lv_nmos w=5.8u l=1u ng=1 as=1.972p ad=1.972p ps=12.28u pd=12.28u

* vcp: 10 uA through a long PMOS diode, about 0.2 V below the cascodes' own VSG
xmnc  vcp   vbn  vss vss sg13_lv_nmos w=2.9u l=1u ng=1 as=0.986p ad=0.986p ps=6.48u pd=6.48u
xmdc  vcp   vcp  vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vfr: one unit into 20 kohm, the folding nodes' level
xmpf  vfr   vbp  vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrfr  vfr   vss  vss rppd w=0.5u l=38.4u

* vocm: one unit into 45 kohm; 2 pF holds it through the OTA's kicks
xmpo  vocm  vbp  vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrvo  vocm  vss  vss rppd w=0.5u l=89u
xcvo  vocm  vss  cap_cmim w=36.5u l=36.5u

* vcmi: six units into 833 ohm; 20 pF of PMOS gate to vdd takes each edge's charge from the
* bottom plates (about 0.5 pC) with under 25 mV of ripple
xmpi  vcmi  vbp  vdd vdd sg13_lv_pmos w=36u l=0.5u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
xrvi  vcmi  vss  vss rppd w=3u l=9.6u
xcvi  vdd   vcmi vdd vdd sg13_lv_pmos w=400u l=5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* trim DAC bias: a 1 : 1 mirror into an NMOS diode of 12 DAC units, 0.83 uA a unit
xmpn  vb_n  vbp  vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmdn  vb_n  vb_n vss vss sg13_lv_nmos w=6u l=16u ng=12 as=2.04p ad=1.14p ps=20.16u pd=10.56u

* power-down: vbp to vdd (every PMOS source off), vbn and vb_n to vss
xpdn  pdb   pd   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp  pdb   pd   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmup  vbp   pdb  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdo  vbn   pd   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdo2 vb_n  pd   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends nsh_bp_bias
