* Bootstrapped top-plate-to-output switch
.subckt nsh_bp_s3 vin vout phi1 phi1b phi2 phi2b vdd vss

* main switch, R_S3 under 40 ohm over outputs 0.25 to 0.65 V at ss_cold, where the body effect at
* 0.65 V and the low k leave about 0.2 V of overdrive; vin is the top plate, to which the boost is
* referenced
xm1   vout g    vin  vss sg13_lv_nmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u

* bottom plate to the top plate: mb carries the boost charge, mbp ties cb to vin as soon as phi1
* rises, before g is high enough for mb, so that the floating capacitor pair cannot pull cb below vss
xmb   cb   g    vin  vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* mbp, the gate's first charge within 50 ps
xmbp  cb   phi1 vin  vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* top plate of the boost capacitor to the gate, in the n-well on ct
* mt, charges the gate in about 0.1 ns
xmt   m    p    ct   ct  sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* mq holds m at cb + abs(VT) when open, so that mt never sees ct - 0 across it
xmq   g    cb   m    ct  sg13_lv_pmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* gate of mt: to ct when phi1 falls, to cb while S3 conducts
* mpp, lifts p by 0.7 V in 50 ps, so mt is off before phi1b discharges g
xmpp  p    phi1 ct   ct  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn   pn   phi1 cb   vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* mnp in series with mn, gate at vdd: neither sees more than vdd when p sits at ct
xmnp  p    vdd  pn   vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* boost recharge while open: ct to vdd (well on ct, which rises above vdd), cb to vss
* recharges the boost capacitor within the 12 ns of track
xmct  vdd  phi2b ct  ct  sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
xmcb  cb   phi2 vss  vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u

* gate discharge, through mprot (gate at vdd) so that moff never sees the boosted gate
* S3 off within 0.3 ns of phi1b, before S1 turns on
xmprot g   vdd  x    vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmoff x    phi1b vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* boost capacitor, an NMOS in inversion whose oxide tracks the switch's over process;
* 4 x 7.4 um x 2 um sets k near 0.70 at 0.65 V, so that ct (top plate + k vdd) stays under 1.65 V
* at ff_hot when phih falls to 0 under mpp, and under vdd + abs(VT) in hold, where mct and mpp
* would otherwise drain it
xcboost cb ct cb vss sg13_lv_nmos w=29.6u l=2u ng=4 as=7.844p ad=5.624p ps=46.52u pd=31.12u

* estimated wire loads: the gate bar across eight fingers, the boost plates
cwire_g  g  vss 15f
cwire_ct ct vss 8f
cwire_cb cb vss 8f
.ends nsh_bp_s3
