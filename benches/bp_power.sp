* Power of the bottom-plate variant

* Mean power drawn from the macro's vdd with a full-scale 19.375 MHz input. The bench's clock
* driver has its own supply (vddck) and is not counted. The bias current drawn out of ibias is
* counted, since it flows from vdd.
.include benches/tb_noshold_bp.sp

* full-scale 19.375 MHz input
.param amp=0.15 fin=19.375e6

* supply and clock
.save v(vdd) i(vdd) v(clk)
.tran 20p 250n 0 40p
.control
run

* mean over 8 periods after 2 of lead-in
let pvdd = -v(vdd)*i(vdd)
meas tran pavg avg pvdd from=50n to=250n
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
