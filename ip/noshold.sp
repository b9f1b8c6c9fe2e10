* Differential track-and-hold
.subckt noshold vdd vss inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0 pd
xcore inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss nsh_core
xclk  clk pd phi1 phi1b phi2 phi2b vdd vss nsh_clockgen
xbias ibias pd vb vb_n vdd vss nsh_bias
xdac  trim4 trim3 trim2 trim1 trim0 outp outn vb_n vdd vss nsh_trimdac
.ends noshold
