* Bootstrapped input switch, bottom-plate variant
.subckt nsh_bp_bootstrap vin vout phi1 phi1b phi2 phi2b vdd vss

* main switch, Ron about 41 ohm at ss_hot, so that (Rs + Ron + R_S2) CH stays under 0.8 ns with
* CH at its ss_hot value (6.6 pF); top plate on the shared drain, which swings to the output level
* in hold
xm1   vout g    vin  vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* bottom plate to the input: mb carries the boost charge, mbp ties cb to vin as soon as phi1 rises,
* before g is high enough for mb, so that the floating capacitor pair cannot pull cb below vss
xmb   cb   g    vin  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mbp, the gate's first charge (twice nsh_bootstrap's) within 50 ps
xmbp  cb   phi1 vin  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top plate to the gate, in the n-well on ct
* mt, charges twice nsh_bootstrap's gate in about 0.1 ns
xmt   m    p    ct   ct  sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* mq holds m at cb + abs(VT) in hold, so that mt never sees ct - 0 across it
xmq   g    cb   m    ct  sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* gate of mt: to ct when phi1 falls, to cb in track
* mpp, lifts p by 0.7 V in 50 ps, so mt is off before phi1b discharges g
xmpp  p    phi1 ct   ct  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn   pn   phi1 cb   vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mnp in series with mn, gate at vdd: neither sees more than vdd when p sits at ct
xmnp  p    vdd  pn   vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost recharge in hold: ct to vdd (well on ct, which rises above vdd in track), cb to vss
* twice nsh_bootstrap's, for twice the boost capacitor in the same 11 ns
xmct  vdd  phi2b ct  ct  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcb  cb   phi2 vss  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate discharge, through mprot (gate at vdd) so that moff never sees the boosted gate
* twice nsh_bootstrap's, so that S1 is off within 0.3 ns of phi1b
xmprot g   vdd  x    vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmoff x    phi1b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* boost capacitor, an NMOS in inversion whose oxide tracks the switch's over process;
* 4 x 7.65 um x 2 um centres k in 0.85..0.90 with the wider switch
xcboost cb ct cb vss sg13_lv_nmos w=30.6u l=2u ng=4 as=8.109p ad=5.814p ps=48.02u pd=32.12u

* estimated wire loads: the gate bar across four fingers, the boost plates
cwire_g  g  vss 10f
cwire_ct ct vss 5f
cwire_cb cb vss 5f
.ends nsh_bp_bootstrap
