* Follower runs of the model

* A deck body. noshold/model_bench.py writes the signoff header and the cells before it, the two
* hold capacitor copies, and the .control part after it: the transfer at 41 levels, the
* restoring current at 17 output offsets, the hold capacitors' value, the output noise in hold, a
* small step of the gate and a kick of the output.
.include benches/tb_noshold.sp
.param amp=0 vid=0

* hold node pins
* Each hold node is pinned through a noiseless 1 mohm to a bench source, so that the follower sees
* a quiet, known gate in hold. The pins step by +5 mV and -5 mV at 4 ns for the time constant.
rhp xcore.hp hpf 1e-3 noisy=0
rhn xcore.hn hnf 1e-3 noisy=0
vhp hpf 0 dc {vcm} pulse({vcm} {vcm+5m} 4n 10p 10p 1 2)
vhn hnf 0 dc {vcm} pulse({vcm} {vcm-5m} 4n 10p 10p 1 2)

* output pins
* Each output can be forced through a noiseless resistor, open (1e15 ohm) but for the operating
* points of the restoring current, which set it to 1 mohm.
rfp outp fpf 1e15 noisy=0
rfn outn fnf 1e15 noisy=0
vfp fpf 0 dc 0.6
vfn fnf 0 dc 0.6

* output kicks
* Bench-only current pulses into the outputs, off but for the run that reads how much of a fast
* output step reaches the floating hold node.
ikp 0 outp dc 0 pulse(0 0 4n 5p 5p 10p 1 2)
ikn 0 outn dc 0 pulse(0 0 4n 5p 5p 10p 1 2)

* hold capacitor test current
* One amp of AC into each copy of a hold capacitor (written after this body) gives its value. A
* noiseless 1 Gohm gives each copy a DC path, 0.02 % of its reactance at 1 MHz.
icp 0 chkp dc 0 ac 0
icn 0 chkn dc 0 ac 0
rcp chkp 0 1e9 noisy=0
rcn chkn 0 1e9 noisy=0
