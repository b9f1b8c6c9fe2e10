* nsh_follower: PMOS source-follower buffer of noshold (one side), into the ADC's 1 pF.
* Hand-written schematic, sg13_lv devices. Junction areas from ip/junctions.py.
*
* msf follows the hold node with its n-well tied to its own source (no body effect: the gain and
* VSG do not move with the signal); mcs, on the shared filtered gate vb from nsh_bias, sets
* about 200 uA (20x the bias diode). Headroom (R1): at ss, 1.08 V, -40 C, input 0.35 V and
* ibias +20 %, 1.08 - 0.35 - VSG(msf) must exceed VSD_sat(mcs) + 30 mV; hence a wide follower
* in moderate inversion and a current source at gm/ID near 12 (ss, -40 C, tables/gmid_pmos.csv).
.subckt nsh_follower in out vdd vss vb
* follower: W = 270 um in 54 fingers of 5 um (the kit's models hold to 10 um a finger), L = 0.5 um;
* 0.74 uA/um: gm/ID about 16.5 at 200 uA (tables/gmid_pmos.csv), gm about 3.2 mS at tt,
* VSG 0.43 V (tt) / 0.51 V (ss, -40 C). tau = C_L / gm, C_L about 2.8 pF (below): 0.9 ns at tt,
* under 1.2 ns at ss_hot. (At 150 uA tau was about 2 ns at ss_hot and the held outputs were still
* settling at the end of hold in the sfdr bench: design notes.)
xmsf  vss  in   out  out sg13_lv_pmos w=270u l=0.5u ng=54 as=52.8p ad=51.3p ps=301.1u pd=290.5u
* current source: 40 fingers of 5 um, L = 1 um, matched to the bias diode's 5 um x 1 um fingers
* (2 fingers: ratio 20). 1 uA/um puts it at gm/ID 12 at ss, -40 C: VSD_sat about 0.14 V.
* (First cut had 2.4 uA/um: R1 margin 25 mV at ss_cold, ibias +20 %; design notes.)
xmcs  out  vb   vdd  vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
* output capacitor (cap_cmim 31.6 um x 31.6 um = 1.5 pF): with the ADC's 1 pF, C_L about 2.8 pF
* sets the followers' sampled noise in hold (kT/C_L times the noise factor, about 2 here with mcs
* as noisy as msf): without it the noise row read 179 uV at tt, 85 C (design notes).
xcout out  vss cap_cmim w=31.6u l=31.6u
.ends nsh_follower
