* sfdr: noshold at 40 MS/s, full-scale 19.375 MHz (31/64 of 40 MHz) sine, 64 held samples
* (rows sfdr and sfdr_stretch). The post computes the SFDR of the last 64 held samples
* with the project's spectrum code and prints HD2, HD3 and HD5 apart (R8).
.include benches/tb_noshold.sp
* full scale: 0.6 Vpp differential about 0.2 V, i.e. 0.15 V amplitude per side
.param amp=0.15 fin=19.375e6
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)
* 67 periods: 3 of lead-in, 64 recorded
.tran 20p 1678n 0 40p
.control
run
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
