* Non-overlapping clock generator

* unit inverter, NMOS 0.5 um and PMOS 1 um, widths scaled by s
.subckt nsh_cg_inv a y vdd vss s=1
xn y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xp y a vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
.ends nsh_cg_inv

* two-input NOR, series PMOS at twice the unit width so it drives like an inverter of size s
.subckt nsh_cg_nor2 a b y vdd vss s=1
xna y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xnb y b vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xpa m a vdd vdd sg13_lv_pmos w={2u*s} l=0.13u ng=1 as={0.68p*s} ad={0.68p*s} ps={(4.0*s+0.68)*1u} pd={(4.0*s+0.68)*1u}
xpb y b m   vdd sg13_lv_pmos w={2u*s} l=0.13u ng=1 as={0.68p*s} ad={0.68p*s} ps={(4.0*s+0.68)*1u} pd={(4.0*s+0.68)*1u}
.ends nsh_cg_nor2

* two-input NAND, series NMOS at twice the unit width so it drives like an inverter of size s
.subckt nsh_cg_nand2 a b y vdd vss s=1
xna y a m   vss sg13_lv_nmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
xnb m b vss vss sg13_lv_nmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
xpa y a vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
xpb y b vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
.ends nsh_cg_nand2

.subckt nsh_clockgen clk pd phi1 phi1b phi2 phi2b vdd vss

* clock gated in one place
* clk reaches this NAND only. In power-down clkb stays high and the gated clock clkg low, which is
* the hold state, so no node below toggles whatever clk does.
xpd  pd   pdb  vdd vss nsh_cg_inv s=1
xib  clk  pdb  clkb vdd vss nsh_cg_nand2 s=1
xig  clkb clkg vdd vss nsh_cg_inv s=1

* track phase: NOR of clkb and the delayed phi2, then two stages; phi1 drives the mn, mpp and mbp
* gates of both switches
xn1  clkb d2   n1   vdd vss nsh_cg_nor2
xa1  n1   a1   vdd vss nsh_cg_inv s=1
xa2  a1   phi1 vdd vss nsh_cg_inv s=3

* gate discharge phi1b: it falls with n1, a stage before phi1 rises, and rises two stages after phi1
* falls, once each mt is off. a4 drives the NOR's outer PMOS from size 4, since the inner one's
* Miller kick took a smaller a4 below vss
xa3  phi1 a3   vdd vss nsh_cg_inv s=1
xa4  a3   a4   vdd vss nsh_cg_inv s=4
xnb  a4   n1   phi1b vdd vss nsh_cg_nor2 s=4

* boost recharge phase: NOR of the gated clock and the delayed phi1b, then phi2 (mcb gates) and
* phi2b (mct gates)
xn2  clkg d1   n2   vdd vss nsh_cg_nor2
xb1  n2   b1   vdd vss nsh_cg_inv s=1
xb2  b1   phi2 vdd vss nsh_cg_inv s=3
xb3  phi2 phi2b vdd vss nsh_cg_inv s=3

* non-overlap chains, five unit delays each: phi2 rises 0.1 ns after the switch gates fall below
* vin + VT at ff, 1.32 V, -40 C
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
.ends nsh_clockgen
