* clockgen: non-overlap of the two phases where it matters (review R11), in the whole macro.
* Inputs static at the ends of the range (inp 0.35 V, inn 0.05 V). For the second hold edge:
*   t_off = the later of the two switch gates falling below vin + VT (VT of the switch xm1 itself,
*           body effect included, read from the model in track);
*   t_on  = the earlier of phi2 rising through VT of mcb and phi2b falling through vdd - abs(VT)
*           of mct (the two devices that recharge the boost capacitor);
* gap_ns = t_on - t_off (row clockgen_gap: >= 0.1 ns at every corner); phi1_high_ns = width of
* phi1 above vdd/2 in the second period (row phi1_high: >= 11 ns).
.include benches/tb_noshold.sp
.param vid=0.3
.save v(inp) v(inn) v(xdut.xcore.xswp.g) v(xdut.xcore.xswn.g) v(xdut.phi1) v(xdut.phi2) v(xdut.phi2b)
+ @n.xdut.xcore.xswp.xm1.nsg13_lv_nmos[vth] @n.xdut.xcore.xswn.xm1.nsg13_lv_nmos[vth]
+ @n.xdut.xcore.xswp.xmcb.nsg13_lv_nmos[vth] @n.xdut.xcore.xswp.xmct.nsg13_lv_pmos[vth]
.tran 10p 55n 0 20p
.control
run
* VT in track, halfway through the second track phase (27 to 39 ns)
meas tran vtp find @n.xdut.xcore.xswp.xm1.nsg13_lv_nmos[vth] at=33n
meas tran vtn find @n.xdut.xcore.xswn.xm1.nsg13_lv_nmos[vth] at=33n
meas tran vinp find v(inp) at=33n
meas tran vinn find v(inn) at=33n
meas tran vtcb find @n.xdut.xcore.xswp.xmcb.nsg13_lv_nmos[vth] at=33n
meas tran vtct find @n.xdut.xcore.xswp.xmct.nsg13_lv_pmos[vth] at=33n
meas tran vdd_v find v(xdut.phi2b) at=33n
let thp = vinp + vtp
let thn = vinn + vtn
let th2 = abs(vtcb)
let th2b = vdd_v - abs(vtct)
let half = vdd_v/2
meas tran tgp when v(xdut.xcore.xswp.g)=$&thp fall=2
meas tran tgn when v(xdut.xcore.xswn.g)=$&thn fall=2
meas tran tp2 when v(xdut.phi2)=$&th2 rise=2
meas tran tp2b when v(xdut.phi2b)=$&th2b fall=2
meas tran tp1r when v(xdut.phi1)=$&half rise=2
meas tran tp1f when v(xdut.phi1)=$&half fall=2
let toff = max(tgp, tgn)
let ton = min(tp2, tp2b)
let gap_ns = (ton - toff)*1e9
let phi1_high_ns = (tp1f - tp1r)*1e9
echo "gap_ns = $&gap_ns"
echo "phi1_high_ns = $&phi1_high_ns"
.endc
.end
