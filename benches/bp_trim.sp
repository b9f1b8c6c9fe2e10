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
op
let vsx = v(vdd)
set vsup = $&vsx

* one track and one hold a code
* The code's bits go onto the trim sources by alter, not by alterparam and reset: each run's
* operating point then starts from the last one, where a fresh start failed to converge for some
* codes (the boost capacitors of the bootstrapped switches float at DC).
while k < 32
  let b4 = $vsup*(floor(k/16) - 2*floor(k/32))
  let b3 = $vsup*(floor(k/8) - 2*floor(k/16))
  let b2 = $vsup*(floor(k/4) - 2*floor(k/8))
  let b1 = $vsup*(floor(k/2) - 2*floor(k/4))
  let b0 = $vsup*(k - 2*floor(k/2))
  alter vt4 dc = $&b4
  alter vt3 dc = $&b3
  alter vt2 dc = $&b2
  alter vt1 dc = $&b1
  alter vt0 dc = $&b0
  tran 20p 27n 0 20p
  let vh = 0.5*$vsup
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
