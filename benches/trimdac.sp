* trimdac: the trim DAC's step, range and DNL (review R9), input-referred, at 27 C (the rows set
* the temperature) at each process corner and supply end.
* nsh_bias, nsh_trimdac and both followers of the pair, each into its 1 pF; the follower inputs
* (the hold nodes) are forced by DC sources at the 0.2 V common mode. All 32 codes by DC operating
* points (the code steers static currents). Input-referred: divided by the pair's differential
* gain, taken from +-2 mV on the inputs at code 16.
*   lsb_mv   = abs(offset(31) - offset(0)) / 31   (row trim_lsb: 0.45 to 0.6 mV); a code step up
*              moves the input-referred offset down (bit = 1 sinks a unit from outp's follower)
*   range_mv = the smaller of the two half ranges from the middle (offset(15) + offset(16))/2
*              to codes 0 and 31                   (row trim_range: >= 6.75 mV)
*   dnl_15_16 = abs(offset(16) - offset(15)) / lsb - 1, in LSB (row trim_dnl: abs <= 0.3)
*   min_step_mv = the smallest of the 31 steps, taken in the sign of the whole range
*              (row trim_monotonic: > 0)
* The bench includes the follower's schematic itself: once the core is drawn, nsh_follower is no
* listed cell (signoff leaves this copy out while it is one).
.include ip/nsh_follower.sp
.param code=16 vd=0 ib=10u
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vhp  hp  0 {0.2+vd/2}
vhn  hn  0 {0.2-vd/2}
vt4  t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3  t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2  t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1  t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0  t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
xbias ibias vb vb_n vdd vss nsh_bias
xbfp  hp outp vdd vss vb nsh_follower
xbfn  hn outn vdd vss vb nsh_follower
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac
clp  outp 0 1p
cln  outn 0 1p
.control
* results live in the const plot (each op makes a new plot; element assignments reach const)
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
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "dnl_15_16 = $&dnl_15_16"
echo "min_step_mv = $&min_step_mv"
echo "gain_diff = $&gain_diff"
.endc
.end
