* Hold droop

* The row reads it at ff_hot, where the off switch leaks most. Over each of the last 16 holds the
* post takes the change of hp - hn from 8 ns after the hold edge to the end of the reading window,
* and prints the largest. The window starts at 8 ns because the settling budget puts droop there.
* Before it the hold node still follows the follower's settling through its gate-source
* capacitance.
.include benches/tb_noshold.sp

* full-scale 19.375 MHz input
.param amp=0.15 fin=19.375e6

* outputs, switch gates and hold nodes
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)
+ v(xcore.hp) v(xcore.hn)

* 19 periods, 3 of lead-in and 16 read
.tran 20p 478n 0 40p
.control
run

* waveforms for the droop post
let gp = v(xcore.xswp.g)
let gn = v(xcore.xswn.g)
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
let hp = v(xcore.hp)
let hn = v(xcore.hn)
set wr_singlescale
set wr_vecnames
wrdata droop.dat clk gp gn inp inn outp outn hp hn
.endc
.end
