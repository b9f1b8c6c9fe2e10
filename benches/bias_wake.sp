* Bias wake-up from power-down

* nsh_bias with its loads as in the macro: vb on both follower sources (each follower's input, the
* hold node, forced at the 0.2 V common mode, its output into the ADC's 1 pF), vb_n on the trim
* DAC at code 0. pd is high from the start, so the DC point is a long power-down, and falls at
* 50 ns. The figure is the time from pd's fall through vdd/2 until vb stays within 5 mV of its
* final value and the DAC diode's current within 2 % of its own, the later of the two. The final
* values are the operating point with pd low.

* the follower's and the DAC's schematics
* The bench includes them itself, since neither is a listed cell of signoff/nsh_bias.toml.
.include ip/nsh_follower.sp
.include ip/nsh_trimdac.sp
.param pd_high=1 pd_fall=50n ib=10u

* supplies, bias current, pd high then falling
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vpd  pd 0 pulse({pd_high*vdd} 0 {pd_fall} 100p 100p 1 2)

* hold nodes forced at the common mode, trim code 0
vhp  hp 0 0.2
vhn  hn 0 0.2
vt   t0 0 0

* bias, followers and DAC
xbias ibias pd vb vb_n vdd vss nsh_bias
xbfp  hp outp vdd vss vb nsh_follower
xbfn  hn outn vdd vss vb nsh_follower
xdac  t0 t0 t0 t0 t0 outp outn vb_n vdd vss nsh_trimdac

* the ADC's 1 pF on each output
clp  outp 0 1p
cln  outn 0 1p

* the macro's lines to the core and the DAC, as benches/macro_wires.sp estimates them
cwvb  vb   vss 30f
cwvbn vb_n vss 5f

* replica of the DAC diode xmdn
* The diode's current comes from a bench-only replica with its model and size, drain and gate on
* a copy of vb_n, since a device inside the extracted cell can't be read. vrdn carries its current.
erdn rdnd 0 vb_n 0 1
vrdn rdnd rdn 0
xrdn rdn rdn 0 0 sg13_lv_nmos w=6u l=16u ng=12 as=2.04p ad=1.14p ps=20.16u pd=10.56u

.save v(pd) v(vb) v(vb_n) i(vrdn)
.control

* final values, the operating point with pd low
* Kept in the const plot, which the transient's plot reads through.
let final = vector(2)
alterparam pd_high = 0
reset
op
let final[0] = v(vb)
let final[1] = i(vrdn)

* from power-down, pd falling at 50 ns
alterparam pd_high = 1
reset
tran 1n 1.25u 0 5n

* errors against the final values
let vb_final = final[0]
let id_final = final[1]
let vb_error = abs(v(vb) - vb_final)
let id_error = abs(i(vrdn) - id_final)/abs(id_final)
meas tran pd_level find v(pd) at=0
let half = pd_level/2
meas tran t_pd when v(pd)=$&half fall=1
meas tran vb_end find vb_error at=1.25u
meas tran id_end find id_error at=1.25u

* last exit from each tolerance
* A record that ends outside a tolerance gives the record's length after the fall, a lower
* bound that fails the row.
meas tran t_vb when vb_error=0.005 cross=last
meas tran t_id when id_error=0.02 cross=last
let t_last = max(t_vb, t_id)
if vb_end > 0.005
  let t_last = 1.25u
  echo "vb not settled within the record"
end
if id_end > 0.02
  let t_last = 1.25u
  echo "DAC diode current not settled within the record"
end

* report
let bias_wake_us = (t_last - t_pd)*1e6
let vb_wake_us = (t_vb - t_pd)*1e6
let id_wake_us = (t_id - t_pd)*1e6
let vb_final_v = vb_final
let id_final_ua = id_final*1e6
echo "bias_wake_us = $&bias_wake_us"
echo "vb_wake_us = $&vb_wake_us"
echo "id_wake_us = $&id_wake_us"
echo "vb_final_v = $&vb_final_v"
echo "id_final_ua = $&id_final_ua"
.endc
.end
