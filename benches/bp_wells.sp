* Junctions of the variant's boost wells

* The kit's n-well to substrate diode (ddnwpsub of diodes.lib) on each bootstrapped switch's well
* on ct, at an estimated size until the core is drawn: S1's three times noshold's (14 um x 8 um),
* S3's 3.4 times (15 um x 8.5 um), as their PMOS widths, and the OTA's reset switch, noshold's own
* cell, at noshold's drawn size (8.12 um x 4.62 um).
xwell1p xcore.xs1p.ct vss ddnwpsub w=14u l=8u
xwell1n xcore.xs1n.ct vss ddnwpsub w=14u l=8u
xwell3p xcore.xs3p.ct vss ddnwpsub w=15u l=8.5u
xwell3n xcore.xs3n.ct vss ddnwpsub w=15u l=8.5u
xwellr  xota.xrst.ct vss ddnwpsub w=8.12u l=4.62u
