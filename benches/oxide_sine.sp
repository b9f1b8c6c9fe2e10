* Gate oxide and drain-source stress

* Every MOS in the macro, with a 1.2x full-scale 19.375 MHz input (0.18 V amplitude a side, 0.02
* to 0.38 V). The post (noshold.oxide) flattens the run's netlist and prints the worst abs(VGS) or
* abs(VGD) over all devices and times, and the margin under the supply of the largest abs(VDS)
* of the devices of nsh_core.
.include benches/tb_noshold.sp

* 1.2x full scale
.param amp=0.18 fin=19.375e6

* 10 clock periods, all read by the post
.tran 10p 252n 0 20p
.control
run

* every node for the oxide post
write oxide_sine.raw
.endc
.end
