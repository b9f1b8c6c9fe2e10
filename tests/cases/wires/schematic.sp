* Two blocks joined by two lines
.subckt pair a b vdd vss
xl a b phi1 outp vdd vss left
xr phi1 outp vdd vss right
.ends pair
