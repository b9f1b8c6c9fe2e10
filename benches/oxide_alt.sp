* Gate oxide stress at the absolute maximum

* The stress of oxide_sine.sp, with each input alternating between the ends of its absolute
* maximum range, 0 and 0.40 V a side, on successive samples. The input changes in the middle of
* each hold (20 ns + n x 25 ns), so every track starts with a full 0.40 V step between the input
* and the held node, opposite on the two sides.
.include benches/tb_noshold.sp

* inp starts at 0 V and inn at 0.40 V, the pulse swaps them for 25 ns every 50 ns
.param vcm=0.2 vid=-0.4 step=0.8 tstep=20n tw=24.9n tpp=50n

* 10 clock periods, all read by the post
.tran 10p 252n 0 20p
.control
run

* every node for the oxide post
write oxide_alt.raw
.endc
.end
