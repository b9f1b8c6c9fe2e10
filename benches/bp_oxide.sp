* Gate oxide stress of the bottom-plate variant

* Every MOS in the macro, S3's boost included, with a 1.2x full-scale 19.375 MHz input (0.18 V
* amplitude a side, 0.02 to 0.38 V). The post (noshold.oxide) flattens the run's netlist and
* prints the worst abs(VGS) or abs(VGD) over all devices and times.
.include benches/tb_noshold_bp.sp

* 1.2x full scale
.param amp=0.18 fin=19.375e6

* 10 clock periods, all read by the post
.tran 10p 250n 0 20p
.control
run

* every node for the oxide post
write bp_oxide.raw
.endc
.end
