* Common bench around the macro

* The whole macro as the benches drive it, included by the decks. It is not part of the IP.
* Parameters a deck may set: vcm and vid (common mode and differential DC input), amp (sine
* amplitude a side), fin and tdel (sine frequency and delay), code (trim) and ib (bias current).
* step is a differential step added at tstep with 100 ps edges, which lasts tw and repeats every
* tpp, by default once for good. vdd comes from signoff, the corner's supply. The power-down and
* power-up benches also set pd_start (pd high from the start when 1) and pd_fall (its fall),
* supply_start and ramp (the supply starts at supply_start x vdd and reaches vdd at ramp), and
* charged (0 starts the hold capacitors empty).
.include benches/drivers.sp
.include ip/nsh_core.sp
.param vcm=0.2 vid=0 amp=0 fin=2.5e6 tdel=0 tper=25n code=16 ib=10u step=0 tstep=1u tw=1 tpp=2
.param pd_start=0 pd_fall=1 supply_start=1 ramp=1n charged=1

* supplies, constant unless a deck ramps them
vdd  vdd 0 pwl(0 {supply_start*vdd} {ramp} {vdd})
vss  vss 0 0

* inputs, sine or DC plus a step, through 50 ohm a side
vip  sp0 0 dc {vcm+vid/2} sin({vcm+vid/2} {amp} {fin} {tdel} 0 0)
vim  sn0 0 dc {vcm-vid/2} sin({vcm-vid/2} {-amp} {fin} {tdel} 0 0)
vsp  sp  sp0 pulse(0 {step/2} {tstep} 100p 100p {tw} {tpp})
vsn  sn  sn0 pulse(0 {-step/2} {tstep} 100p 100p {tw} {tpp})
rsp  sp  inp 50
rsn  sn  inn 50

* clock through the bench inverter
* The source is the complement of clk. It is high at t = 0, so the DC point is the hold state,
* falls at 2 ns (clk rises, track) and rises half a period later (clk falls, the hold edge). The
* inverter stands in for the ADC's clock driver, on its own supply so that power counts the macro
* alone.
vdck vddck 0 pwl(0 {supply_start*vdd} {ramp} {vdd})
vck  ckb 0 pulse({vdd} 0 2n 100p 100p {tper/2-100p} {tper})
xck  ckb clk vddck vss bench_clkinv

* bias current drawn out of the pin
ib   ibias 0 {ib}

* power-down pin, low unless a deck sets pd_start
vpd  pd 0 pulse({pd_start*vdd} 0 {pd_fall} 100p 100p 1 2)

* trim code, bit k of {code}
vt4  t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3  t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2  t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1  t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0  t0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* the macro
* The instances of ip/noshold.sp, wired as it wires them, its pins trim4..trim0 on t4..t0. They
* stand at the deck's top level because signoff maps a probe into an extracted cell only where its
* instance stands at the top, so v(xcore.xswp.g) reads the flat core's net xcore.xswp_g, where a
* nested v(xdut.xcore.xswp.g) would find no vector. tests/test_bench_structure.py holds the two
* equal.
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk pd phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias pd vb vb_n vdd vss nsh_bias
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac

* the wires between the blocks, at their layout budgets
.include benches/macro_wires.sp

* the ADC's 1 pF on each output
clp  outp 0 1p
cln  outn 0 1p

* hold capacitors at their inputs
* This starts the run as after many periods. From the free DC point the hold nodes float near
* 0.7 V, the first track kicks the shared bias node, which recovers over several periods, and the
* extracted core's operating point fails at ss_cold.
.ic v(xcore.hp)={charged*(vcm+vid/2)} v(xcore.hn)={charged*(vcm-vid/2)}

* the boost wells' junctions to the substrate
.include benches/wells.sp
