* Bottom-plate track-and-hold
.subckt noshold_bp vdd vss inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0 pd
xcore inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss nsh_bp_core
xota  bp bn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss nsh_bp_ota
xclk  clk pd phi1e phi1 phi1b phih phihb phir phirb phi2 phi2b vdd vss nsh_bp_clockgen
xbias ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss nsh_bp_bias
xdac  trim4 trim3 trim2 trim1 trim0 trimp trimn vb_n vdd vss nsh_trimdac
.ends noshold_bp
