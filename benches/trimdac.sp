* Trim DAC step, range and DNL

* nsh_bias, nsh_trimdac and both followers of the pair, each into its 1 pF, at 27 C (the rows set
* the temperature) at each process corner and supply end. DC sources force the follower inputs,
* the hold nodes, at the 0.2 V common mode. All 32 codes are DC operating points, since the code
* steers static currents.

* the follower's schematic
* The bench includes it itself, since nsh_follower is not a listed cell now that the core is
* drawn (signoff would leave out the deck's copy of a listed cell).
.include ip/nsh_follower.sp
.param code=16 vd=0 ib=10u

* supplies, bias current, pd low
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vpd  pd 0 0

* hold nodes forced at the common mode
vhp  hp  0 {0.2+vd/2}
vhn  hn  0 {0.2-vd/2}

* trim code, bit k of {code}
vt4  t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3  t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2  t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1  t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0  t0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* bias, followers and DAC
xbias ibias pd vb vb_n vdd vss nsh_bias
xbfp  hp outp vdd vss vb nsh_follower
xbfn  hn outn vdd vss vb nsh_follower
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac

* the ADC's 1 pF on each output
clp  outp 0 1p
cln  outn 0 1p
.control

* output offset at each code
* The results live in the const plot, since each op makes a new plot and element assignments
* reach const.
let offs = vector(32)
let vp = 0
let vm = 0
let c = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let offs[c] = v(outp) - v(outn)
  let c = c + 1
end

* differential gain at code 16
* Taken from +-2 mV on the inputs, it refers the offsets to the input.
alterparam code = 16
alterparam vd = 0.002
reset
op
let vp[0] = v(outp) - v(outn)
alterparam vd = -0.002
reset
op
let vm[0] = v(outp) - v(outn)
let gain = (vp - vm)/0.004

* input-referred figures
* lsb_mv is abs(offset(31) - offset(0)) / 31. A code step up moves the input-referred offset down,
* since a bit at 1 sinks its units from outp's follower. range_mv is the smaller of the two half
* ranges from the middle, (offset(15) + offset(16)) / 2, to codes 0 and 31. dnl_15_16 is
* abs(offset(16) - offset(15)) / lsb - 1, in LSB. min_step_mv is the smallest of the 31 steps,
* taken in the sign of the whole range.
let offi = offs/gain
let lsb_s = (offi[31] - offi[0])/31*1e3
let lsb_mv = abs(lsb_s)
let mid = (offi[15] + offi[16])/2
let r0 = abs(offi[0] - mid)
let r31 = abs(offi[31] - mid)
let range_mv = min(r0, r31)*1e3
let dnl_15_16 = abs(offi[16] - offi[15])*1e3/lsb_mv - 1
let steps = (offi[1,31] - offi[0,30])*lsb_s/lsb_mv
let min_step_mv = vecmin(steps)*1e3
let gain_diff = gain

* report
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "dnl_15_16 = $&dnl_15_16"
echo "min_step_mv = $&min_step_mv"
echo "gain_diff = $&gain_diff"
.endc
.end
