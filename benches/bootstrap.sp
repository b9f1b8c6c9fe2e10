* Bootstrap switch on-resistance and boost ratio

* The whole macro, with static inputs at the ends of the range (inp 0.35 V, inn 0.05 V). Every
* figure comes from node voltages and bench currents, since the extracted core's devices can't be
* read.
.include benches/tb_noshold.sp
.param vid=0.3

* probe currents into the hold nodes
* Bench-only, the same on both sides, -50 uA then +50 uA inside the third track phase (about 54.4
* to 65 ns, the same as the second with static inputs) and zero in every hold. Each level lasts
* 4.7 ns and is read 50 ps before its end. The probe starts 2.8 ns after clk rises, since the
* switch gate rises up to 2.4 ns after it at ss_cold. The hold node settles within (Rs + Ron) CH, under
* 0.5 ns, but the follower's output follows with a tau of about 1 ns and pulls the hold node
* through the follower's gate-source capacitance for a few ns more.
ipp 0 xcore.hp pwl(0 0 54.8n 0 54.9n -50u 59.6n -50u 59.7n 50u 64.4n 50u 64.5n 0)
ipn 0 xcore.hn pwl(0 0 54.8n 0 54.9n -50u 59.6n -50u 59.7n 50u 64.4n 50u 64.5n 0)

* gates, hold nodes, inputs and supply
.save v(inp) v(inn) v(xcore.xswp.g) v(xcore.xswn.g) v(xcore.hp) v(xcore.hn) v(vdd)

* to 64.5 ns, the third falling edge of clk
.tran 10p 64.5n 0 20p
.control
run

* boost ratio at 33 ns
* k = (v(g) - v(vin)) / vdd halfway through the second track phase, with no probe current flowing.
meas tran gp find v(xcore.xswp.g) at=33n
meas tran gn find v(xcore.xswn.g) at=33n
meas tran vip find v(inp) at=33n
meas tran vin find v(inn) at=33n
meas tran vs find v(vdd) at=33n
let kp = (gp - vip)/vs
let kn = (gn - vin)/vs
let k_min = min(kp, kn)
let k_max = max(kp, kn)
echo "k_min = $&k_min"
echo "k_max = $&k_max"

* probe window in track
* The window lies inside the third track phase if gate p rises through vdd/2 before 54.8 ns and
* both gates stay boosted from 56.8 ns to the window's end.
let vh = vs/2
meas tran tr3 when v(xcore.xswp.g)=$&vh rise=3

* hold node against input pin
* The difference runs from the hold node to the input pin, so the 50 ohm source resistor lies
* outside it.
let dp = v(xcore.hp) - v(inp)
let dn = v(xcore.hn) - v(inn)
meas tran dp_lo find dp at=59.55n
meas tran dp_hi find dp at=64.35n
meas tran dn_lo find dn at=59.55n
meas tran dn_hi find dn at=64.35n
meas tran gp_min min v(xcore.xswp.g) from=56.8n to=64.5n
meas tran gn_min min v(xcore.xswn.g) from=56.8n to=64.5n

* on-resistance over the 100 uA step
* The two opposite levels cancel the switch's second-order nonlinearity.
let ronp = (dp_hi - dp_lo)/100e-6
let ronn = (dn_hi - dn_lo)/100e-6
let ron_ohm = max(ronp, ronn)
let low = min(gp_min - vip, gn_min - vin)/vs
echo "ron_p_ohm = $&ronp"
echo "ron_n_ohm = $&ronn"

* a gate that is not boosted all through the window reads no Ron
if tr3 > 50e-9 & tr3 < 54.8e-9 & low > 0.8
  echo "ron_ohm = $&ron_ohm"
else
  echo "bootstrap: probe window 54.8 to 64.5 ns not in track (gate rise $&tr3 s, least k $&low)"
end
.endc
.end
