* Gate oxide stress of the core's switches

* One nsh_bp_core with a 1.2x full-scale 19.375 MHz input (0.18 V amplitude a side about 0.2 V)
* through 50 ohm and ideal phases, each output driven by an ideal source at vocm +- 0.2 V
* (a 4.3 MHz sine, so that the hold edges meet the outputs at many levels, both ends included).
* Prints the largest abs(VGS) or abs(VGD) over every MOS of S1, S2 and S3 on both sides and all
* times (vg_max_v), each switch's own largest, and the worst device.

.include ip/nsh_bp_core.sp
.param tper=25n tedge=100p amp=0.18 fin=19.375e6 vocm=0.45 aout=0.2 fout=4.3e6

* ideal phases, as benches/bp_switches.sp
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

* inputs through 50 ohm
vsp sp 0 dc 0.2 sin(0.2 {amp} {fin})
vsn sn 0 dc 0.2 sin(0.2 {-amp} {fin})
rsp sp inp 50
rsn sn inn 50

* outputs, ideal
vop outp 0 dc {vocm} sin({vocm} {aout} {fout})
von outn 0 dc {vocm} sin({vocm} {-aout} {fout})

* the core
xcore inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss
+ nsh_bp_core

* the OTA's input capacitance, 1.5 pF a side, a stand-in
* The bottom plates float with it in hold, where the OTA would hold them near 0.3 V, so their
* swing here is wider than the circuit's; no switch's gate is on them.
cip bp 0 1.5p
cin bn 0 1.5p

* the boost wells' junctions to the substrate, as benches/bp_switches.sp
xwp1 xcore.xs1p.ct vss ddnwpsub w=14u l=8u
xwn1 xcore.xs1n.ct vss ddnwpsub w=14u l=8u
xwp3 xcore.xs3p.ct vss ddnwpsub w=15u l=8.5u
xwn3 xcore.xs3n.ct vss ddnwpsub w=15u l=8.5u

* ten periods
.tran 10p 252n 0 20p
.control
run

* the worst over gate-source and gate-drain pairs
* Each bootstrapped cell gives its 13 MOS as gate and other-terminal pairs, with its ports mapped
* to the bench's nodes: cell path, vin, vout, phi1, phi1b, phi2, phi2b.
set cpath = ( xcore.xs1p xcore.xs1n xcore.xs3p xcore.xs3n )
set cvin  = ( inp inn xcore.tp xcore.tn )
set cvout = ( xcore.tp xcore.tn outp outn )
set cph1  = ( phi1 phi1 phih phih )
set cph1b = ( phi1b phi1b phihb phihb )
set cph2  = ( phi2 phi2 phir phir )
set cph2b = ( phi2b phi2b phirb phirb )
let vg_max = 0
let vg_s1 = 0
let vg_s3 = 0
set worst = none
let c = 1
while c le 4
  set ci = "$&c"
  set P = $cpath[$ci]
  set VI = $cvin[$ci]
  set VO = $cvout[$ci]
  set A = $cph1[$ci]
  set B = $cph1b[$ci]
  set C = $cph2[$ci]
  set D = $cph2b[$ci]

  * m1, mb, mbp, mt, mq, mpp, mn, mnp, mct, mcb, mprot, moff, cboost: gate, then source and drain
  set gl = ( {$P}.g {$P}.g {$P}.g {$P}.g $A $A {$P}.p {$P}.p {$P}.cb {$P}.cb $A $A $A $A vdd vdd $D $D $C $C vdd vdd $B $B {$P}.ct {$P}.ct )
  set ol = ( $VI $VO $VI {$P}.cb $VI {$P}.cb {$P}.ct {$P}.m {$P}.m {$P}.g {$P}.ct {$P}.p {$P}.cb {$P}.pn {$P}.pn {$P}.p {$P}.ct vdd vss {$P}.cb {$P}.x {$P}.g vss {$P}.x {$P}.cb {$P}.cb )
  let i = 1
  while i le 26
    set ii = "$&i"
    set ng = $gl[$ii]
    set no = $ol[$ii]
    let w = vecmax(abs(v($ng) - v($no)))
    if w > vg_max
      let vg_max = w
      set worst = "$P: $ng against $no"
    end
    if c le 2
      if w > vg_s1
        let vg_s1 = w
      end
    else
      if w > vg_s3
        let vg_s3 = w
      end
    end
    let i = i + 1
  end
  let c = c + 1
end

* S2, gate phi1e, drain bp or bn, source vcmi
let s2a = vecmax(abs(v(phi1e) - v(bp)))
let s2b = vecmax(abs(v(phi1e) - v(bn)))
let s2c = vecmax(abs(v(phi1e) - v(vcmi)))
let vg_s2 = max(s2a, max(s2b, s2c))
if vg_s2 > vg_max
  let vg_max = vg_s2
  set worst = "S2"
end

* figures
echo "vg_s1_v = $&vg_s1"
echo "vg_s2_v = $&vg_s2"
echo "vg_s3_v = $&vg_s3"
echo "worst device: $worst"
echo "vg_max_v = $&vg_max"
.endc
.end
