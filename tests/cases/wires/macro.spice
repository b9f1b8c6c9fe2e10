* pair, extracted
.subckt pair a b vdd vss
C0 phi1 vss 27f
C1 phi1 a 1f
C2 outp vss 8.5f
C3 xl_inner vss 9f
C4 phi1 outp
+ 1f
.ends pair
