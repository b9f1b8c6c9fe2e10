* nsh_bootstrap: bootstrapped NMOS sampling switch of noshold (one side).
* Hand-written schematic, sg13_lv devices. Junction areas from ip/junctions.py.
*
* Track (phi1 high): the boost capacitor cboost, charged to vdd in the hold before, is placed
* between vin (bottom plate cb, through mb) and the switch gate g (top plate ct, through mt), so
* the switch sees VGS = k*vdd whatever the input: a near-constant Ron and charge injection.
* k = Cboost/(Cboost + Cpar) is held at 0.85..0.90, so that VGD at the start of track
* (up to 0.40 V input step + k*vdd) stays below the 1.65 V gate-oxide limit of sg13_lv.
* Hold (phi1 low): mpp ties the gate of mt to ct (mt off), mprot+moff pull g to vss; then phi2
* grounds cb (mcb) and phi2b lets mct recharge ct to vdd.
* Every p+ on a boosted node sits in an n-well tied to ct (mt, mpp, mct).
*
* Ports: vin (from the source), vout (hold node), phi1/phi1b (track), phi2/phi2b (boost recharge).
.subckt nsh_bootstrap vin vout phi1 phi1b phi2 phi2b vdd vss
* main switch: Ron <= 100 ohm at VGS = 0.85*1.08 V, ss, with body effect (Vsb up to 0.35 V);
* 2 fingers of 7 um, the hold node on the shared (smaller) drain; L minimum for Ron.
* 14 um: 12 um gave 104 ohm at ss_hot, 0.35 V (benches/bootstrap.sp, design notes).
xm1   vout g    vin  vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
* bottom-plate switch: carries only cboost's charge; 1/6 of m1 keeps Cpar small.
xmb   cb   g    vin  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ties cb to vin as soon as phi1 rises (VGS = vdd - vin >= 0.68 V), before g is high enough for mb:
* without it the floating capacitor pair gives g its first charge and cb dips about 0.5 V below
* vss at the start of each track (oxide bench, design notes). 2 um: it carries the gate's first
* charge (about 35 fC) within about 50 ps.
xmbp  cb   phi1 vin  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* top-plate switch to the gate (PMOS, well on ct): charges g in about 0.1 ns.
xmt   m    p    ct   ct  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* its protection (PMOS, gate on cb, well on ct): in track VSG = ct - cb = the boost voltage, fully
* on; in hold, with g at vss, it holds m at cb + abs(VT), so mt no longer sees ct - 0 (vin + k*vdd,
* up to 1.73 V) across drain-source (oxide bench, design notes). 4 um: in series with mt.
xmq   g    cb   m    ct  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pulls the gate of mt to ct when phi1 falls, so that mt is off before phi1b discharges g (else g's
* discharge drains ct through mt and drags cb below vss: design notes); 1 um lifts p (about 5 fF)
* by 0.7 V in about 50 ps. Its subthreshold leak in track (VSG = vin + k*vdd - vdd <= 0.25 V)
* drains well under 1 fC of cboost's 360 fC over a track phase.
xmpp  p    phi1 ct   ct  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pulls the gate of mt to cb (= vin) in track, so mt sees VGS = -k*vdd and no VDS above vdd.
xmn   pn   phi1 cb   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* its protection (NMOS, gate at vdd): in hold p sits at ct, a full vdd above cb, and every clock
* edge kicked the pair so that mn alone saw up to 1.36 V drain-source at 1.32 V (oxide_alt, design
* notes); mnp holds pn at or below vdd - VT, so each of the two sees well under vdd.
xmnp  p    vdd  pn   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* recharges ct to vdd in hold (phi2b low); well on ct, since ct rises above vdd in track.
xmct  vdd  phi2b ct  ct  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* grounds cb in hold (phi2 high), after the switch gate has fallen.
xmcb  cb   phi2 vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate discharge through a protection device (gate at vdd): moff never sees the boosted gate.
xmprot g   vdd  x    vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmoff x    phi1b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* boost capacitor: an NMOS in inversion (gate ct, channel cb; VGS = the stored boost voltage,
* 0.9 to 1.3 V, always inverted), 2 x 7 um x 2 um = 28 um2 at about 11.3 fF/um2 (tables/gmid_nmos.csv,
* Cgg/W at L = 2 um): about 320 fF, 6x the parasitics of g and ct (k about 0.875). Its oxide tracks the switch's
* gate oxide, so k = Cb/(Cb + Cpar) holds over process, where a cap_cmim boost capacitor moved k by
* 0.028 between its bcs and wcs corners and missed 0.85 <= k <= 0.90 (design notes).
xcboost cb ct cb vss sg13_lv_nmos w=14.1u l=2u ng=2 as=4.794p ad=2.679p ps=29.56u pd=14.86u
.ends nsh_bootstrap
