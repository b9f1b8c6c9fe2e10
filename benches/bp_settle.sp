* Settling of the bottom-plate variant

* A full-scale differential step, -0.3 V to +0.3 V, at the start of the fifth track. The post finds
* the next sampling instant (S2's gate falling), reads the differential output 10 ns after it and
* compares it with the value held at the end of that hold. It also prints the output common mode
* at that time and outp - outn at the sampling instant, while the OTA's reset holds them together.
.include benches/tb_noshold_bp.sp

* the step as the fifth track starts
* Tracks start when the clock source falls, at n x 25 ns.
.param vid=-0.3 step=0.6 tstep=100n
.save v(clk) v(sp) v(sn) v(outp) v(outn) v(phi1e) v(phih) v(vdd)

* past the stepped hold, which ends at about 125 ns
.tran 20p 128n 0 20p
.control
run

* waveforms for the post
let gp = v(phi1e) + v(vdd) - v(phih)
let gn = gp
let s2 = v(phi1e)
let clk = v(clk)
* the step read at the sources, ahead of the 50 ohm: at each track start the top plates, still at
* the held output's level, kick the pins by more than half the step
let inp = v(sp)
let inn = v(sn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata bp_settle.dat clk gp gn inp inn outp outn s2
.endc
.end
