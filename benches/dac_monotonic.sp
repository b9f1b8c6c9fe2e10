* Trim DAC steps of the differential output current

* The DAC with vb_n from the bias block's schematic (10 uA drawn out of ibias, pd low). DC sources
* hold outp and outn at the followers' output level in hold, 0.63 V (the operating point of
* benches/trimdac.sp at tt: 0.626 to 0.634 V over the codes). All 32 codes are DC operating
* points, since the code steers static currents.

* the bias block's schematic
* The deck includes it itself, since nsh_bias is not a cell of this configuration.
.include ip/nsh_bias.sp
.param code=0 ib=10u vout=0.63

* supplies, bias current, pd low
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vpd  pd 0 0

* outputs held at the followers' output level
vop  outp 0 {vout}
von  outn 0 {vout}

* trim code, bit k of {code}
vt4  t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3  t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2  t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1  t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0  t0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* bias and DAC
xbias ibias pd vb vb_n vdd vss nsh_bias
xdac  t4 t3 t2 t1 t0 outp outn vb_n vdd vss nsh_trimdac
.control

* differential output current at each code
* A source's current is positive into its plus node, so the units that sink from outp make i(vop)
* negative, and idiff falls as the code rises. The results live in the const plot, since each op
* makes a new plot and element assignments reach const.
let idiff = vector(32)
let c = 0
while c < 32
  alterparam code = $&c
  reset
  op
  let idiff[c] = i(vop) - i(von)
  let c = c + 1
end

* steps in the sign of the whole range
* min_step_ua is the smallest of the 31 steps idiff(c+1) - idiff(c), each multiplied by the sign
* of idiff(31) - idiff(0); a step against the range is negative. lsb_ua is the mean step.
let span = idiff[31] - idiff[0]
let sense = span/abs(span)
let steps = (idiff[1,31] - idiff[0,30])*sense
let min_step_ua = vecmin(steps)*1e6
let lsb_ua = abs(span)/31*1e6
let step_15_16_ua = steps[15]*1e6

* report
echo "min_step_ua = $&min_step_ua"
echo "lsb_ua = $&lsb_ua"
echo "step_15_16_ua = $&step_15_16_ua"
.endc
.end
