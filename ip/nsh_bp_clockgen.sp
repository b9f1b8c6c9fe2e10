* Clock generator of the bottom-plate track-and-hold

* unit inverter, NMOS 0.5 um and PMOS 1 um, widths scaled by s
.subckt nsh_bpcg_inv a y vdd vss s=1
xn y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xp y a vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
.ends nsh_bpcg_inv

* two-input NOR, series PMOS at twice the unit width so it drives like an inverter of size s
.subckt nsh_bpcg_nor2 a b y vdd vss s=1
xna y a vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xnb y b vss vss sg13_lv_nmos w={0.5u*s} l=0.13u ng=1 as={0.17p*s} ad={0.17p*s} ps={(1.0*s+0.68)*1u} pd={(1.0*s+0.68)*1u}
xpa m a vdd vdd sg13_lv_pmos w={2u*s} l=0.13u ng=1 as={0.68p*s} ad={0.68p*s} ps={(4.0*s+0.68)*1u} pd={(4.0*s+0.68)*1u}
xpb y b m   vdd sg13_lv_pmos w={2u*s} l=0.13u ng=1 as={0.68p*s} ad={0.68p*s} ps={(4.0*s+0.68)*1u} pd={(4.0*s+0.68)*1u}
.ends nsh_bpcg_nor2

* two-input NAND, series NMOS at twice the unit width so it drives like an inverter of size s
.subckt nsh_bpcg_nand2 a b y vdd vss s=1
xna y a m   vss sg13_lv_nmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
xnb m b vss vss sg13_lv_nmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
xpa y a vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
xpb y b vdd vdd sg13_lv_pmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
.ends nsh_bpcg_nand2

.subckt nsh_bp_clockgen clk pd phi1e phi1 phi1b phih phihb phir phirb phi2 phi2b vdd vss

* clock gated in one place
* clk reaches xib only. In power-down clkb and clkh stay high and clkg and clkx low, so no node
* below toggles whatever clk does: S1, S2 and S3 rest off and both boost capacitors on charge.
* clk is on xib's lower NMOS, so that the one off by pdb shields the stack node from clkb.
xpd  pd   pdb  vdd vss nsh_bpcg_inv s=1
xib  pdb  clk  clkb vdd vss nsh_bpcg_nand2 s=1
xig  clkb clkg vdd vss nsh_bpcg_inv s=1
xih  clkb pdb  clkh vdd vss nsh_bpcg_nand2 s=1
xix  clkh clkx vdd vss nsh_bpcg_inv s=1

* track phase: NOR of clkb and the delayed end of S3 and of S1's recharge
xnt  clkb dt   nt   vdd vss nsh_bpcg_nor2 s=2

* bottom-plate switch phi1e, first to fall at the hold edge
xe1  nt   e1   vdd vss nsh_bpcg_inv s=2
* two S2 gates of 12 to 24 um
xe2  e1   phi1e vdd vss nsh_bpcg_inv s=4

* input switch phi1, two stages after phi1e
* phi1 is taken from phi1e itself, so that a slower phi1e edge delays S1 as well.
xa3  phi1e a3  vdd vss nsh_bpcg_inv s=3
* mn, mpp and mbp of two switches at twice noshold's width
xa4  a3   phi1 vdd vss nsh_bpcg_inv s=6

* S1's gate discharge phi1b: falls three stages after nt rises, before phi1 rises; rises three
* stages after phi1 falls, once mpp has turned mt off
xnb  phi1 nt   nb   vdd vss nsh_bpcg_nor2 s=1
xnb1 nb   nb1  vdd vss nsh_bpcg_inv s=2
* moff of two switches at twice noshold's width
xnb2 nb1  phi1b vdd vss nsh_bpcg_inv s=4

* hold phase: NOR of clkh and the delayed end of S1 and of S3's recharge
xnh  clkh dh   nh   vdd vss nsh_bpcg_nor2 s=2

* output switch phih
xh1  nh   h1   vdd vss nsh_bpcg_inv s=3
* mn, mpp and mbp of two switches at three times noshold's width
xh2  h1   phih vdd vss nsh_bpcg_inv s=9

* S3's gate discharge phihb, built as phi1b
xnc  phih nh   nc   vdd vss nsh_bpcg_nor2 s=1
xnc1 nc   nc1  vdd vss nsh_bpcg_inv s=2
* moff of two switches at three times noshold's width
xnc2 nc1  phihb vdd vss nsh_bpcg_inv s=6

* S1's boost recharge phi2 and phi2b, in hold and power-down once S1 is off
xn2  clkg d2   n2   vdd vss nsh_bpcg_nor2 s=1
xb1  n2   b1   vdd vss nsh_bpcg_inv s=1
* mcb and mct of two switches at twice noshold's width
xb2  b1   phi2 vdd vss nsh_bpcg_inv s=4
xb3  phi2 phi2b vdd vss nsh_bpcg_inv s=4

* S3's boost recharge phir and phirb, in track and power-down once S3 is off
xnr  clkx dr   nr   vdd vss nsh_bpcg_nor2 s=1
xr1  nr   r1   vdd vss nsh_bpcg_inv s=2
* mcb and mct of two switches at three times noshold's width
xr2  r1   phir vdd vss nsh_bpcg_inv s=6
xr3  phir phirb vdd vss nsh_bpcg_inv s=6

* non-overlap chains
* d2 falls five stages after S1's gate discharge starts, dr five stages after S3's. dt, a NAND,
* falls once S3's gate discharge has started and phi2b is high, dh once S1's has started and phirb
* is high: the switch that follows is three stages and its own turn-on behind.
xc1  phi1b c1  vdd vss nsh_bpcg_inv s=1
xc2  c1   c2   vdd vss nsh_bpcg_inv s=1
xc3  c2   c3   vdd vss nsh_bpcg_inv s=1
xc4  c3   c4   vdd vss nsh_bpcg_inv s=1
xc5  c4   d2   vdd vss nsh_bpcg_inv s=1

xf1  phihb f1  vdd vss nsh_bpcg_inv s=1
xf2  f1   f2   vdd vss nsh_bpcg_inv s=1
xf3  f2   f3   vdd vss nsh_bpcg_inv s=1
xf4  f3   f4   vdd vss nsh_bpcg_inv s=1
xf5  f4   dr   vdd vss nsh_bpcg_inv s=1

xdh  phi1b phirb dh vdd vss nsh_bpcg_nand2 s=1
xdt  phihb phi2b dt vdd vss nsh_bpcg_nand2 s=1
.ends nsh_bp_clockgen
