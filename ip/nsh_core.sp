* nsh_core: the analog core of noshold (the block to be drawn): both bootstrapped switches,
* both cap_cmim hold capacitors and both PMOS followers, mirror-symmetric halves.
* Level above the leaf cells nsh_bootstrap and nsh_follower; decks .include it.
.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
xswp inp hp phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xswn inn hn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
* hold capacitors: CH = 3 pF each (44.7 um x 44.7 um at 1.5 fF/um2), top plate on the hold node,
* bottom plate (and its substrate parasitic) on vss. kT/C: sqrt(2kT/CH) = 57 uV diff at 85 C.
* Raised from the plan's 2 pF because the noise row's margin was under 10 % (R2, design notes).
xchp hp vss cap_cmim w=44.7u l=44.7u
xchn hn vss cap_cmim w=44.7u l=44.7u
* off copies of the switches (gate at vss) from each hold node to the opposite input: in hold the
* switch's drain-source coupling (about 1.5 fF in the drawn core) lets the held sample follow the
* input by 0.05 %; the copy couples the same amount of the other input, which cancels it
xdp hp vss inn vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xdn hn vss inp vss sg13_lv_nmos w=14u l=0.13u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xbfp hp outp vdd vss vb nsh_follower
xbfn hn outn vdd vss vb nsh_follower
.ends nsh_core
