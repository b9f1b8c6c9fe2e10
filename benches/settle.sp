* Settling of a full-scale step

* A full-scale differential step, -0.3 V to +0.3 V, at the start of the eleventh track phase. The
* 250 ns of lead-in let the shared bias node vb settle from the DC point. It takes about 70 ns
* (1 pF and the sources' gate capacitance behind about 17 kohm), and the held outputs creep
* meanwhile. The post finds that track's hold edge from the simulated switch gates and compares
* the differential output 8 ns after it with the value held at the end of that hold. It also
* prints the held output's slope.
.include benches/tb_noshold.sp

* the step at the eleventh track phase
* Track phases start when the clock source falls, at 2 ns + n x 25 ns.
.param vid=-0.3 step=0.6 tstep=252n
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)

* past the stepped hold, which ends at about 277 ns
.tran 20p 280n 0 20p
.control
run

* waveforms for the settle post
let gp = v(xcore.xswp.g)
let gn = v(xcore.xswn.g)
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat clk gp gn inp inn outp outn
.endc
.end
