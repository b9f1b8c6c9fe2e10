* nsh_clockgen: non-overlapping two-phase clock generator of noshold.
* Hand-written schematic, sg13_lv devices; gates from the project's unit inverter
* (NMOS 0.5 um, PMOS 1 um, L = 0.13 um; its delay against fan-out is in tables/inv_delay.csv).
*
* clk high = track. phi1 (and phi1b) drive the two bootstrapped switches: track while phi1 is
* high. phi2 (and phi2b) recharge the boost capacitors in hold. A cross-coupled NOR pair makes the
* phases non-overlapping: phi2 can rise only after phi1b has risen and a delay chain after it
* (phi1b discharges the switch gates, so the sample is frozen before phi2 acts, R11), and phi1 can
* rise only after phi2b has risen and its chain.
* clk rises: phi2 falls, then phi1 rises. clk falls: phi1 falls (the hold edge), then phi2 rises.
*
* unit inverter, scaled by s (widths only)
.subckt nsh_cg_inv a y vdd vss s=1
xn y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xp y a vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
.ends nsh_cg_inv
* two-input NOR, scaled by s: PMOS in series at twice the unit width, so it drives like an inverter of size s
.subckt nsh_cg_nor2 a b y vdd vss s=1
xna y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xnb y b vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xpa m a vdd vdd sg13_lv_pmos w={2u*s} l=0.13u ng=1 as={0.68p*s} ad={0.68p*s} ps={(4.0*s+0.68)*1u} pd={(4.0*s+0.68)*1u}
xpb y b m   vdd sg13_lv_pmos w={2u*s} l=0.13u ng=1 as={0.68p*s} ad={0.68p*s} ps={(4.0*s+0.68)*1u} pd={(4.0*s+0.68)*1u}
.ends nsh_cg_nor2
*
.subckt nsh_clockgen clk phi1 phi1b phi2 phi2b vdd vss
* input buffer: clk comes from the ADC's clock driver; clkb for the phi1 side
xib  clk  clkb vdd vss nsh_cg_inv s=1
* phi1 side: NOR(clkb, d2) -> two stages -> phi1 (drives the two mn/mpp gates and the phi1b stage)
xn1  clkb d2   n1   vdd vss nsh_cg_nor2
xa1  n1   a1   vdd vss nsh_cg_inv s=1
xa2  a1   phi1 vdd vss nsh_cg_inv s=3
* phi1b (gate discharge) does not overlap phi1: it falls with n1, a stage before phi1 rises (so the
* discharge path is off before mt charges the gate from the boost capacitor), and rises only after
* a4, phi1 two stages late, has fallen (so phi1's fall has turned each switch's mt off, p pulled
* up to ct, before the gates discharge). A plain inverter after phi1 overlapped both edges and
* drained the boost capacitors (design notes). NOR at size 4: it drives both moff gates; a4 drives its outer PMOS and xa4 is at size 4 (at size 1, on the inner PMOS, the NOR's Miller kick took a4 0.27 V below vss).
xa3  phi1 a3   vdd vss nsh_cg_inv s=1
xa4  a3   a4   vdd vss nsh_cg_inv s=4
xnb  a4   n1   phi1b vdd vss nsh_cg_nor2 s=4
* phi2 side: NOR(clk, d1) -> two stages -> phi2 (drives the two mcb gates), phi2b (the two mct gates)
xn2  clk  d1   n2   vdd vss nsh_cg_nor2
xb1  n2   b1   vdd vss nsh_cg_inv s=1
xb2  b1   phi2 vdd vss nsh_cg_inv s=3
xb3  phi2 phi2b vdd vss nsh_cg_inv s=3
* non-overlap chains: d1 follows phi1 (five inversions of phi1b), d2 follows phi2 (of phi2b).
* Each adds about 5 unit delays at FO1 (about 25 ps each at ff, tables/inv_delay.csv), so that
* phi2 rises >= 0.1 ns after the switch gates fall below vin + VT at the fastest corner too (R11).
* (Three inverters gave 0.096 ns at ff_hot: design notes.)
xc1  phi1b c1a  vdd vss nsh_cg_inv s=1
xc2  c1a   c1b  vdd vss nsh_cg_inv s=1
xc3  c1b   c1c  vdd vss nsh_cg_inv s=1
xc4  c1c   c1d  vdd vss nsh_cg_inv s=1
xc5  c1d   d1   vdd vss nsh_cg_inv s=1
xe1  phi2b e1a  vdd vss nsh_cg_inv s=1
xe2  e1a   e1b  vdd vss nsh_cg_inv s=1
xe3  e1b   e1c  vdd vss nsh_cg_inv s=1
xe4  e1c   e1d  vdd vss nsh_cg_inv s=1
xe5  e1d   d2   vdd vss nsh_cg_inv s=1
* estimated wire loads until drawn: the phases run to both switches (about 60 um of Metal2)
cw1  phi1  vss 8f
cw1b phi1b vss 8f
cw2  phi2  vss 8f
cw2b phi2b vss 8f
.ends nsh_clockgen
