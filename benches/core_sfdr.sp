* Spectrum of the drawn core alone

* The core is driven as in the macro, by the schematics of the clock generator and the bias, with
* the drivers and loads of benches/tb_noshold.sp and no trim DAC.
.include benches/drivers.sp
.include ip/nsh_clockgen.sp
.include ip/nsh_bias.sp

* full scale at 19.375 MHz, 31/64 of 40 MHz
.param vcm=0.2 amp=0.15 fin=19.375e6 tper=25n ib=10u

* supplies, bias, pd low
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vpd  pd 0 0

* inputs through 50 ohm a side
vip  sp 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vim  sn 0 dc {vcm} sin({vcm} {-amp} {fin} 0 0 0)
rsp  sp  inp 50
rsn  sn  inn 50

* clock through the bench inverter, on its own supply
vdck vddck 0 {vdd}
vck  ckb 0 pulse({vdd} 0 2n 100p 100p {tper/2-100p} {tper})
xck  ckb clk vddck vss bench_clkinv

* the core, its clock generator and bias, as noshold wires them
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk pd phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias pd vb vb_n vdd vss nsh_bias

* the wires between the blocks, at their layout budgets
.include benches/macro_wires.sp

* the ADC's 1 pF on each output
clp  outp 0 1p
cln  outn 0 1p

* the boost wells' junctions to the substrate
.include benches/wells.sp

* hold capacitors at the input's common mode
* This starts the run as after many periods. From the free DC point the first track kicks the
* shared bias node, which recovers over several periods.
.ic v(xcore.hp)={vcm} v(xcore.hn)={vcm}
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)

* 67 periods, 3 of lead-in and 64 recorded
.tran 20p 1678n 0 40p
.control
run

* waveforms for the sfdr post
let gp = v(xcore.xswp.g)
let gn = v(xcore.xswn.g)
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat clk gp gn inp inn outp outn
.endc
.end
