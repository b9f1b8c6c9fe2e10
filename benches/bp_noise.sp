* Sampled noise estimate of the bottom-plate variant

* An estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent
* in transient. The clocked circuit is taken apart into its two states, each analysed at a DC
* operating point. The post (python3 -m noshold.bp_noise) reads the two files that this deck
* writes, adds the two parts in power and prints each block's share, rms differential at the
* outputs.
* In track, .noise of the charge that S2 freezes on the bottom plates, as the output voltage that
* the flip-around gives it: (tp - bp) - (tn - bn) - kp (bp - bn), kp the bottom plate's own
* capacitance over CH. The switches, the source resistors, vcmi and the OTA's reset make it.
* In hold, .noise of v(outp, outn) with S3 on: the OTA, S3, the bias lines and the trim DAC in
* closed loop, which the ADC samples at the end of hold, integrated from 1 MHz, 1/40 of the clock.
* Below that lies drift over many samples: the off S2's leakage noise would integrate on CH for
* seconds in a .noise, where the circuit resets it every period, and the OTA's flicker there reads
* as a slowly moving offset. The closed loop's white noise below 1 MHz is under 1 % of its power.
* Inputs at common mode (vid = 0, no sine). Everything below the .include is bench-only.
.include benches/tb_noshold_bp.sp
.param amp=0 vid=0

* bottom plate's own capacitance over CH
* 1/beta - 1, beta from the loop bench at tt (0.915): the OTA's input gates, S2's junction and the
* wiring, about 0.74 pF against 8 pF. The share CH/(CH + Cin) reads 0.915 flat from 1 MHz to
* 100 MHz; below, the folding nodes' swing through the pair's gate-drain capacitance adds Miller
* capacitance (0.826 at 1 kHz), which is signal, not the charge that S2 freezes. The deck keeps the
* typical value at every corner.
.param kp=0.093

* switch gate pins
* Noiseless resistors to DC sources stand in for the boost loops, whose floating capacitors have
* no DC point: 1e15 ohm (open) in the transient, 1 mohm in the state where the switch is on. The
* sources take the boosted level that the transient measures.
rg1p xcore.xs1p.g g1pf 1e15 noisy=0
rg1n xcore.xs1n.g g1nf 1e15 noisy=0
rg3p xcore.xs3p.g g3pf 1e15 noisy=0
rg3n xcore.xs3n.g g3nf 1e15 noisy=0
vg1p g1pf 0 dc 0
vg1n g1nf 0 dc 0
vg3p g3pf 0 dc 0
vg3n g3nf 0 dc 0

* DC path across each CH
* In hold CH blocks the OTA's DC feedback, so its DC point would be open loop. A noiseless 1 Gohm
* in series with the charge's own voltage (vin_cm - vcmi, 0.15 V) closes it below 30 Hz and
* leaves the loop alone above.
rdcp xcore.tp dcp 1e9 noisy=0
rdcn xcore.tn dcn 1e9 noisy=0
vdcp dcp bp dc 0.15
vdcn dcn bn dc 0.15

* the frozen charge as an output voltage
edq nq 0 vol='v(xcore.tp) - v(bp) - v(xcore.tn) + v(bn) - kp*(v(bp) - v(bn))'

* No .save line, since a .save list leaves ngspice's noise analysis with no data to save.
.control
set filetype=ascii

* boosted gate levels from a transient
* The DC point is the track state. Track runs 0 to 12.5 ns and 25 to 37.5 ns, hold 12.5 to 25 ns.
tran 20p 37n 0 20p
meas tran g1p avg v(xcore.xs1p.g) from=30n to=36n
meas tran g1n avg v(xcore.xs1n.g) from=30n to=36n
meas tran g3p avg v(xcore.xs3p.g) from=16n to=24n
meas tran g3n avg v(xcore.xs3n.g) from=16n to=24n
set g1p = $&g1p
set g1n = $&g1n
set g3p = $&g3p
set g3n = $&g3n
let vsup = v(vdd)[0]
set vsup = $&vsup
echo "boosted gates: S1 $g1p $g1n V in track, S3 $g3p $g3n V in hold"

* .noise needs an AC value on its input source (the input-referred figure is not used)
alter @vip[acmag] = 1

* track: S1 gates pinned at their level, clk high
alter vg1p dc = $g1p
alter vg1n dc = $g1n
alter rg1p = 1e-3
alter rg1n = 1e-3
noise v(nq) vip dec 10 1 1e11 1
write bp_noise_track.raw

* hold: S1 gates free (their discharge holds them at vss), S3 gates pinned, clk low
* The clock source's DC value, vdd, puts clk low.
alter rg1p = 1e15
alter rg1n = 1e15
alter vg3p dc = $g3p
alter vg3n dc = $g3n
alter rg3p = 1e-3
alter rg3n = 1e-3
alter vck dc = $vsup
noise v(outp, outn) vip dec 10 1e6 1e11 1
write bp_noise_hold.raw
.endc
.end
