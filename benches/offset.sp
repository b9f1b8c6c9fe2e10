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
* The DC point is the hold state with each hold capacitor at its input (the .ic of tb_noshold).
* Trial (schematic as of the 200 uA followers, tt, 27 C, 1.2 V, mismatch seed 1, code 16): from
* this point, one track and hold gave -0.19666 mV and four periods -0.19628 mV; from the free DC
* point, -0.15521 mV and -0.18428 mV (still moving).
*
* Only the nodes the reading uses: the outputs, both switch gates (the time base) and the supply.
* noshold/ngspice.py writes that .save line after this body, since the gates' names depend on the
* netlist (xcore.xswp.g in the schematic, xcore.xswp_g in the flat extracted core).
*
* The operating point: plain Newton does not converge on this circuit from ngspice's start, and
* with the hold nodes set by .ic the default ladder (gmin stepping, then source stepping) failed
* at ss, 1.08 V, -40 C (a trial), while gmin stepping straight away converged at every process,
* supply and temperature tried: hence `noopiter` in the [spice] options of signoff/noshold.toml,
* which the header brings (and the tester's own header copies). A point that can't be found still
* fails the reading: the backend refuses a transient operating point.
