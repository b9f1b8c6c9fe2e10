* droop: leakage droop of the held nodes (review R8) at ff_hot, full-scale 19.375 MHz input,
* 19 periods (3 of lead-in, 16 read). The post takes, over each of the last 16 holds, the change of
* hp - hn from 8 ns after the hold edge (where the settling budget puts droop; before it the hold
* node still follows the follower's settling through its gate-source capacitance) to the end of
* the reading window, and prints the largest (row droop: <= 0.05 mV).
.include benches/tb_noshold.sp
.param amp=0.15 fin=19.375e6
.save v(clk) v(inp) v(inn) v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g)
+ v(xcore.hp) v(xcore.hn)
.tran 20p 478n 0 40p
.control
run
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
