* offset: one offset reading of noshold (rows offset_trimmed_27c, offset_trimmed, trim_yield).
* A deck body: noshold/ngspice.py puts its own .option seed line (a derived mismatch seed), then
* $SIGNOFF_HEADER (models, corner, mismatch) and $SIGNOFF_NETLIST (the leaf cells) before it, and
* drives one ngspice process per mismatch sample: alterparam code / vid / vdd, reset, option temp,
* then the reading (read_commands in noshold/ngspice.py): one track and one hold from the DC point in hold.
*
* Input: DC, differential {vid} about vcm = 0.2 V (vid = 0 for the offset, +4 mV for the gain),
* through the bench's 50 ohm per side; no sine (amp = 0).
.include benches/tb_noshold.sp
.param amp=0 vid=0
*
* The DC point is the hold state: the clock source vck of tb_noshold is high at t = 0, so clk is
* low, phi1 low (switches off) and phi2 high (boost capacitors charged to vdd). The hold nodes are
* then held only by leakage and their DC value is arbitrary (about 0.73 V in a trial at tt): the
* track phase pulls them and the outputs down by about 0.5 V, and that step kicks the shared
* follower gate vb through its RC filter, which takes several periods to recover. So the DC point
* starts with each hold capacitor at its own input, as after many periods of a DC input: .ic
* (without uic) holds these two nodes only while the operating point is solved.
* Trial (schematic as of the 200 uA followers, tt, 27 C, 1.2 V, mismatch seed 1, code 16): from
* this point, one track and hold gave -0.19666 mV and four periods -0.19628 mV; from the free DC
* point, -0.15521 mV and -0.18428 mV (still moving).
.ic v(xdut.xcore.hp)={vcm+vid/2} v(xdut.xcore.hn)={vcm-vid/2}
*
* Only the nodes the reading uses: the outputs, both switch gates (the time base) and the supply.
.save v(outp) v(outn) v(xdut.xcore.xswp.g) v(xdut.xcore.xswn.g) v(vdd)
*
* The operating point: plain Newton does not converge on this circuit from ngspice's start, and
* with the hold nodes set by .ic the default ladder (gmin stepping, then source stepping) failed
* at ss, 1.08 V, -40 C (a trial), while gmin stepping straight away converged at every process,
* supply and temperature tried: hence `noopiter` in the [spice] options of signoff/noshold.toml,
* which the header brings (and the tester's own header copies). A point that can't be found still
* fails the reading: the backend refuses a transient operating point.
