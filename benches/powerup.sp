* Start-up from a dead supply

* The supply and the clock driver's supply ramp from 0 V to the corner's supply in 1 us, with clk
* running, pd low, the hold capacitors empty, code 0 and a full-scale 5 MHz sine at the inputs,
* which sit at their common mode from the start; the record ends 48 clock periods after the supply
* reaches 95 %. A second run ramps the supply in 20 ns, for the gate-oxide stress alone. The post
* (noshold.wake powerup) prints the clock cycle after the 95 % point from which every held sample
* lies within 0.5 LSB of a sine fitted to the last 8, and the largest abs(VGS) or abs(VGD) of
* every MOS of the macro over both runs.
.include benches/tb_noshold.sp
.param supply_start=0 ramp=1u charged=0 amp=0.15 fin=5e6 code=0

* bias current that ramps with the supply
* The bench's fixed source is set to zero. This one draws the pin's 10 uA in proportion to the
* supply, as the system's bias generator on the same supply would, and, as a transistor sink
* would, nothing once the pin reaches ground.
.param ib=0 ib_system=10u
bib  ibias 0 i={ib_system}*min(max(v(vdd), 0)/{vdd}, 1)*(1 - exp(-max(v(ibias), 0)/25m))

* the 1 us ramp and 48 periods after 95 % of it
.tran 20p 2.15u 0 40p
.control
run

* the table for the start-up post, every node for the oxide post
let gp = v(xcore.xswp.g)
let gn = v(xcore.xswn.g)
let clk = v(clk)
let inp = v(inp)
let inn = v(inn)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat clk gp gn inp inn outp outn vdd
write powerup.raw

* the 20 ns ramp, 16 periods
alterparam ramp=20n
reset
tran 20p 420n 0 40p
write powerup_fast.raw
.endc
.end
