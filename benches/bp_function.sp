* Function of the bottom-plate variant

* One period of a full-scale 2.5 MHz sine over 16 samples. The post fits a sine at 2.5 MHz to the
* last 16 held samples, with gain, delay and offset free, and prints the worst residual in LSB of
* 12 bits.
.include benches/tb_noshold_bp.sp

* full scale, 0.6 Vpp differential about 0.2 V, 0.15 V amplitude a side
.param amp=0.15 fin=2.5e6
.save v(clk) v(sp) v(sn) v(outp) v(outn) v(phi1e) v(phih) v(vdd)

* 19 periods, 3 of lead-in and 16 recorded
.tran 20p 475n 0 40p
.control
run

* waveforms for the post, the hold signal low while S2 is open and S3 closed
let gp = v(phi1e) + v(vdd) - v(phih)
let gn = gp
let clk = v(clk)
* the input read at the sources, ahead of the 50 ohm: at each track start the top plates, still at
* the held output's level, kick the pins, and the post checks the deck's sine
let inp = v(sp)
let inn = v(sn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata bp_function.dat clk gp gn inp inn outp outn
.endc
.end
