* Offset reading

* A deck body, not a whole deck. noshold/ngspice.py writes its own .option seed line (a derived
* mismatch seed), then $SIGNOFF_HEADER (models, corner, mismatch) and $SIGNOFF_NETLIST (the leaf
* cells) before it, and drives one ngspice process a mismatch sample. A reading is one track and
* one hold. The first of a record starts from the DC point in hold, and each next one is the
* next clock period, with the trim pins and the input step sources set at the start of its track
* (start_commands and next_commands in noshold/ngspice.py).
.include benches/tb_noshold.sp

* DC input, no sine
* A differential {vid} about vcm = 0.2 V through the bench's 50 ohm a side, vid = 0 for the offset
* and +4 mV for the gain.
.param amp=0 vid=0

* starting point
* The DC point is the hold state with each hold capacitor at its input, the .ic of tb_noshold.sp,
* so that a record's first track and hold read nearly what later periods read. From the free DC
* point the reading still moves after four periods.

* saved nodes
* Only the nodes that the reading uses, the outputs, both switch gates (the time base) and the
* supply. noshold/ngspice.py writes that .save line after this body, since the gates' names depend
* on the netlist (xcore.xswp.g in the schematic, xcore.xswp_g in the flat extracted core).

* operating point
* Plain Newton does not converge on this circuit from ngspice's start, and with the hold nodes set
* by .ic the default ladder of gmin stepping, then source stepping, fails at ss, 1.08 V, -40 C.
* Gmin stepping straight away converges at every process, supply and temperature tried, so the
* [spice] options of signoff/noshold.toml hold noopiter, which the header brings (and the tester's
* own header copies). A point that can't be found still fails the reading, since the backend
* refuses a transient operating point.
