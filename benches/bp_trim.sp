* Trim code sweep of the bottom-plate variant

* The held differential output with both inputs at 0.2 V, for each of the 32 trim codes at one
* corner. Each code's run starts from the DC point in track, where S2 and the OTA's reset close
* the OTA's DC loop (in hold, CH blocks it and the DC point is open loop), and reads the first hold
* 0.3 ns before S3 opens. Input-referred, the held output is the offset, since the track-and-hold's
* gain is 1 within a fraction of a percent. Prints each code's offset, the mean step (offset(31) -
* offset(0))/31, the smaller half range from the middle of codes 15 and 16, and the smallest step
* in the sign of the range.
.include benches/tb_noshold_bp.sp
.save v(outp) v(outn) v(phih) v(vdd)

.control
let offs = vector(32)
let k = 0
let vh = 0

* one track and one hold a code
while k < 32
  alterparam code = $&k
  reset
  tran 20p 27n 0 20p
  let vh = 0.5*v(vdd)[0]
  meas tran tend when v(phih)=$&vh fall=1
  let tread = tend - 0.3e-9
  let vd = v(outp) - v(outn)
  meas tran vheld find vd at=$&tread
  let om = vheld*1e3
  let offs[k] = om
  echo "offset_mv_c$&k = $&om"
  let k = k + 1
end

* figures in mV
let lsb = (offs[31] - offs[0])/31
let mid = 0.5*(offs[15] + offs[16])
let lo = abs(mid - offs[0])
let hi = abs(offs[31] - mid)
let range = lo
if hi < lo
  let range = hi
end
let steps = offs[1,31] - offs[0,30]
let sgn = 1
if lsb < 0
  let sgn = -1
end
let least = vecmin(steps*sgn)
echo "lsb_mv = $&lsb"
echo "range_mv = $&range"
echo "min_step_mv = $&least"
echo "offset_mid_mv = $&mid"
.endc
.end
