* drivers: what every noshold bench puts around the macro (not part of the IP).
* Inputs through 50 ohm per side from ideal sources; the clock through a kit-transistor inverter
* from a 100 ps edge (so the source is the complement of clk); 10 uA drawn out of ibias;
* the ADC's 1 pF input model on each output.
* The bench clock inverter, sized like the ADC's clock driver (4x the unit inverter).
.subckt bench_clkinv a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bench_clkinv
