* Sampled noise estimate

* An estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent
* in transient. The clocked circuit is taken apart into its two states, each analysed at a DC
* operating point, and the post (python3 -m noshold.noise) reads the files that this deck writes
* and adds the two parts in power, rms differential at the outputs.
* In track, .noise of v(hp, hn) with the switch gates held at their boosted level, integrated from
* 1 Hz, is the sample that freezes at the hold edge. The post compares it with 2kT/C of the hold
* nodes and multiplies it by the square of the follower gain from an AC analysis at the same
* operating point.
* In hold, with the switches off, .noise of v(outp, outn) is the followers', bias's and trim DAC's
* noise into the ADC's 1 pF.
* Inputs at common mode (vid = 0, no sine). Everything below the .include is bench-only.
.include benches/tb_noshold.sp
.param amp=0 vid=0

* switch gate sources
* DC sources on the switch gate nodes stand in for the bootstrap loop, whose own noise on the gate
* this estimate does not model. rgp and rgn are noiseless, 1e15 ohm (open) in the transient and in
* hold, 1 mohm in track.
rgp xcore.xswp.g gpf 1e15 noisy=0
rgn xcore.xswn.g gnf 1e15 noisy=0
vgp gpf 0 dc 0
vgn gnf 0 dc 0

* hold node pins
* They pin the hold nodes at the input level for one operating point, to read the leakage current
* into them. A PMOS follower's gate leakage pulls an unpinned hold node to about 0.6 V at DC, a
* level it never reaches in 12.5 ns of hold.
rhp xcore.hp hpf 1e15 noisy=0
rhn xcore.hn hnf 1e15 noisy=0
vhp hpf 0 dc {vcm}
vhn hnf 0 dc {vcm}

* leakage compensation
* Noiseless DC current sources take that leakage current out of the hold nodes, so that the DC
* point of hold has the hold nodes at the sampled level while their small-signal admittance stays
* the circuit's own. With an AC value they also measure that admittance, the leakage conductance G
* and capacitance C, whose corner is G / (2 pi C).
ihp 0 xcore.hp dc 0 ac 0
ihn 0 xcore.hn dc 0 ac 0

* poly resistor check
* A stand-alone rppd, of the bias filter resistor's kind, with 1 uA. The post compares its .noise
* with 4kTR, since the tool notes warn that poly resistors may be silent in .noise.
xrchk rchk 0 0 rppd w=0.5u l=75u
ichk 0 rchk dc 1u ac 0

* No .save line, since a .save list leaves ngspice's noise analysis with no data to save.
.control
set filetype=ascii

* transient, the boosted gate level in track
* Measures go to noise_meas.log, not to the log that signoff reads figures from. The DC point is
* the hold state, with the boost capacitors charged. The second track phase runs from each gate's
* second rise to its second fall, the hold edge, both read off the simulated gates.
tran 20p 42n 0 20p
let vh = 0.5*v(vdd)[0]
meas tran trp when v(xcore.xswp.g)=$&vh rise=2 >> noise_meas.log
meas tran tfp when v(xcore.xswp.g)=$&vh fall=2 >> noise_meas.log
meas tran trn when v(xcore.xswn.g)=$&vh rise=2 >> noise_meas.log
meas tran tfn when v(xcore.xswn.g)=$&vh fall=2 >> noise_meas.log

* the gate level over the 6 ns before the hold edge, 0.5 ns clear of its fall through vdd/2
let tap = tfp - 6.5n
let tbp = tfp - 0.5n
let tan = tfn - 6.5n
let tbn = tfn - 0.5n
meas tran vgp_tr avg v(xcore.xswp.g) from=$&tap to=$&tbp >> noise_meas.log
meas tran vgn_tr avg v(xcore.xswn.g) from=$&tan to=$&tbn >> noise_meas.log
meas tran gpmin_tr min v(xcore.xswp.g) from=$&tap to=$&tbp >> noise_meas.log
meas tran gnmin_tr min v(xcore.xswn.g) from=$&tan to=$&tbn >> noise_meas.log

* time base for the post
let vdd_tr = vh*2
echo "vdd $&vdd_tr" > noise_op.txt
echo "gate_rise_p_s $&trp" >> noise_op.txt
echo "gate_fall_p_s $&tfp" >> noise_op.txt
echo "gate_rise_n_s $&trn" >> noise_op.txt
echo "gate_fall_n_s $&tfn" >> noise_op.txt

* gate levels in track
* They go into variables (set), which outlive the analysis's plot.
set vgptr = $&vgp_tr
set vgntr = $&vgn_tr
echo "gate_track_p_v $&vgp_tr" >> noise_op.txt
echo "gate_track_n_v $&vgn_tr" >> noise_op.txt
echo "gate_min_track_p_v $&gpmin_tr" >> noise_op.txt
echo "gate_min_track_n_v $&gnmin_tr" >> noise_op.txt

* hold, leakage into the pinned hold nodes
* vck's DC value is its first level, vdd, so clk is low and the switches are off.
alter rhp = 1e-3
alter rhn = 1e-3
op
let ilp = i(vhp)
let iln = i(vhn)
set ilp = $&ilp
set iln = $&iln
echo "hold_leak_p_a $&ilp" >> noise_op.txt
echo "hold_leak_n_a $&iln" >> noise_op.txt

* leakage compensated, pins open
alter @ihp[dc] = -ilp
alter @ihn[dc] = -iln
alter rhp = 1e15
alter rhn = 1e15
op
let dhp = v(inp) - v(xcore.hp)
let dhn = v(inn) - v(xcore.hn)
set dhp = $&dhp
set dhn = $&dhn

* admittance of each hold node
* 1 A injected gives Y = 1/v = G + j 2 pi f C, with G read at 1 Hz and C at 1 kHz.
alter @ihp[acmag] = 1
ac dec 1 1 1k
let yp = 1/v(xcore.hp)
let gp_s = real(yp[0])
let cp_f = imag(yp[3])/(2*pi*real(frequency[3]))
set gps = $&gp_s
set cpf = $&cp_f
alter @ihp[acmag] = 0
alter @ihn[acmag] = 1
ac dec 1 1 1k
let yn = 1/v(xcore.hn)
let gn_s = real(yn[0])
let cn_f = imag(yn[3])/(2*pi*real(frequency[3]))
set gns = $&gn_s
set cnf = $&cn_f
alter @ihn[acmag] = 0
echo "hold_g_p_s $gps" >> noise_op.txt
echo "hold_c_p_f $cpf" >> noise_op.txt
echo "hold_g_n_s $gns" >> noise_op.txt
echo "hold_c_n_f $cnf" >> noise_op.txt

* further compensation steps, four of them
* The compensated hold node misses the pinned level, by up to 4 mV in the extracted core, whose
* follower puts 54 devices on the hold node. Each step adds the remaining offset times the node's
* conductance to the compensation current.
let ihpc0 = -$ilp
let ihnc0 = -$iln
set ihpc = $&ihpc0
set ihnc = $&ihnc0
repeat 4
op
let ihpc1 = $ihpc + $gps*(v(inp) - v(xcore.hp))
let ihnc1 = $ihnc + $gns*(v(inn) - v(xcore.hn))
set ihpc = $&ihpc1
set ihnc = $&ihnc1
alter @ihp[dc] = $ihpc
alter @ihn[dc] = $ihnc
end
op

* hold operating point for the post
let hp0 = v(xcore.hp)
let hn0 = v(xcore.hn)
let gp0 = v(xcore.xswp.g)
let gn0 = v(xcore.xswn.g)
let inp0 = v(inp)
let inn0 = v(inn)
let op0 = v(outp)
let on0 = v(outn)
echo "hold_hp_v $&hp0" >> noise_op.txt
echo "hold_hn_v $&hn0" >> noise_op.txt
echo "hold_gate_p_v $&gp0" >> noise_op.txt
echo "hold_gate_n_v $&gn0" >> noise_op.txt
echo "hold_inp_v $&inp0" >> noise_op.txt
echo "hold_inn_v $&inn0" >> noise_op.txt
echo "hold_outp_v $&op0" >> noise_op.txt
echo "hold_outn_v $&on0" >> noise_op.txt

* hold noise from ten times the leakage corner
* Integrated from ten times the larger side's corner G / (2 pi C) to 100 GHz, so that the frozen
* sample, the off switch's kT/C below that corner, is not counted a second time.
let fcp = $gps/(2*pi*$cpf)
let fcn = $gns/(2*pi*$cnf)
let fc = fcp
if fcn > fcp
  let fc = fcn
end
let flo = 10*fc
set flo = $&flo
echo "hold_noise_from_hz $flo" >> noise_op.txt
* .noise needs an AC value on its input source (the input-referred figure is not used)
alter @vip[acmag] = 1
noise v(outp,outn) vip dec 20 $flo 100G 1
write noise_hold.raw

* track, gates at the boosted level
* vck's first level, its DC value, becomes 0, so clk is high. The leakage compensation comes out,
* since the switch drives the hold node, and the gate sources connect at the transient's level.
alter @vck[pulse] = [ 0 0 2n 100p 100p 12.4n 25n ]
alter @ihp[dc] = 0
alter @ihn[dc] = 0
alter vgp dc = $vgptr
alter vgn dc = $vgntr
alter rgp = 1e-3
alter rgn = 1e-3
op

* track operating point for the post
let hp1 = v(xcore.hp)
let hn1 = v(xcore.hn)
let gp1 = v(xcore.xswp.g)
let gn1 = v(xcore.xswn.g)
let clk1 = v(clk)
let op1 = v(outp)
let on1 = v(outn)
echo "track_hp_v $&hp1" >> noise_op.txt
echo "track_hn_v $&hn1" >> noise_op.txt
echo "track_gate_p_v $&gp1" >> noise_op.txt
echo "track_gate_n_v $&gn1" >> noise_op.txt
echo "track_clk_v $&clk1" >> noise_op.txt
echo "track_outp_v $&op1" >> noise_op.txt
echo "track_outn_v $&on1" >> noise_op.txt

* follower gain and track bandwidth
* A differential AC input gives the follower gain, outputs over hold nodes at 1 kHz, and the hold
* nodes' bandwidth in track. A switch that is off would show the leakage corner instead.
alter @vip[acmag] = 0.5
alter @vim[acmag] = 0.5
alter @vim[acphase] = 180
ac dec 20 1k 100G
let hd = mag(v(xcore.hp) - v(xcore.hn))
let od = mag(v(outp) - v(outn))
let id = mag(v(inp) - v(inn))
let gain = od[0]/hd[0]
let node_in = hd[0]/id[0]
let h3 = hd[0]/sqrt(2)
meas ac track_bw when hd=$&h3 fall=1 >> noise_meas.log
echo "track_follower_gain $&gain" >> noise_op.txt
echo "track_node_over_input $&node_in" >> noise_op.txt
echo "track_bw_hz $&track_bw" >> noise_op.txt
alter @vim[acmag] = 0
alter @vip[acmag] = 1

* series-resistance corner of the hold nodes
* The track noise's upper limit lies a decade below the corner of the hold capacitors' series
* resistance (cap_cmim's 55 mohm), read as f |X| / R of each hold node's impedance with 1 A
* injected at 100 GHz in track. Above that corner the resistor's noise, which the hold does not
* keep, adds without limit on hp and hn.
alter @vip[acmag] = 0
alter @ihp[acmag] = 1
ac lin 1 100G 100G
let zp = v(xcore.hp)
let frp = real(frequency)*abs(imag(zp))/real(zp)
set frp = $&frp
alter @ihp[acmag] = 0
alter @ihn[acmag] = 1
ac lin 1 100G 100G
let zn = v(xcore.hn)
let frn = real(frequency)*abs(imag(zn))/real(zn)
set frn = $&frn
alter @ihn[acmag] = 0
echo "track_series_corner_p_hz $frp" >> noise_op.txt
echo "track_series_corner_n_hz $frn" >> noise_op.txt

* track noise up to the limit
* The same integral at a third and at three times the limit shows how little the figure depends
* on it.
let flim = $frp/10
if $frn < $frp
  let flim = $frn/10
end
let flo3 = flim/3
let fhi3 = flim*3
set flim = $&flim
set flo3 = $&flo3
set fhi3 = $&fhi3
echo "track_noise_to_hz $flim" >> noise_op.txt
alter @vip[acmag] = 1
noise v(xcore.hp,xcore.hn) vip dec 20 1 $flim 1
write noise_track.raw
noise v(xcore.hp,xcore.hn) vip dec 20 1 $flo3
write noise_track_third.raw
noise v(xcore.hp,xcore.hn) vip dec 20 1 $fhi3
write noise_track_three.raw

* poly resistor noise
* 4kTR is expected, thermal, since its 1/f noise is negligible at 1 MHz.
alter @ichk[acmag] = 1
op
let rchk_ohm = v(rchk)/1u
echo "rppd_ohm $&rchk_ohm" >> noise_op.txt
noise v(rchk) ichk lin 2 1e6 2e6
setplot previous
let s0 = onoise_spectrum[0]
echo "rppd_noise_v_rthz $&s0" >> noise_op.txt

* end marker, the deck ran to the end
echo "end 1" >> noise_op.txt
.endc
.end
