* Follower headroom

* nsh_bias and one nsh_follower into the ADC's 1 pF, the follower input swept over the full-scale
* range a side with the bench current 20 % high. The bench prints the smallest margin VSD - VDSsat
* of the current source mcs over the sweep and the largest VSG of the follower.

* the follower's schematic
* The bench includes it itself, since nsh_follower is not a listed cell now that the core is
* drawn (signoff would leave out the deck's copy of a listed cell).
.include ip/nsh_follower.sp

* bias current 20 % high
.param ib=12u

* supplies, bias current, pd low
vdd  vdd 0 {vdd}
vss  vss 0 0
ib   ibias 0 {ib}
vpd  pd 0 0

* swept input
vin  in  0 0.2

* bias and the follower under test
xbias ibias pd vb vb_n vdd vss nsh_bias
xbf   in  out  vdd vss vb nsh_follower

* second follower, loading vb as in the macro
xbf2  in2 out2 vdd vss vb nsh_follower
vin2 in2 0 0.2

* the ADC's 1 pF on each output
cl   out  0 1p
cl2  out2 0 1p

* replica of mcs
* VDSsat comes from a bench-only replica, so that no figure reads a device inside a cell, which an
* extracted view renumbers. It has the model and size of mcs, gate on vb, source and well on vdd,
* and its drain held at the real output by a bench-only source.
xrcs rcsd vb vdd vdd sg13_lv_pmos w=200u l=1u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
ercsd rcsd 0 out 0 1
.save v(out) v(in) v(vdd) @n.xrcs.nsg13_lv_pmos[vdss]

* input from 0.05 to 0.35 V
.dc vin 0.05 0.35 0.01
.control
run

* margin of mcs and follower VSG
let vsd = v(vdd) - v(out)
let margin = vsd - abs(@n.xrcs.nsg13_lv_pmos[vdss])
let vsg = v(out) - v(in)
let margin_mv = vecmin(margin)*1e3
let vsg_max_mv = vecmax(vsg)*1e3
echo "margin_mv = $&margin_mv"
echo "vsg_max_mv = $&vsg_max_mv"
.endc
.end
