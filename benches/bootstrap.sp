* bootstrap: the bootstrapped switch in track (the architecture's nsh_bootstrap budget), in the
* whole macro with static inputs at the ends of the range (inp 0.35 V, inn 0.05 V). Halfway
* through the second track phase (33 ns), for each side:
*   k = (v(g) - v(vin)) / vdd, the boosted gate-source voltage as a share of the supply
*       (rows boost_k_min >= 0.85 and boost_k_max <= 0.90);
*   Ron = 1 / gds of the switch xm1 (VDS about 0 in track), body effect included (row ron: <= 100 ohm).
.include benches/tb_noshold.sp
.param vid=0.3
.save v(inp) v(inn) v(xdut.xcore.xswp.g) v(xdut.xcore.xswn.g) v(vdd)
+ @n.xdut.xcore.xswp.xm1.nsg13_lv_nmos[gds] @n.xdut.xcore.xswn.xm1.nsg13_lv_nmos[gds]
.tran 10p 35n 0 20p
.control
run
meas tran gp find v(xdut.xcore.xswp.g) at=33n
meas tran gn find v(xdut.xcore.xswn.g) at=33n
meas tran vip find v(inp) at=33n
meas tran vin find v(inn) at=33n
meas tran vs find v(vdd) at=33n
meas tran gdsp find @n.xdut.xcore.xswp.xm1.nsg13_lv_nmos[gds] at=33n
meas tran gdsn find @n.xdut.xcore.xswn.xm1.nsg13_lv_nmos[gds] at=33n
let kp = (gp - vip)/vs
let kn = (gn - vin)/vs
let k_min = min(kp, kn)
let k_max = max(kp, kn)
let ron_ohm = max(1/gdsp, 1/gdsn)
echo "k_min = $&k_min"
echo "k_max = $&k_max"
echo "ron_ohm = $&ron_ohm"
.endc
.end
