* settle: noshold at 40 MS/s, a full-scale differential step (-0.3 V to +0.3 V differential)
* applied at the start of the eleventh track phase (row settling), after 250 ns of lead-in: the
* shared bias node vb (1 pF and the sources' gate capacitance behind about 17 kohm) takes about
* 70 ns to settle from the DC point, and the held outputs creep meanwhile (design notes).
* The post finds that track's hold edge from the simulated switch gates and compares the
* differential output 8 ns after it with the value held at the end of that hold; it also prints
* the held output's slope (R6).
.include benches/tb_noshold.sp
* track phases start when the clock source falls: 2 ns + n x 25 ns; the step comes with the 11th
.param vid=-0.3 step=0.6 tstep=252n
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)
* the stepped hold ends at about 277 ns (next track at 277 ns)
.tran 20p 280n 0 20p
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
wrdata settle.dat clk gp gn inp inn outp outn
.endc
.end
