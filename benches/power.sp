* power: noshold at 40 MS/s with a full-scale 19.375 MHz input (row power): mean power drawn from
* the macro's vdd over 8 whole clock periods after 2 of lead-in. The bench's clock driver has its
* own supply (vddck) and is not counted; the bias current drawn out of ibias is (it flows from vdd).
.include benches/tb_noshold.sp
.param amp=0.15 fin=19.375e6
.save v(vdd) i(vdd) v(clk)
.tran 20p 252n 0 40p
.control
run
let pvdd = -v(vdd)*i(vdd)
meas tran pavg avg pvdd from=52n to=252n
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
