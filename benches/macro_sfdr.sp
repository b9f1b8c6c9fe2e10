* SFDR of the whole macro drawn

* The sfdr bench on the whole hard macro, extracted flat with the wires between its blocks: a
* full-scale 19.375 MHz sine, 31/64 of 40 MHz, over 64 held samples, trim code 16. noshold stands
* at the deck's top as one instance, so its inner nets carry the flat names of the extraction
* (xcore_hp, xcore_xswp_g), read through xdut. The drivers and loads are those of
* benches/tb_noshold.sp, written out here since that bench places the four blocks themselves.
.include benches/drivers.sp
.include ip/noshold.sp
.param vcm=0.2 amp=0.15 fin=19.375e6 tper=25n ib=10u

* supplies, bias current, pd low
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

* trim code 16, the middle of the range
vt4  t4 0 {vdd}
vt3  t3 0 0
vt2  t2 0 0
vt1  t1 0 0
vt0  t0 0 0

* the macro
xdut vdd vss inp inn outp outn clk ibias t4 t3 t2 t1 t0 pd noshold

* the ADC's 1 pF on each output
clp  outp 0 1p
cln  outn 0 1p

* the boost wells' junctions to the substrate, as benches/wells.sp adds them to the core
xwellp xdut.xcore_xswp_ct vss ddnwpsub w=8.12u l=4.62u
xwelln xdut.xcore_xswn_ct vss ddnwpsub w=8.12u l=4.62u

* hold capacitors at the input's common mode
* This starts the run as after many periods. From the free DC point the first track kicks the
* shared bias node, which recovers over several periods.
.ic v(xdut.xcore_hp)={vcm} v(xdut.xcore_hn)={vcm}
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore_xswp_g) v(xdut.xcore_xswn_g)

* 67 periods, 3 of lead-in and 64 recorded
.tran 20p 1678n 0 40p
.control
run

* waveforms for the sfdr post
let gp = v(xdut.xcore_xswp_g)
let gn = v(xdut.xcore_xswn_g)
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
