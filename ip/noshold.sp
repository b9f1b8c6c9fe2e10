* noshold: differential track-and-hold macro, top level (ports as in the datasheet).
* Level above nsh_core, nsh_clockgen, nsh_trimdac and nsh_bias; decks .include it.
.subckt noshold vdd vss inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias vb vb_n vdd vss nsh_bias
xdac  trim4 trim3 trim2 trim1 trim0 outp outn vb_n vdd vss nsh_trimdac
.ends noshold
