* nsh_trimdac: 5-bit binary-weighted offset trim DAC of noshold.
* Hand-written schematic, sg13_lv devices. Junction areas from ip/junctions.py.
*
* 31 separate NMOS unit sinks (no m=, so each draws its own mismatch) on vb_n from nsh_bias,
* about 0.83 uA each. Bit k steers its 2^k units to outp (trimk = 1) or to outn (trimk = 0),
* so a code c sinks c units from outp's follower and 31 - c from outn's: each code step moves one
* unit from one follower's current to the other's, an input-referred step of about
* 2*Iu/(gm_sf*A) = 0.55 mV. The middle of the range lies between codes 15 and 16.
* Unit: W = 0.5 um, L = 16 um, in strong inversion for matching: sigma(Iu)/Iu =
* (gm/ID)*A_VT/sqrt(WL) is kept under the 1.8 % that abs(DNL) <= 0.3 LSB at the 15 to 16 step
* asks for (L = 8 um gave sigma(DNL) 0.107 LSB with mismatch and one of 10 samples at -0.314 at
* ss, 1.08 V, 27 C; 16 um gives 0.075: design notes). Bit complements are made inside by unit
* inverters.
.subckt nsh_trimdac trim4 trim3 trim2 trim1 trim0 outp outn vb_n vdd vss
* bit 0: 1 unit(s) into node d0; complement of trim0 made here
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering switches: a cascode in saturation, sized for the bit's current at VGS under 0.5 V
xswp0 outp trim0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswn0 outn trimb0 d0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu0_0 d0 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 1: 2 unit(s) into node d1; complement of trim1 made here
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering switches of bit 1
xswp1 outp trim1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswn1 outn trimb1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1_0 d1 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1_1 d1 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 2: 4 unit(s) into node d2; complement of trim2 made here
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering switches of bit 2
xswp2 outp trim2 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswn2 outn trimb2 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_0 d2 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_1 d2 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_2 d2 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_3 d2 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 3: 8 unit(s) into node d3; complement of trim3 made here
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering switches of bit 3
xswp3 outp trim3 d3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn3 outn trimb3 d3 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu3_0 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_1 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_2 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_3 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_4 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_5 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_6 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_7 d3 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bit 4: 16 unit(s) into node d4; complement of trim4 made here
xinvn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* steering switches of bit 4
xswp4 outp trim4 d4 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn4 outn trimb4 d4 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xu4_0 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_1 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_2 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_3 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_4 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_5 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_6 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_7 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_8 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_9 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_10 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_11 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_12 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_13 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_14 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_15 d4 vb_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* estimated wire loads until drawn: the steering nodes and the outputs' DAC wires
cwd0 d0 vss 2f
cwd1 d1 vss 4f
cwd2 d2 vss 6f
cwd3 d3 vss 8f
cwd4 d4 vss 10f
.ends nsh_trimdac
