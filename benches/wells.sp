* Junctions of the boost wells

* Magic extracts the junction between each switch's n-well on ct and the substrate only as a small
* fixed capacitance, so the kit's n-well to substrate diode (ddnwpsub of diodes.lib) adds it here,
* at the well's size (8.12 um x 4.62 um, BOOST_WELL in layout/nsh_core.py). Part of it then counts
* twice, which widens k's spread over the input, so the boost rows are judged the harder way.
xwellp xcore.xswp.ct vss ddnwpsub w=8.12u l=4.62u
xwelln xcore.xswn.ct vss ddnwpsub w=8.12u l=4.62u
