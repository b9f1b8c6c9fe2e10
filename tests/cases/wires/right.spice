* right, extracted
.subckt right phi1 outp vdd vss
C0 phi1 vss 4f
C1 outp vss 0.5f
.ends right
