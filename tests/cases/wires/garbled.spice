* pair, extracted, one value garbled
.subckt pair a b vdd vss
C0 phi1 vss 27q
.ends pair
