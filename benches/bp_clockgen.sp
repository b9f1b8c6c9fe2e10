* Clock phases of the bottom-plate variant on its switches

* The whole variant (tb_noshold_bp.sp), inputs at 0.35 and 0.05 V DC. Every gap is read on the
* switches' overdrives, each gate against its channel's lower end plus its threshold, at the
* second hold edge (about 37.5 ns) and the third track edge (about 50 ns):
*   gap_s2_s1_ns   S2 off (gate below vcmi + VT) to the later S1 off (gate below its input + VT)
*   gap_s1_s3_ns   the later S1 off to the earlier S3 on (gate above its top plate + VT)
*   gap_s3_s1_ns   next track, the later S3 off to the earlier S1 on
*   phi2_gap_ns    the later S1 gate off to the first of phi2 above VT of mcb or phi2b below
*                  vdd - abs(VT) of mct (S1's boost recharge on)
*   phir_gap_ns    the same for S3 at the track edge, with phir and phirb
*   phi2_end_gap_ns  S1's boost recharge off to the earlier S1 gate on, at the track edge
*   phir_end_gap_ns  S3's boost recharge off to the earlier S3 gate on, at the hold edge
*   hold_delay_ns  S2's gate off to the earlier S3 gate on: from the sampling instant to the
*                  OTA's feedback closing
*   track_ns       phi1 above vdd/2 in the second period
.include benches/tb_noshold_bp.sp
.param vid=0.3

* replica devices
* Each has the model and size of its device, its terminals on voltage-controlled sources that copy
* the device's nodes, so it carries the device's bias at every instant and loads nothing.

* S1's main device, sides p and n
xrs1p rs1pd rs1pg rs1ps 0 sg13_lv_nmos w=48u l=0.13u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
ers1pd rs1pd 0 xcore.tp 0 1
ers1pg rs1pg 0 xcore.xs1p.g 0 1
ers1ps rs1ps 0 inp 0 1
xrs1n rs1nd rs1ng rs1ns 0 sg13_lv_nmos w=48u l=0.13u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
ers1nd rs1nd 0 xcore.tn 0 1
ers1ng rs1ng 0 xcore.xs1n.g 0 1
ers1ns rs1ns 0 inn 0 1

* S3's main device, sides p and n
xrs3p rs3pd rs3pg rs3ps 0 sg13_lv_nmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
ers3pd rs3pd 0 outp 0 1
ers3pg rs3pg 0 xcore.xs3p.g 0 1
ers3ps rs3ps 0 xcore.tp 0 1
xrs3n rs3nd rs3ng rs3ns 0 sg13_lv_nmos w=80u l=0.13u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
ers3nd rs3nd 0 outn 0 1
ers3ng rs3ng 0 xcore.xs3n.g 0 1
ers3ns rs3ns 0 xcore.tn 0 1

* S2, side p
xrs2 rs2d rs2g rs2s 0 sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
ers2d rs2d 0 bp 0 1
ers2g rs2g 0 phi1e 0 1
ers2s rs2s 0 vcmi 0 1

* mcb and mct of S1 (side p) and of S3 (side p)
xrcb1 rcb1d rcb1g 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
ercb1d rcb1d 0 xcore.xs1p.cb 0 1
ercb1g rcb1g 0 phi2 0 1
xrct1 rct1d rct1g rct1s rct1s sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
erct1d rct1d 0 vdd 0 1
erct1g rct1g 0 phi2b 0 1
erct1s rct1s 0 xcore.xs1p.ct 0 1
xrcb3 rcb3d rcb3g 0 0 sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
ercb3d rcb3d 0 xcore.xs3p.cb 0 1
ercb3g rcb3g 0 phir 0 1
xrct3 rct3d rct3g rct3s rct3s sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
erct3d rct3d 0 vdd 0 1
erct3g rct3g 0 phirb 0 1
erct3s rct3s 0 xcore.xs3p.ct 0 1

* gates, phases, inputs and replica thresholds
.save v(vdd) v(vcmi) v(xcore.tp) v(xcore.tn) v(inp) v(inn) v(xcore.xs1p.g) v(xcore.xs1n.g)
+ v(xcore.xs3p.g) v(xcore.xs3n.g) v(phi1e) v(phi1) v(phi2) v(phi2b) v(phir) v(phirb)
+ @n.xrs1p.nsg13_lv_nmos[vth] @n.xrs1n.nsg13_lv_nmos[vth] @n.xrs3p.nsg13_lv_nmos[vth]
+ @n.xrs3n.nsg13_lv_nmos[vth]
+ @n.xrs2.nsg13_lv_nmos[vth] @n.xrcb1.nsg13_lv_nmos[vth] @n.xrct1.nsg13_lv_pmos[vth]
+ @n.xrcb3.nsg13_lv_nmos[vth] @n.xrct3.nsg13_lv_pmos[vth]
.tran 10p 54n 0 20p
.control
run

* switch overdrives
* Each switch's gate less its lower channel end (the input for S1, vcmi for S2, the top plate for
* S3, whose output sits above it with these inputs) less its replica's VT at that instant: the
* switch is on where this is positive.
let od1p = v(xcore.xs1p.g) - v(inp) - @n.xrs1p.nsg13_lv_nmos[vth]
let od1n = v(xcore.xs1n.g) - v(inn) - @n.xrs1n.nsg13_lv_nmos[vth]
let od2 = v(phi1e) - v(vcmi) - @n.xrs2.nsg13_lv_nmos[vth]
let od3p = v(xcore.xs3p.g) - v(xcore.tp) - @n.xrs3p.nsg13_lv_nmos[vth]
let od3n = v(xcore.xs3n.g) - v(xcore.tn) - @n.xrs3n.nsg13_lv_nmos[vth]

* recharge thresholds
* S1's recharge devices in the second track (25 to 37.5 ns), S3's in the second hold (37.5 to 50 ns)
meas tran vs find v(vdd) at=31n
meas tran vtcb1 find @n.xrcb1.nsg13_lv_nmos[vth] at=31n
meas tran vtct1 find @n.xrct1.nsg13_lv_pmos[vth] at=31n
meas tran vtcb3 find @n.xrcb3.nsg13_lv_nmos[vth] at=44n
meas tran vtct3 find @n.xrct3.nsg13_lv_pmos[vth] at=44n
let thcb1 = abs(vtcb1)
let thct1 = vs - abs(vtct1)
let thcb3 = abs(vtcb3)
let thct3 = vs - abs(vtct3)
let half = vs/2

* hold edge, the second (clk falls near 37.5 ns)
meas tran ts2off when od2=0 fall=1 td=33n
meas tran ts1poff when od1p=0 fall=1 td=33n
meas tran ts1noff when od1n=0 fall=1 td=33n
meas tran ts3pon when od3p=0 rise=1 td=33n
meas tran ts3non when od3n=0 rise=1 td=33n
meas tran tphi2 when v(phi2)=$&thcb1 rise=1 td=33n
meas tran tphi2b when v(phi2b)=$&thct1 fall=1 td=33n
meas tran tphirend when v(phir)=$&thcb3 fall=1 td=33n
meas tran tphirbend when v(phirb)=$&thct3 rise=1 td=33n

* track edge, the third (clk rises near 50 ns)
meas tran ts3poff when od3p=0 fall=1 td=48n
meas tran ts3noff when od3n=0 fall=1 td=48n
meas tran ts1pon when od1p=0 rise=1 td=48n
meas tran ts1non when od1n=0 rise=1 td=48n
meas tran tphir when v(phir)=$&thcb3 rise=1 td=48n
meas tran tphirb when v(phirb)=$&thct3 fall=1 td=48n
meas tran tphi2end when v(phi2)=$&thcb1 fall=1 td=48n
meas tran tphi2bend when v(phi2b)=$&thct1 rise=1 td=48n

* track, the second period
meas tran tp1r when v(phi1)=$&half rise=1 td=20n
meas tran tp1f when v(phi1)=$&half fall=1 td=33n


* gaps, each between a switch's gate crossings
let ts1off = max(ts1poff, ts1noff)
let ts3on = min(ts3pon, ts3non)
let ts3off = max(ts3poff, ts3noff)
let ts1on = min(ts1pon, ts1non)
let gap_s2_s1_ns = (ts1off - ts2off)*1e9
let gap_s1_s3_ns = (ts3on - ts1off)*1e9
let gap_s3_s1_ns = (ts1on - ts3off)*1e9
let phi2_gap_ns = (min(tphi2, tphi2b) - ts1off)*1e9
let phir_gap_ns = (min(tphir, tphirb) - ts3off)*1e9
let phi2_end_gap_ns = (ts1on - max(tphi2end, tphi2bend))*1e9
let phir_end_gap_ns = (ts3on - max(tphirend, tphirbend))*1e9
let hold_delay_ns = (ts3on - ts2off)*1e9
let track_ns = (tp1f - tp1r)*1e9
echo "gap_s2_s1_ns = $&gap_s2_s1_ns"
echo "gap_s1_s3_ns = $&gap_s1_s3_ns"
echo "gap_s3_s1_ns = $&gap_s3_s1_ns"
echo "phi2_gap_ns = $&phi2_gap_ns"
echo "phir_gap_ns = $&phir_gap_ns"
echo "phi2_end_gap_ns = $&phi2_end_gap_ns"
echo "phir_end_gap_ns = $&phir_end_gap_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "track_ns = $&track_ns"
.endc
.end
