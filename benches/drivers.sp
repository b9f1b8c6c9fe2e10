* Bench clock driver

* A bench-only inverter that stands in for the ADC's clock driver, four times the unit inverter,
* so that clk has the edge of a kit-transistor driver. It is not part of the IP.
.subckt bench_clkinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bench_clkinv
