* Common bench around the bottom-plate variant

* The variant as the benches drive it, included by the decks. It is not part of the IP.
* Parameters a deck may set: vcm and vid (common mode and differential DC input), amp (sine
* amplitude a side), fin and tdel (sine frequency and delay), code (trim) and ib (bias current).
* step is a differential step added at tstep with 100 ps edges, which lasts tw and repeats every
* tpp, by default once for good. vdd comes from signoff, the corner's supply.
.include benches/drivers.sp
.include ip/nsh_bp_core.sp
.param vcm=0.2 vid=0 amp=0 fin=2.5e6 tdel=0 tper=25n code=16 ib=10u step=0 tstep=1u tw=1 tpp=2

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* inputs, sine or DC plus a step, through 50 ohm a side
vip  sp0 0 dc {vcm+vid/2} sin({vcm+vid/2} {amp} {fin} {tdel} 0 0)
vim  sn0 0 dc {vcm-vid/2} sin({vcm-vid/2} {-amp} {fin} {tdel} 0 0)
vsp  sp  sp0 pulse(0 {step/2} {tstep} 100p 100p {tw} {tpp})
vsn  sn  sn0 pulse(0 {-step/2} {tstep} 100p 100p {tw} {tpp})
rsp  sp  inp 50
rsn  sn  inn 50

* clock through the bench inverter
* The source is the complement of clk. It is low at t = 0, so the DC point is the track state,
* where S2 and the OTA's reset close the OTA's DC loop (in hold, CH blocks it and the DC point is
* open loop). It rises at 12.5 ns (clk falls, the first hold edge) and falls half a period later
* (clk rises, track). The inverter stands in for the ADC's clock driver, on its own supply so
* that power counts the macro alone.
vdck vddck 0 {vdd}
vck  ckb 0 dc 0 pulse(0 {vdd} {tper/2} 100p 100p {tper/2-100p} {tper})
xck  ckb clk vddck vss bench_clkinv

* bias current drawn out of the pin
ib   ibias 0 {ib}

* power-down pin, low
vpd  pd 0 0

* trim code, bit k of {code}
vt4  t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3  t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2  t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1  t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0  t0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* the macro
* The instances of ip/noshold_bp.sp, wired as it wires them, its pins trim4..trim0 on t4..t0, at
* the deck's top level, where signoff maps a probe into an extracted cell.
xcore inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss nsh_bp_core
xota  bp bn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss nsh_bp_ota
xclk  clk pd phi1e phi1 phi1b phih phihb phir phirb phi2 phi2b vdd vss nsh_bp_clockgen
xbias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss nsh_bp_bias
xdac  t4 t3 t2 t1 t0 trimp trimn vb_n vdd vss nsh_trimdac

* the wires between the blocks, estimated
.include benches/bp_wires.sp

* the ADC's 1 pF on each output
clp  outp 0 1p
cln  outn 0 1p

* the boost wells' junctions to the substrate
.include benches/bp_wells.sp

* charged boost capacitors of the switches that conduct in track
* In the track state of the DC point, S1's and the reset switch's boost capacitors float between
* cb (on the switch's input) and ct, whose only other path is the reverse-biased well: the
* operating point then rests on leakage and failed to converge for some trim codes. Their top
* plates start where a track leaves them, k vdd (k about 0.87) above the switch's input.
.ic v(xcore.xs1p.ct)={vcm+vid/2+0.87*vdd} v(xcore.xs1n.ct)={vcm-vid/2+0.87*vdd}
+ v(xota.xrst.ct)={0.45+0.87*vdd}
