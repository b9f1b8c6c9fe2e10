* oxide_sine: gate-oxide and drain-source stress of every MOS in the macro (review R12), with a
* 1.2x full-scale 19.375 MHz input (0.18 V amplitude a side: 0.02 to 0.38 V), 2 periods of
* lead-in then 8. Every node is written to oxide_sine.raw; the post (noshold.oxide) flattens the
* run's netlist and prints the worst abs(VGS) or abs(VGD) over all devices and times (row oxide:
* <= 1.65 V) and the margin of the largest abs(VDS) under the supply (row vds: >= 0).
.include benches/tb_noshold.sp
.param amp=0.18 fin=19.375e6
.tran 10p 252n 0 20p
.control
run
write oxide_sine.raw
.endc
.end
