* left, extracted
.subckt left a b phi1 outp vdd vss
C0 phi1 vss 2f
C1 phi1 a 1f
C2 outp vss 3f
C3 inner vss 9f
.ends left
