# noshold review table

The project's own table of the findings of the plan's design review (R1 to R13) and of the cases
of a second review (C1, C2), each with the test or run that shows it and its state in this tree.
"Row" means a row of `signoff run signoff/noshold.toml`; its figure is in the run's spec/table.md.
States are as of the second full run (README's results table); they are from the schematic (no
layout is drawn yet).

| id | finding, in short | test or run | state |
|---|---|---|---|
| R1 | follower's current source drops out of saturation at ss, 1.08 V, -40 C at the positive peak | benches/headroom.sp (DC sweep 0.05 to 0.35 V, ibias +20 %), row headroom (>= 30 mV) at every corner | met; first cut failed (25 mV), mended (design notes) |
| R2 | follower noise factor nearer 1.5 than 1 | benches/noise.sp, row noise, parts printed (hold_follower_uv, hold_bias_dac_uv, track_uv, ktc_uv); CH decision in design notes | the factor is about 2; output capacitors 1.5 pF and CH = 3 pF added; row met (130 uV at ff_hot, 85 C) |
| R3 | .noise counts kT/C twice in hold; track gate level undefined at DC | noise bench integrates hold noise from 10x the printed leakage corner; track noise with the gates held by a bench-only source at the level read from a transient, checked against 2kT/CH (ktc_ratio) | built |
| R4 | the function row needs delay in the fit; 2.5 MHz over 16 samples | noshold/sinefit.py (a sin + b cos + c at the known frequency); tests/test_sinefit.py: a delayed sine reads about 0 LSB, gain-and-offset-only fit would not | built, tests pass |
| R5 | posts must take edges from the simulated gates and assert that the window is held | noshold/timebase.py; tests/test_timebase.py, test_post.py: swapped edges, never holding, inverted clk pin all fail | built, tests pass |
| R6 | bias kickback through separate filtered gates | one shared vb (nsh_bias); settle post prints slope_uv_per_ns over the last 4.5 ns of hold; row settling | built; settling met at first full run (schematic) |
| R7 | model comparison must be noise-free; SNDR budget | model and model_check | not built: listed in signoff/pending |
| R8 | HD3 of switch and follower add in one bin; droop had no line | sfdr post prints hd2_dbc, hd3_dbc, hd5_dbc; benches/droop.sp, row droop (<= 0.05 mV at ff_hot, from 8 ns after the edge) | built |
| R9 | trim step, range and DNL limits | benches/trimdac.sp: rows trim_lsb (0.45 to 0.6 mV at 27 C, every corner), trim_range (>= 6.75 mV), trim_dnl (abs <= 0.3 LSB, 10 mismatch samples), trim_monotonic | built |
| R10 | trim search must refuse out of range, reversed DAC, no bias, end codes | noshold/trim.py checks before and after; tests/test_trim.py with a fake measure | built, tests pass |
| R11 | non-overlap measured from the switch gate below vin + VT to phi2 | benches/clockgen.sp, row clockgen_gap (>= 0.1 ns) and phi1_high (>= 11 ns), every corner; ff, 1.32 V, -40 C by `make crossings` | first cut failed at ff_hot (0.096 ns), mended (design notes) |
| R12 | oxide stress with a 1.2x full-scale near-Nyquist input; k held to 0.85..0.90 | benches/oxide_sine.sp with noshold/oxide.py (every MOS, all times), row oxide (<= 1.65 V at ff_hot); drain-source over nsh_core, row core_vds; benches/bootstrap.sp, rows boost_k_min, boost_k_max, ron at every corner | met after four circuit fixes (design notes); core_vds missed in the first full run, mended (mnp); k met after the boost capacitor became an NMOS |
| R13 | CI time of the offset readings | one track and one hold from the DC point in hold (benches/offset.sp); CPU-minutes per bench in design notes | built |
| C1 | an inverted clock polarity passes every row, since posts time from the internal gate | function post measures clk_to_hold_ns (the clk pin's fall to each gate fall), row hold_edge (<= 2 ns) at every corner; planted fault tests/faults/clk_polarity.patch must fail it; pytest: an inverted clk pin reads half a period | fixed |
| C2 | the absolute maximum input (-0.1 to 0.45 V a side) lets VGD reach 1.74 V at 1.32 V | absolute maximum narrowed to 0 to 0.40 V a side (README ports; datasheet not built yet); benches/oxide_alt.sp, each input alternating 0 / 0.40 V on successive samples at ff_hot (1.32 V), row oxide_abs_max (<= 1.65 V) | fixed: met on the schematic (see its figure) |

Second review (C1, C2): cases found by reading the plan and the specification, nothing
simulated there; both held for the plan. C1: the port table makes clk high the track phase, but no
post compared the hold edge with the clk pin, so one inversion too many in the clock generator
would pass every row while the ADC reads a tracking output. C2: with the input allowed down to
-0.1 V and up to 0.45 V, a near-Nyquist overload steps the switch's source by 0.55 V at the start
of track; with k vdd on top that exceeds the 1.65 V oxide limit, and the oxide row's 1.2x input
did not reach it.
