* Bootstrapped input switch, bottom-plate variant
.subckt nsh_bp_bootstrap vin vout phi1 phi1b phi2 phi2b vdd vss

* main switch, Ron about 26 ohm at ss_hot, so that (Rs + Ron + R_S2) CH stays under 0.8 ns with
* CH at its ss_hot value (8.8 pF); top plate on the shared drain, which swings to the output level
* in hold
xm1   vout g    vin  vss sg13_lv_nmos w=48u l=0.13u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* bottom plate to the input: mb carries the boost charge, mbp ties cb to vin as soon as phi1 rises,
* before g is high enough for mb, so that the floating capacitor pair cannot pull cb below vss
xmb   cb   g    vin  vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* mbp, the gate's first charge (three times nsh_bootstrap's) within 50 ps
xmbp  cb   phi1 vin  vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* top plate to the gate, in the n-well on ct
* mt, charges three times nsh_bootstrap's gate in about 0.1 ns
xmt   m    p    ct   ct  sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* mq holds m at cb + abs(VT) in hold, so that mt never sees ct - 0 across it
xmq   g    cb   m    ct  sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* gate of mt: to ct when phi1 falls, to cb in track
* mpp, lifts p by 0.7 V in 50 ps, so mt is off before phi1b discharges g
xmpp  p    phi1 ct   ct  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn   pn   phi1 cb   vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* mnp in series with mn, gate at vdd: neither sees more than vdd when p sits at ct
xmnp  p    vdd  pn   vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boost recharge in hold: ct to vdd (well on ct, which rises above vdd in track), cb to vss
* three times nsh_bootstrap's, for three times the boost capacitor in the same 11 ns
xmct  vdd  phi2b ct  ct  sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmcb  cb   phi2 vss  vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* gate discharge, through mprot (gate at vdd) so that moff never sees the boosted gate
* three times nsh_bootstrap's, so that S1 is off within 0.3 ns of phi1b
xmprot g   vdd  x    vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmoff x    phi1b vss vss sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* boost capacitor, an NMOS in inversion whose oxide tracks the switch's over process;
* 6 x 7.65 um x 2 um centres k in 0.85..0.90 with the wider switch
xcboost cb ct cb vss sg13_lv_nmos w=45.9u l=2u ng=6 as=11.02p ad=8.721p ps=64.08u pd=48.18u

* estimated wire loads: the gate bar across six fingers, the boost plates
cwire_g  g  vss 15f
cwire_ct ct vss 5f
cwire_cb cb vss 5f
.ends nsh_bp_bootstrap
