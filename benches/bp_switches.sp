* Switches of the bottom-plate core

* Three copies of nsh_bp_core with static inputs and ideal phases, each output held by an ideal
* source at one level. Prints the input switch S1's on-resistance at inputs 0.05, 0.2 and 0.35 V
* and its boost ratio k, the bottom-plate switch S2's resistance at vcmi, the track time constant
* (Rs + Ron + R_S2) CH, and the flip-around switch S3's resistance at outputs 0.25 to 0.65 V.
* Every resistance is the change of a node-to-node voltage over a probe current step of -50 uA
* to +50 uA (as benches/bootstrap.sp), whose two levels cancel the switch's second-order
* nonlinearity.

.include ip/nsh_bp_core.sp
.param tper=25n tedge=100p vcm_in=0.2

* ideal phases
* clk rises at 2 ns + n tper (track) and falls 12.5 ns later (hold edge, th). In track phih falls
* at once, phir rises 0.4 ns later, phi2 falls at 0.4 ns and phi1 with phi1e rises at 0.8 ns. At
* th phi1e falls (sampling), phi1 0.3 ns later, phi2 rises at th + 1.0 ns, phir falls at th and
* phih rises at th + 1.2 ns. phi1b and phihb move 0.1 ns before their switch turns on and 0.1 ns
* after it is told off. The run starts in hold with every switch open.
vphi1e phi1e 0 pulse(0 {vdd} 2.8n {tedge} {tedge} 11.6n {tper})
vphi1  phi1  0 pulse(0 {vdd} 2.8n {tedge} {tedge} 11.9n {tper})
vphi1b phi1b 0 pulse({vdd} 0 2.7n {tedge} {tedge} 12.1n {tper})
vphi2  phi2  0 pulse({vdd} 0 2.4n {tedge} {tedge} 13.0n {tper})
vphi2b phi2b 0 pulse(0 {vdd} 2.4n {tedge} {tedge} 13.0n {tper})
vphih  phih  0 pulse(0 {vdd} 15.7n {tedge} {tedge} 11.2n {tper})
vphihb phihb 0 pulse({vdd} 0 15.6n {tedge} {tedge} 11.4n {tper})
vphir  phir  0 pulse(0 {vdd} 2.4n {tedge} {tedge} 12.0n {tper})
vphirb phirb 0 pulse({vdd} 0 2.4n {tedge} {tedge} 12.0n {tper})

* supplies and the bottom plates' common mode
vdd  vdd  0 {vdd}
vss  vss  0 0
vcmi vcmi 0 0.05

* inputs through 50 ohm: copy a at 0.05 and 0.35 V, copies b and c at 0.2 V
vsap sap 0 0.05
vsan san 0 0.35
vsbp sbp 0 {vcm_in}
vsbn sbn 0 {vcm_in}
vscp scp 0 {vcm_in}
vscn scn 0 {vcm_in}
rsap sap inap 50
rsan san inan 50
rsbp sbp inbp 50
rsbn sbn inbn 50
rscp scp incp 50
rscn scn incn 50

* outputs held at the five levels of vocm +- 0.2 V
voap outap 0 0.25
voan outan 0 0.65
vobp outbp 0 0.35
vobn outbn 0 0.55
vocp outcp 0 0.45
vocn outcn 0 0.45

* the cores
xa inap inan bpa bna outap outan vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss
+ nsh_bp_core
xb inbp inbn bpb bnb outbp outbn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss
+ nsh_bp_core
xc incp incn bpc bnc outcp outcn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss
+ nsh_bp_core

* the OTA's input capacitance, 1.5 pF a side (its budget), a stand-in
ciap bpa 0 1.5p
cian bna 0 1.5p
cibp bpb 0 1.5p
cibn bnb 0 1.5p
cicp bpc 0 1.5p
cicn bnc 0 1.5p

* the boost wells' junctions to the substrate
* The kit's n-well diode at an estimated size: S1's well three times noshold's (14 um x 8 um),
* S3's 3.4 times (15 um x 8.5 um), as their PMOS widths.
xwap1 xa.xs1p.ct vss ddnwpsub w=14u l=8u
xwan1 xa.xs1n.ct vss ddnwpsub w=14u l=8u
xwbp1 xb.xs1p.ct vss ddnwpsub w=14u l=8u
xwbn1 xb.xs1n.ct vss ddnwpsub w=14u l=8u
xwcp1 xc.xs1p.ct vss ddnwpsub w=14u l=8u
xwcn1 xc.xs1n.ct vss ddnwpsub w=14u l=8u
xwap3 xa.xs3p.ct vss ddnwpsub w=15u l=8.5u
xwan3 xa.xs3n.ct vss ddnwpsub w=15u l=8.5u
xwbp3 xb.xs3p.ct vss ddnwpsub w=15u l=8.5u
xwbn3 xb.xs3n.ct vss ddnwpsub w=15u l=8.5u
xwcp3 xc.xs3p.ct vss ddnwpsub w=15u l=8.5u
xwcn3 xc.xs3n.ct vss ddnwpsub w=15u l=8.5u

* probe currents
* Track window (S1 and S2): -50 uA from 55.0 to 59.7 ns, +50 uA to 64.4 ns, inside the third
* track phase (phi1 high 52.8 to 64.8 ns); read 50 ps before each level ends. Hold window (S3):
* -50 uA from 66.5 to 71.0 ns, +50 uA to 75.5 ns, inside the third hold (phih high 65.7 to
* 77.0 ns), from 0.8 ns after phih rises, when S3's gate is up. S2's probe is on copy b's bn, apart from the top-plate probes.
.param t1=55.0n t2=59.7n t3=64.4n h1=66.5n h2=71.0n h3=75.5n
ipap 0 xa.tp pwl(0 0 {t1} 0 {t1+tedge} -50u {t2} -50u {t2+tedge} 50u {t3} 50u {t3+tedge} 0
+ {h1} 0 {h1+tedge} -50u {h2} -50u {h2+tedge} 50u {h3} 50u {h3+tedge} 0)
ipan 0 xa.tn pwl(0 0 {t1} 0 {t1+tedge} -50u {t2} -50u {t2+tedge} 50u {t3} 50u {t3+tedge} 0
+ {h1} 0 {h1+tedge} -50u {h2} -50u {h2+tedge} 50u {h3} 50u {h3+tedge} 0)
ipbp 0 xb.tp pwl(0 0 {t1} 0 {t1+tedge} -50u {t2} -50u {t2+tedge} 50u {t3} 50u {t3+tedge} 0
+ {h1} 0 {h1+tedge} -50u {h2} -50u {h2+tedge} 50u {h3} 50u {h3+tedge} 0)
ipbn 0 xb.tn pwl(0 0 {h1} 0 {h1+tedge} -50u {h2} -50u {h2+tedge} 50u {h3} 50u {h3+tedge} 0)
ipcp 0 xc.tp pwl(0 0 {h1} 0 {h1+tedge} -50u {h2} -50u {h2+tedge} 50u {h3} 50u {h3+tedge} 0)
ipbb 0 bnb pwl(0 0 {t1} 0 {t1+tedge} -50u {t2} -50u {t2+tedge} 50u {t3} 50u {t3+tedge} 0)

* a hold capacitor alone on a 10 V/us ramp, to read CH at the corner
vramp ramp 0 pwl(0 0 100n 1)
xchref ramp 0 cap_cmim w=73u l=73u

.save v(inap) v(inan) v(inbp) v(xa.tp) v(xa.tn) v(xb.tp) v(xb.tn) v(xc.tp) v(bnb) v(vcmi) v(vdd)
+ v(xa.xs1p.g) v(xa.xs1n.g) v(xb.xs1p.g) v(xa.xs3p.g) v(xa.xs3n.g) v(xb.xs3p.g) v(xb.xs3n.g)
+ v(xc.xs3p.g) v(outap) v(outan) v(outbp) v(outbn) v(outcp) i(vramp)

* to the end of the third hold
.tran 10p 77n 0 20p
.control
run

* hold capacitor at this corner
meas tran iramp find i(vramp) at=50n
let ch = -iramp/1e7
let ch_pf = ch*1e12
echo "ch_pf = $&ch_pf"

* S1's boost ratio at 33 ns
* k = (v(g) - v(vin)) / vdd halfway through the second track phase, no probe current flowing.
meas tran ga find v(xa.xs1p.g) at=33n
meas tran gb find v(xa.xs1n.g) at=33n
meas tran gc find v(xb.xs1p.g) at=33n
meas tran va find v(inap) at=33n
meas tran vb find v(inan) at=33n
meas tran vc find v(inbp) at=33n
meas tran vs find v(vdd) at=33n
let ka = (ga - va)/vs
let kb = (gb - vb)/vs
let kc = (gc - vc)/vs
let k_min = min(ka, min(kb, kc))
let k_max = max(ka, max(kb, kc))
echo "k_min = $&k_min"
echo "k_max = $&k_max"

* S1 on-resistance, top plate against input pin
let da = v(xa.tp) - v(inap)
let db = v(xa.tn) - v(inan)
let dc = v(xb.tp) - v(inbp)
meas tran da_lo find da at=59.65n
meas tran da_hi find da at=64.35n
meas tran db_lo find db at=59.65n
meas tran db_hi find db at=64.35n
meas tran dc_lo find dc at=59.65n
meas tran dc_hi find dc at=64.35n
let ron_50mv = (da_hi - da_lo)/100e-6
let ron_350mv = (db_hi - db_lo)/100e-6
let ron_200mv = (dc_hi - dc_lo)/100e-6
let ron_max = max(ron_50mv, max(ron_200mv, ron_350mv))

* S1's gates boosted all through the window
meas tran gamin min v(xa.xs1p.g) from=54.8n to=64.4n
meas tran gbmin min v(xa.xs1n.g) from=54.8n to=64.4n
meas tran gcmin min v(xb.xs1p.g) from=54.8n to=64.4n
let low1 = min((gamin - va), min((gbmin - vb), (gcmin - vc)))/vs

* S2 resistance, bottom plate against vcmi
let de = v(bnb) - v(vcmi)
meas tran de_lo find de at=59.65n
meas tran de_hi find de at=64.35n
let rs2 = (de_hi - de_lo)/100e-6

* S3 resistance, top plate against output
let ha = v(xa.tp) - v(outap)
let hb = v(xa.tn) - v(outan)
let hc = v(xb.tp) - v(outbp)
let hd = v(xb.tn) - v(outbn)
let he = v(xc.tp) - v(outcp)
meas tran ha_lo find ha at=70.95n
meas tran ha_hi find ha at=75.45n
meas tran hb_lo find hb at=70.95n
meas tran hb_hi find hb at=75.45n
meas tran hc_lo find hc at=70.95n
meas tran hc_hi find hc at=75.45n
meas tran hd_lo find hd at=70.95n
meas tran hd_hi find hd at=75.45n
meas tran he_lo find he at=70.95n
meas tran he_hi find he at=75.45n
let rs3_250mv = (ha_hi - ha_lo)/100e-6
let rs3_650mv = (hb_hi - hb_lo)/100e-6
let rs3_350mv = (hc_hi - hc_lo)/100e-6
let rs3_550mv = (hd_hi - hd_lo)/100e-6
let rs3_450mv = (he_hi - he_lo)/100e-6
let rs3_max = max(max(rs3_250mv, rs3_350mv), max(rs3_450mv, max(rs3_550mv, rs3_650mv)))

* S3's boost ratio over the hold window, gate against top plate
let q1 = (v(xa.xs3p.g) - v(xa.tp))/v(vdd)
let q2 = (v(xa.xs3n.g) - v(xa.tn))/v(vdd)
let q3 = (v(xb.xs3p.g) - v(xb.tp))/v(vdd)
let q4 = (v(xb.xs3n.g) - v(xb.tn))/v(vdd)
let q5 = (v(xc.xs3p.g) - v(xc.tp))/v(vdd)
meas tran q1min min q1 from=66.5n to=75.5n
meas tran q2min min q2 from=66.5n to=75.5n
meas tran q3min min q3 from=66.5n to=75.5n
meas tran q4min min q4 from=66.5n to=75.5n
meas tran q5min min q5 from=66.5n to=75.5n
meas tran q1max max q1 from=66.5n to=75.5n
meas tran q2max max q2 from=66.5n to=75.5n
meas tran q3max max q3 from=66.5n to=75.5n
meas tran q4max max q4 from=66.5n to=75.5n
meas tran q5max max q5 from=66.5n to=75.5n
let k3_min = min(min(q1min, q2min), min(q3min, min(q4min, q5min)))
let k3_max = max(max(q1max, q2max), max(q3max, max(q4max, q5max)))

* figures
* A window in which a gate is not boosted reads no resistance.
let tau_track_ns = (50 + ron_max + rs2)*ch*1e9
echo "ron_50mv_ohm = $&ron_50mv"
echo "ron_200mv_ohm = $&ron_200mv"
echo "ron_350mv_ohm = $&ron_350mv"
echo "rs2_ohm = $&rs2"
echo "rs3_250mv_ohm = $&rs3_250mv"
echo "rs3_350mv_ohm = $&rs3_350mv"
echo "rs3_450mv_ohm = $&rs3_450mv"
echo "rs3_550mv_ohm = $&rs3_550mv"
echo "rs3_650mv_ohm = $&rs3_650mv"
echo "k3_min = $&k3_min"
echo "k3_max = $&k3_max"
if low1 > 0.8
  echo "ron_max_ohm = $&ron_max"
  echo "tau_track_ns = $&tau_track_ns"
else
  echo "bp_switches: S1 gate not boosted through the track window (least k $&low1)"
end
if k3_min > 0.5
  echo "rs3_max_ohm = $&rs3_max"
else
  echo "bp_switches: S3 gate not boosted through the hold window (least k $&k3_min)"
end
.endc
.end
