* Cells of the finger merge cases
.subckt pair d s g b
* three fingers, drain on d
xm1 d g s b sg13_lv_nmos w=3u l=0.13u ng=3 as=1p ad=1p ps=1u pd=1u
.ends pair

.subckt pair_reversed d s g b
* the same fingers, the schematic's drain on s
xm1 s g d b sg13_lv_nmos w=3u l=0.13u ng=3 as=1p ad=1p ps=1u pd=1u
.ends pair_reversed

.subckt units out g vss
* two unit instances on the same four nets
xu1 out g vss vss sg13_lv_nmos w=2u l=1u ng=2 as=1p ad=1p ps=1u pd=1u
xu2 out g vss vss sg13_lv_nmos w=2u l=1u ng=2 as=1p ad=1p ps=1u pd=1u
.ends units

.subckt apart d s g h b
* on the same channel nets: another l, another gate
xa d g s b sg13_lv_pmos w=2u l=0.5u ng=2 as=1p ad=1p ps=1u pd=1u
xl d g s b sg13_lv_pmos w=1u l=1u ng=1 as=1p ad=1p ps=1u pd=1u
xg d h s b sg13_lv_pmos w=1u l=0.5u ng=1 as=1p ad=1p ps=1u pd=1u
.ends apart

.subckt nested in out vdd vss
* a cell inside a cell: its inner net is x1_m when flat
x1 in out vdd vss half
.ends nested

.subckt half a y vdd vss
xn m a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=1p ad=1p ps=1u pd=1u
xp y m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=1p ad=1p ps=1u pd=1u
xc y vss cap_cmim w=5u l=5u
.ends half

.subckt sized in out vdd vss
* a gate subcircuit sized by a parameter, as the clock generator's are: 2 um at s=2, 3 um at s=3
x1 in out vdd vss sized_inv s=2
x2 out in vdd vss sized_inv s={1+2}
.ends sized

.subckt sized_inv a y vdd vss s=1
xn y a vss vss sg13_lv_nmos w={1u*s} l=0.13u ng=1 as={0.34p*s} ad={0.34p*s} ps={(2.0*s+0.68)*1u} pd={(2.0*s+0.68)*1u}
.ends sized_inv
