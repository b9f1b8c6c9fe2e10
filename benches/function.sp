* Function at 40 MS/s

* One period of a full-scale 2.5 MHz sine over 16 samples. The post fits a sine at 2.5 MHz to the
* last 16 held samples, with gain, delay and offset free, and prints the worst residual in LSB.
.include benches/tb_noshold.sp

* full scale, 0.6 Vpp differential about 0.2 V, 0.15 V amplitude a side
.param amp=0.15 fin=2.5e6
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)

* 19 periods, 3 of lead-in and 16 recorded
.tran 20p 478n 0 40p
.control
run

* waveforms for the function post
let gp = v(xcore.xswp.g)
let gn = v(xcore.xswn.g)
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.dat clk gp gn inp inn outp outn
.endc
.end
