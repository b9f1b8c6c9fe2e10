* SFDR of the bottom-plate variant near Nyquist

* A full-scale 19.375 MHz sine, 31/64 of 40 MHz, over 64 held samples. The post computes the SFDR
* of the last 64 held samples with the project's spectrum code and prints HD2, HD3 and HD5 apart.
.include benches/tb_noshold_bp.sp

* full scale, 0.6 Vpp differential about 0.2 V, 0.15 V amplitude a side
.param amp=0.15 fin=19.375e6
.save v(clk) v(sp) v(sn) v(outp) v(outn) v(phi1e) v(phih) v(vdd)

* 67 periods, 3 of lead-in and 64 recorded
.tran 20p 1675n 0 40p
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
wrdata bp_sfdr.dat clk gp gn inp inn outp outn
.endc
.end
