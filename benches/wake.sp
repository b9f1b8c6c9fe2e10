* Wake-up from power-down

* The macro powered down from the start, so that the DC point is a long power-down, with clk
* running and a full-scale 5 MHz sine at the inputs; pd falls at 0.2 us and the record ends 48
* clock periods later. Code 0, where the trim correction, which scales with the DAC's bias, is
* largest. The post (noshold.wake wake) fits a sine to the last 8 held samples and prints the
* clock cycle after pd's fall from which every held sample lies within 0.5 LSB of it.
.include benches/tb_noshold.sp
.param pd_start=1 pd_fall=200n amp=0.15 fin=5e6 code=0

* pins, gates and the bias lines
.save v(clk) v(pd) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g) v(vb) v(vb_n)

* 0.2 us powered down, then 48 periods
.tran 20p 1.4u 0 40p
.control
run

* the table for the post
let gp = v(xcore.xswp.g)
let gn = v(xcore.xswn.g)
let clk = v(clk)
let pd = v(pd)
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
let vb = v(vb)
let vb_n = v(vb_n)
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk gp gn inp inn outp outn pd vb vb_n
.endc
.end
