* Bootstrapped sampling switch
.subckt nsh_bootstrap vin vout phi1 phi1b phi2 phi2b vdd vss

* main switch, Ron under 100 ohm at ss_hot with body effect; hold node on the shared drain
xm1   vout g    vin  vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* bottom plate to the input: mb carries the boost charge, mbp ties cb to vin as soon as phi1 rises,
* before g is high enough for mb, so that the floating capacitor pair cannot pull cb below vss
xmb   cb   g    vin  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mbp, the gate's first charge (about 35 fC) within 50 ps
xmbp  cb   phi1 vin  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* top plate to the gate, in the n-well on ct
* mt, charges g in about 0.1 ns
xmt   m    p    ct   ct  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* mq holds m at cb + abs(VT) in hold, so that mt never sees ct - 0 (up to 1.73 V) across it
xmq   g    cb   m    ct  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate of mt: to ct when phi1 falls, to cb in track
* mpp, lifts p by 0.7 V in 50 ps, so mt is off before phi1b discharges g
xmpp  p    phi1 ct   ct  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn   pn   phi1 cb   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mnp in series with mn, gate at vdd: neither sees more than vdd when p sits at ct
xmnp  p    vdd  pn   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost recharge in hold: ct to vdd (well on ct, which rises above vdd in track), cb to vss
xmct  vdd  phi2b ct  ct  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcb  cb   phi2 vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate discharge, through mprot (gate at vdd) so that moff never sees the boosted gate
xmprot g   vdd  x    vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmoff x    phi1b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boost capacitor, an NMOS in inversion whose oxide tracks the switch's over process;
* 2 x 6.55 um x 2 um centres k in 0.856..0.90 on the merged extracted core, the ct well counted
xcboost cb ct cb vss sg13_lv_nmos w=13.1u l=2u ng=2 as=4.454p ad=2.489p ps=27.56u pd=13.86u
.ends nsh_bootstrap
