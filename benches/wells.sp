* Junctions of the boost wells
* The n-well on ct of each switch (8.12 um x 4.62 um, BOOST_WELL in layout/nsh_core.py) and the
* substrate form a junction that Magic extracts only as a small fixed capacitance, so it is added
* here from the kit's n-well-to-substrate diode (ddnwpsub of diodes.lib), which is counted twice
* in part: k's spread over the input widens with it, so its rows are judged the harder way.
xwellp xcore.xswp.ct vss ddnwpsub w=8.12u l=4.62u
xwelln xcore.xswn.ct vss ddnwpsub w=8.12u l=4.62u
