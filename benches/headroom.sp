* headroom: follower headroom (review R1), nsh_bias and one nsh_follower into the ADC's 1 pF.
* DC sweep of the follower input over the full-scale range per side, 0.05 to 0.35 V, with the bench
* current 20 % high (12 uA). Prints the smallest margin VSD - VDSsat of the current source mcs over
* the sweep (row headroom: >= 30 mV at every corner) and the largest VSG of the follower.
* The second follower of the pair loads vb as in the macro.
* The bench includes the follower's schematic itself: once the core is drawn, nsh_follower is no
* listed cell (signoff leaves this copy out while it is one). VDSsat comes from a replica of mcs
* in the bench, so that no figure reads a device inside a cell (an extracted view renumbers
* them): the same model and size, gate on vb, source and well on vdd, its drain held at the real
* output by a bench-only source.
.include ip/nsh_follower.sp
.param ib=12u
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vin  in  0 0.2
xbias ibias vb vb_n vdd vss nsh_bias
xbf   in  out  vdd vss vb nsh_follower
xbf2  in2 out2 vdd vss vb nsh_follower
vin2 in2 0 0.2
cl   out  0 1p
cl2  out2 0 1p
* replica of mcs (bench-only)
xrcs rcsd vb vdd vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
ercsd rcsd 0 out 0 1
.save v(out) v(in) v(vdd) @n.xrcs.nsg13_lv_pmos[vdss]
.dc vin 0.05 0.35 0.01
.control
run
let vsd = v(vdd) - v(out)
let margin = vsd - abs(@n.xrcs.nsg13_lv_pmos[vdss])
let vsg = v(out) - v(in)
let margin_mv = vecmin(margin)*1e3
let vsg_max_mv = vecmax(vsg)*1e3
echo "margin_mv = $&margin_mv"
echo "vsg_max_mv = $&vsg_max_mv"
.endc
.end
