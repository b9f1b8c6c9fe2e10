* Bottom-plate track-and-hold core
.subckt nsh_bp_core inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir
+ phirb vdd vss

* input switches S1, conducting in track
xs1p inp tp phi1 phi1b phi2 phi2b vdd vss nsh_bp_bootstrap
xs1n inn tn phi1 phi1b phi2 phi2b vdd vss nsh_bp_bootstrap

* hold capacitors, 8 pF: 2kT/(beta CH) of 39 uV differential at 85 C with beta 0.8
* The MIM's Metal5 bottom plate (MINUS), the one with the larger parasitic to the substrate, is on
* the driven top-plate node tp, so that the OTA's input bp sees only the TopMetal1 plate.
xchp bp tp cap_cmim w=73u l=73u
xchn bn tn cap_cmim w=73u l=73u

* bottom-plate switches S2, conducting in track; their edge is the sampling instant
* R_S2 about 15 ohm at vcmi 0.05 V at ss_hot, for the track time constant; junction on bp on the
* shared drain
xs2p bp phi1e vcmi vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xs2n bn phi1e vcmi vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* flip-around switches S3, top plate to the own side's output, conducting in hold
xs3p tp outp phih phihb phir phirb vdd vss nsh_bp_s3
xs3n tn outn phih phihb phir phirb vdd vss nsh_bp_s3

* output capacitors, 9 pF, for the OTA's sampled noise in hold; more slows the settling, which
* slews on the OTA's 0.45 mA of branch current
xclp outp vss cap_cmim w=77.5u l=77.5u
xcln outn vss cap_cmim w=77.5u l=77.5u

* estimated wire loads
* tp also carries the hold capacitor's Metal5 plate to the substrate, about 38 fF of 4000 um2
* (7.1 aF/um2 and its edge); bp the line to the OTA's input pair
cwire_tp   tp   vss 55f
cwire_tn   tn   vss 55f
cwire_bp   bp   vss 20f
cwire_bn   bn   vss 20f
cwire_outp outp vss 30f
cwire_outn outn vss 30f
.ends nsh_bp_core
