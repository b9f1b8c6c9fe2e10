* Current in power-down

* The macro powered down from the start, so that the DC point is the power-down state, with clk
* running, a mid-range trim code and a full-scale 5 MHz sine at the inputs. The post
* (noshold.wake pd) takes the mean of the vdd pin's current less the current that leaves the ibias
* pin over whole clk periods, and counts the clock generator's nodes that cross vdd/2.
.include benches/tb_noshold.sp
.param pd_start=1 amp=0.15 fin=5e6 code=16

* pins, currents and the clock generator's named nodes
* The gates' inner stack nodes are not among them: the extracted netlist names them otherwise.
.save v(clk) v(pd) i(vdd) @ib[current] v(phi1) v(phi1b) v(phi2) v(phi2b)
+ v(xclk.pdb) v(xclk.clkb) v(xclk.clkg) v(xclk.n1) v(xclk.a1) v(xclk.a3) v(xclk.a4)
+ v(xclk.n2) v(xclk.b1) v(xclk.c1a) v(xclk.c1b) v(xclk.c1c) v(xclk.c1d) v(xclk.d1)
+ v(xclk.e1a) v(xclk.e1b) v(xclk.e1c) v(xclk.e1d) v(xclk.d2)

* ten clock periods
.tran 20p 256n 0 100p
.control
run

* the table for the post
let ivdd = -i(vdd)
let iib = @ib[current]
let pd = v(pd)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata pd.dat clk pd ivdd iib v(phi1) v(phi1b) v(phi2) v(phi2b) v(xclk.pdb) v(xclk.clkb)
+ v(xclk.clkg) v(xclk.n1) v(xclk.a1) v(xclk.a3) v(xclk.a4) v(xclk.n2) v(xclk.b1) v(xclk.c1a)
+ v(xclk.c1b) v(xclk.c1c) v(xclk.c1d) v(xclk.d1) v(xclk.e1a) v(xclk.e1b) v(xclk.e1c)
+ v(xclk.e1d) v(xclk.d2)
.endc
.end
