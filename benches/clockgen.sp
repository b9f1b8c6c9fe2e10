* Clock phase non-overlap

* The whole macro, with static inputs at the ends of the range (inp 0.35 V, inn 0.05 V), read at
* the second hold edge. The switches are off once the later of the two switch gates falls below
* vin + VT, with VT of the switch xm1 at its input level in track, body effect included. The boost
* capacitor's recharge starts with the earlier of phi2 rising through VT of mcb and phi2b falling
* through vdd - abs(VT) of mct. The gap runs from the first to the second.
.include benches/tb_noshold.sp
.param vid=0.3

* replica devices
* Each has the model and size of its device, its terminals on voltage-controlled sources that copy
* the device's nodes, so it carries the device's bias at every instant and loads nothing. The
* thresholds come from them since the extracted core's devices can't be read.

* replica of xm1, side p (drain hold node, gate g, source vin, body vss)
xrm1p rm1pd rm1pg rm1ps 0 sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
erm1pd rm1pd 0 xcore.hp 0 1
erm1pg rm1pg 0 xcore.xswp.g 0 1
erm1ps rm1ps 0 inp 0 1

* replica of xm1, side n
xrm1n rm1nd rm1ng rm1ns 0 sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
erm1nd rm1nd 0 xcore.hn 0 1
erm1ng rm1ng 0 xcore.xswn.g 0 1
erm1ns rm1ns 0 inn 0 1

* replica of mcb, side p (drain cb, gate phi2, source and body vss)
xrmcb rmcbd rmcbg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ermcbd rmcbd 0 xcore.xswp.cb 0 1
ermcbg rmcbg 0 phi2 0 1

* replica of mct, side p (drain vdd, gate phi2b, source and well ct)
xrmct rmctd rmctg rmcts rmcts sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ermctd rmctd 0 vdd 0 1
ermctg rmctg 0 phi2b 0 1
ermcts rmcts 0 xcore.xswp.ct 0 1

* gates, phases and replica thresholds
.save v(inp) v(inn) v(xcore.xswp.g) v(xcore.xswn.g) v(phi1) v(phi2) v(phi2b)
+ @n.xrm1p.nsg13_lv_nmos[vth] @n.xrm1n.nsg13_lv_nmos[vth]
+ @n.xrmcb.nsg13_lv_nmos[vth] @n.xrmct.nsg13_lv_pmos[vth]
.tran 10p 55n 0 20p
.control
run

* VT in track at 33 ns
* VT is read halfway through the second track phase (27 to 39 ns). The supply is read as phi2b's
* level, high in track, since v(vdd) is not saved.
meas tran vtp find @n.xrm1p.nsg13_lv_nmos[vth] at=33n
meas tran vtn find @n.xrm1n.nsg13_lv_nmos[vth] at=33n
meas tran vinp find v(inp) at=33n
meas tran vinn find v(inn) at=33n
meas tran vtcb find @n.xrmcb.nsg13_lv_nmos[vth] at=33n
meas tran vtct find @n.xrmct.nsg13_lv_pmos[vth] at=33n
meas tran vdd_v find v(phi2b) at=33n

* crossing levels
let thp = vinp + vtp
let thn = vinn + vtn
let th2 = abs(vtcb)
let th2b = vdd_v - abs(vtct)
let half = vdd_v/2

* crossings in the second period
meas tran tgp when v(xcore.xswp.g)=$&thp fall=2
meas tran tgn when v(xcore.xswn.g)=$&thn fall=2
meas tran tp2 when v(phi2)=$&th2 rise=2
meas tran tp2b when v(phi2b)=$&th2b fall=2
meas tran tp1r when v(phi1)=$&half rise=2
meas tran tp1f when v(phi1)=$&half fall=2

* gap and track width
* phi1_high_ns is the width of phi1 above vdd/2 in the second period.
let toff = max(tgp, tgn)
let ton = min(tp2, tp2b)
let gap_ns = (ton - toff)*1e9
let phi1_high_ns = (tp1f - tp1r)*1e9
echo "gap_ns = $&gap_ns"
echo "phi1_high_ns = $&phi1_high_ns"
.endc
.end
