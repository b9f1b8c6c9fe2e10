# noshold datasheet

noshold is a differential track-and-hold macro on IHP SG13G2 for the input of a 10-bit, 40 MS/s
ADC. Each side samples its input on a 3 pF cap_cmim through a bootstrapped NMOS switch, whose
gate-source voltage stays near k vdd whatever the input, and drives the ADC's 1 pF through a PMOS
source follower with a 1.2 pF output capacitor. An off copy of each switch cancels the switches'
feedthrough in hold. A clock generator makes the non-overlapping phases from your clock, and a
5-bit current DAC trims the offset. A pin, pd, turns the currents off between your bursts.

## The hard macro

noshold is drawn whole, 142.4 um x 234.85 um. The core (the switches, hold capacitors and
followers, 122.4 um x 125.0 um) stands in the middle with its two sides mirrored about the
macro's vertical axis. The clock generator sits on the axis above it, so that each phase line
reaches both sides equally, and the trim DAC and the bias sit on the axis below it, between the
two outputs. vss and vdd run as TopMetal2 straps across the macro from a spine at each side edge
(vss on the left, vdd on the right), tied down to every block's rails. Over the hold capacitors
nothing but those straps lies, the same on both sides. You connect to the spines from above and
to the signal pins at the top and bottom edges.

![the whole macro](noshold_layout.png)

*The macro, noshold, from build/gds/noshold.gds (`make gds picture`, layout/noshold.py and
layout/picture.py): the clock generator at the top, the core, then the trim DAC and the bias.*

You get the layout and its abstract from a clone with `make gds lef`: build/gds/noshold.gds (top
cell noshold, the outline on prBoundary 189/4) and build/lef/noshold.lef (Magic's lef write, with
every layer under an obstruction but the pins). Neither is committed, since the scripts make them
in seconds. The pins, from `python3 tools/pin_map.py` on that GDS, positions from the outline's
lower left corner (um):

| pin | edge | metal | x (um) | y (um) |
|---|---|---|---|---|
| vdd | right | TopMetal2 | 139.90 | 117.42 |
| vss | left | TopMetal2 | 2.50 | 117.42 |
| inp | top | Metal4 | 45.60 | 234.35 |
| inn | top | Metal4 | 96.80 | 234.35 |
| outp | bottom | Metal5 | 12.51 | 0.50 |
| outn | bottom | Metal5 | 129.89 | 0.50 |
| clk | top | Metal4 | 71.20 | 234.35 |
| ibias | bottom | Metal4 | 65.20 | 0.50 |
| trim4 | bottom | Metal4 | 30.20 | 0.50 |
| trim3 | bottom | Metal4 | 28.20 | 0.50 |
| trim2 | bottom | Metal4 | 26.20 | 0.50 |
| trim1 | bottom | Metal4 | 24.20 | 0.50 |
| trim0 | bottom | Metal4 | 22.20 | 0.50 |
| pd | bottom | Metal4 | 77.20 | 0.50 |

vdd and vss are the 4 um spines along the whole height at the right and left edges, labelled at
mid-height. The checks of the drawn macro are in `signoff run signoff/noshold_macro.toml` (DRC,
LVS, the LEF and the row macro_sfdr on the macro extracted flat, below).

## Connecting the macro

| pin | kind | what you connect |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | your differential signal about 0.2 V, 0.6 Vpp differential full scale (0.05 to 0.35 V a side); the benches drive each pin through 50 ohm |
| outp, outn | analog out | the ADC's inputs, 1 pF each; the held value is valid at the end of each hold |
| clk | digital in | 40 MHz, 0 to vdd, high = track; its falling edge starts the hold |
| ibias | current in | 10 uA drawn out of the pin to vss |
| trim4..trim0 | digital in | the static trim code from the trim procedure (trim4 is the MSB) |
| pd | digital in | 0 to vdd, high = powered down, at any time with respect to clk; tie it low if you don't use it |

The ADC should sample the outputs at the end of the hold, within the last 2 ns before clk rises
again. The hold starts at most 2 ns after clk falls (row hold_edge) and the track phase lasts at
least 11 ns (row phi1_high).

## Absolute maximum ratings

| item | rating | what shows it |
|---|---|---|
| input, each of inp and inn | 0 to 0.40 V at vdd up to 1.32 V | row oxide_abs_max: every MOS of the macro stays within 1.65 V of gate voltage with each input alternating between 0 and 0.40 V at ff_hot |
| supply vdd | 1.32 V | the oxide rows are judged at 1.32 V, 85 C; nothing above 1.32 V was simulated |

## Operating conditions

| item | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 40 MHz, 50 % duty cycle |
| input common mode | 0.2 V |
| bias current | 10 uA |
| load | 1 pF on each output |

The four corners of the characteristics are tt (typical MOS and passives, 1.2 V, 27 C), ss_cold
(slow, 1.08 V, -40 C), ss_hot (slow, 1.08 V, 85 C) and ff_hot (fast, 1.32 V, 85 C).

## Electrical characteristics

The table comes from `signoff run signoff/noshold.toml` in the CI run of commit ea93d9f on
2026-12-26: SIGNOFF PASS with all 30 rows met and both planted circuit faults caught. Each drawn
block alone and the whole macro pass their own configurations in the same run (DRC, LVS, one row
each), among them macro_sfdr, 70.605 dB at ss_cold on the macro extracted flat with the wires
between its blocks, and core_sfdr, 71.573 dB at ss_cold on the core extracted.

Each cell holds the figure at that corner, or the range over the mismatch samples where a row
takes several. The view column says where each figure comes from.

- "blocks extracted": the whole macro on transistors, its four drawn blocks from their
  capacitance-only extractions with each schematic instance's fingers merged into one device, and
  the wires between the blocks at their layout budgets (benches/macro_wires.sp).
- A view that names some blocks: a block bench, those blocks extracted, the follower on its
  schematic.
- "model": the Python model (noshold/model.py), its parameters from block runs on the extracted
  blocks at the same corner. model_agreement compares it with the transistors.

The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis. The
rows from hold_edge down are the project's own checks of its design review and budgets. Row droop
is the change of the held value from 8 ns after the hold edge to the end of the reading window,
about the last 4.6 ns of a 12.7 ns hold. Over a whole hold the output drifts at about 3.5 uV/ns
at ff_hot, about 0.044 mV, nearly three times the row's figure. The rate is the slope that
bench settle printed at ff_hot in the same run, blocks extracted. The times follow from the settle
records of the fourth and fifth full runs, core extracted (design notes, "Settling figure at
ff_hot is hold drift").
`python3 tools/datasheet_table.py` wrote the table from the run's spec/values.csv.

<!-- characteristics: start -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | view |
|---|---|---|---|---|---|---|---|
| function_tt | at most 1 | LSB | 0.047442 |  |  |  | blocks extracted |
| function | at most 1 | LSB | 0.047442 | 0.11019 | 0.10293 | 0.075468 | blocks extracted |
| sfdr | at least 57 | dB | 78.165 | 71.287 | 72.212 | 75.274 | blocks extracted |
| sfdr_stretch | at least 64 (stretch) | dB | 78.165 | 71.287 | 72.212 | 75.274 | blocks extracted |
| settling | at most 0.3 | mV | 2.4998e-05 | 0.00021797 | 1.5927e-05 | 0.012604 | blocks extracted |
| offset_trimmed_27c | at most 0.6 | mV | 0.13416 to 0.15992 (2 samples) | 0.12891 to 0.19176 (2 samples) | 0.12891 to 0.19176 (2 samples) | 0.12788 to 0.14316 (2 samples) | blocks extracted |
| offset_trimmed | at most 2 | mV | 0.13416 to 0.15992 (2 samples) | 0.13136 to 0.22551 (2 samples) | 0.15806 to 0.23605 (2 samples) | 0.12403 to 0.1724 (2 samples) | blocks extracted |
| offset_trimmed_stretch | at most 1 (stretch) | mV | 0.13416 to 0.15992 (2 samples) | 0.13136 to 0.22551 (2 samples) | 0.15806 to 0.23605 (2 samples) | 0.12403 to 0.1724 (2 samples) | blocks extracted |
| trim_yield | at least 0.95 |  |  | 1 (temp=27 vdd=1.08 mean of 40 samples) |  |  | blocks extracted |
| noise | at most 150 | uV | 127.96 (temp=85) |  | 128.95 (temp=85) | 132.1 (temp=85) | blocks extracted |
| power | at most 1 | mW | 0.53799 |  |  |  | blocks extracted |
| sndr_model | at least 55 | dB | 64.779 | 64.847 | 63.499 | 63.605 | model (blocks extracted parameters) |
| model_agreement | at most 3 | dB | 0.70734 |  |  |  | model against blocks extracted |
| hold_edge | at most 2 | ns | 0.67108 | 1.0863 | 1.0881 | 0.46893 | blocks extracted |
| headroom | at least 30 | mV | 227.64 | 65.917 | 68.547 | 406.58 | bias extracted, follower schematic |
| clockgen_gap | at least 0.1 | ns | 0.29655 | 0.51921 | 0.50701 | 0.18892 | blocks extracted |
| phi1_high | at least 11 | ns | 11.953 | 11.602 | 11.605 | 12.121 | blocks extracted |
| droop | at most 0.05 | mV |  |  |  | 0.016238 | blocks extracted |
| oxide | at most 1.65 | V |  |  |  | 1.4633 | blocks extracted |
| oxide_abs_max | at most 1.65 | V |  |  |  | 1.4639 | blocks extracted |
| core_vds | at least 0 | mV |  |  |  | 95.117 | blocks extracted |
| ron | at most 100 | ohm | 59.365 | 81.917 | 90.412 | 54.951 | blocks extracted |
| boost_k_min | at least 0.85 |  | 0.86777 | 0.8673 | 0.86157 | 0.86517 | blocks extracted |
| boost_k_max | at most 0.9 |  | 0.8952 | 0.89801 | 0.89381 | 0.89246 | blocks extracted |
| trim_lsb | at least 0.45, at most 0.6 | mV | 0.53772 (temp=27) | 0.52908 (temp=27) | 0.52908 (temp=27) | 0.53863 (temp=27) | bias and DAC extracted, follower schematic |
| trim_range | at least 6.75 | mV | 8.3347 (temp=27) | 8.2008 (temp=27) | 8.2008 (temp=27) | 8.3488 (temp=27) | bias and DAC extracted, follower schematic |
| trim_dnl | at least -0.3, at most 0.3 | LSB | -0.12817 to 0.076521 (10 samples, temp=27) |  |  |  | bias and DAC extracted, follower schematic |
| trim_monotonic | at least 0 | mV | 0.46748 to 0.53768 (10 samples, temp=27) |  |  |  | bias and DAC extracted, follower schematic |
| pd_current | at most 2 | uA | 0.028457 | 0.0058689 | 0.018943 | 0.44153 | blocks extracted |
| wake_cycles | at most 40 | cycles |  | 16 |  | 19 | blocks extracted |
| startup_cycles | at most 40 | cycles |  | 3 |  | 5 | blocks extracted |
| oxide_powerup | at most 1.65 | V |  |  |  | 1.4642 | blocks extracted |
<!-- characteristics: end -->

## Output spectrum

![output spectrum](spectrum.png)

*The held differential output of a full-scale 19.375 MHz input, 64 samples at 40 MS/s, at
ss_cold, the corner with the lowest SFDR (71.29 dB, set by HD3), blocks extracted: bench sfdr of
the CI run of commit ea93d9f, `signoff run signoff/noshold.toml` on 2026-12-26, drawn by
tools/plots.py.*

## SFDR against input frequency

![SFDR against input frequency](sfdr_frequency.png)

*SFDR of the model, noise-free, against input frequency at each corner, from 256-sample coherent
records. The parameters are those that the model bench of the CI run of commit ea93d9f,
`signoff run signoff/noshold.toml` on 2026-12-26, wrote at each corner (blocks extracted). The squares are the
transistors' own sfdr bench at 19.375 MHz in the same run. Drawn by tools/plots.py.*

## Settling

![settling](settling.png)

*The differential output after a full-scale step applied at the start of track, at ff_hot, the
corner with the largest settle_error_mv (0.0126 mV against 0.3 mV), blocks extracted: bench settle
of the CI run of commit ea93d9f, `signoff run signoff/noshold.toml` on 2026-12-26, drawn by
tools/plots.py. At ff_hot that figure is mostly the held output's drift (the leakage whose rate
the characteristics give under row droop), not settling: at the other corners the output is within
0.20 uV of its final value 8 ns after the edge.*

## Offset trim

The macro's offset before trim comes mostly from the followers' mismatch. You trim it once, at 27
C and 1.2 V, with the inputs shorted to 0.2 V: a binary search over the code, most significant bit
first, then the best of the final code and its neighbours. The trim procedure
(doc/trim-procedure.md) gives the readings, the checks that refuse a part, and the simulated
tester, `python3 -m noshold.trim tester --out FILE`, which writes the code only when every check
passes. A higher code moves the offset down by 0.529 to 0.539 mV at the input, and the range
reaches at least 8.20 mV either side of the middle (rows trim_lsb and trim_range at 27 C, CI run
of commit ea93d9f, bias and DAC extracted, follower schematic).

![offset against trim code](trim.png)

*Input-referred offset against trim code of one simulated part, mismatch sample 1, at tt, 1.2 V
and 27 C, on the schematic with the core's wire estimates as the trim tester runs it. tools/plots.py
made the 32 readings itself through the tester's backend on 2026-12-26, on the tree of the commit
after ea93d9f, which renamed the wire loads that the tester's deck had named twice (design notes).
The step is about 0.53 mV. The tester run on this part (`python3 -m noshold.trim tester --seed
1`, the same tree) chooses code 16, where it reads +0.121 mV.*

## Power-down and power-up

With pd high the macro holds with its currents off. The clock generator ignores clk and keeps the
hold state (the switches open, the boost capacitors charged across the supply), the bias pulls the
follower current sources' gate to vdd and the DAC's bias to vss. The trim code stays on its pins
and stays valid, so you don't trim again after a power-down. pd may change at any point of the
clock: a rise during track ends it with an ordinary hold edge, and a fall while clk is high starts
a short track phase. The samples before the wake-up below are not valid.

The ibias pin's 10 uA keeps flowing in power-down, from vdd through the bias block, and the
current below leaves it out. You may turn your bias source off as well, but then the wake-up also
waits for that source, which was not simulated.

| item | figure | condition | row |
|---|---|---|---|
| current from vdd in power-down, less the ibias pin's | 0.028 uA at tt, 0.44 uA at ff_hot (at most 2 uA) | clk running, code 16 | pd_current |
| wake-up after pd falls | 16 cycles at ss_cold, 19 at ff_hot (at most 40) | code 0, full-scale 5 MHz input, every later sample within 0.5 LSB of the final sine | wake_cycles |
| start-up from a dead supply | 3 cycles at ss_cold, 5 at ff_hot after the supply reaches 95 % (at most 40) | vdd ramps from 0 V in 1 us with clk running, pd low, the bias current ramping with vdd | startup_cycles |
| largest gate voltage during power-up | 1.46 V at ff_hot (at most 1.65 V) | 1 us and 20 ns ramps from 0 V | oxide_powerup |
| outputs while powered down | float low on leakage, 0.12 to 0.25 V | the first 0.2 us of bench wake at ss_cold and ff_hot, CI run of commit ed2ec4b, the blocks other than the core on their schematics | |

The other figures come from the benches pd, wake and powerup (blocks extracted) of the run that
the characteristics table names.

![wake-up](wake.png)

*Held samples after pd falls at ff_hot, the corner that settles last (19 cycles), blocks
extracted: bench wake of the CI run of commit ea93d9f, `signoff run signoff/noshold.toml` on
2026-12-26, drawn by tools/plots.py. Left, the held samples and the sine fitted to the last 8.
Right, each sample less the fit. The crosses are holds that fail a hold check, while the followers'
current returns.*

## The model

noshold/model.py is the macro in its equations, per side, with the differential output taken as
the difference of the two sides. In track, CH dv/dt = (vin - v)/(Rs + Ron(vin)) for the hold node
v, and tau dy/dt = r(y - g(v)) + f tau dv/dt for the output y, with g the follower's static
transfer, r its restoring current in volts a time constant and f the share of a fast gate step
that reaches the output. At the hold edge, vh = v + p(v) less the follower's own share of the
pedestal. In hold, the hold node floats on CH and the follower's gate, so the output's settling
moves it by a, vh = vh(edge) + a (y - y(edge)). kT/CH of each side freezes at the edge, and the
followers' noise in hold (from .noise) adds at the reading. The model reads the output as the ADC
does, averaged over the last 2 ns of the hold.

`signoff sim signoff/noshold.toml model --corner CORNER` runs the block runs at a corner, writes
the parameters to model_parameters.json in the run folder and prints each of them, then the
SNDR of row sndr_model. You can load that file and run your own records:

    from noshold import model
    p = model.Parameters.from_json(open("model_parameters.json").read())
    s = model.sndr(p, 0.15, 509, 1024, 0.2, seed=1)      # amplitude a side, cycles, samples, vcm
    print(s.sndr_db, s.sfdr_db)

The model leaves out two things, both small. It is a periodic steady state, so it has no fs/2
alternation (the transistors put that bin at -132.2 dBc at tt and -103.8 dBc at ss_cold, bench
sfdr of the CI run of commit ea93d9f, blocks extracted) and no start-up gain error after a long hold (up to
2.7e-3 over the first ten or so samples at ss_cold, from records of a long run on the schematic,
design notes, D1). It has no quantization.

## The bottom-plate variant (noshold_bp)

noshold_bp is the first cut of the front end for noshold's 12-bit successor, with noshold's ports
and pins' meaning: a flip-around track-and-hold with bottom-plate sampling into a fully
differential OTA (README, "The bottom-plate variant"). It is a schematic with estimated wire
loads, not a drawn macro yet. Its output common mode is vocm, nominally 0.45 V, from its own bias block,
and each output drives the ADC's 1 pF beside the variant's own 9 pF.

What the bottom plate buys, at tt, each row one `signoff sim` of the sfdr bench on the same
netlist (`make bp-compare`, tools/bp_compare.py, 2026-12-26, commit cbdf335, schematic with the
trim DAC extracted; noshold's own figure with its four blocks extracted):

| run | what samples | SFDR dB | HD2 dBc | HD3 dBc | HD5 dBc |
|---|---|---|---|---|---|
| noshold_bp as built | S2 opening on phi1e, before S1 | 87.77 | -112.93 | -87.77 | -107.31 |
| S2 on phi1 (phi1e tied to phi1) | S2 opening on phi1, still a few gate delays before S1 | 87.77 | -107.21 | -87.77 | -101.42 |
| S2 on phi2b, opening after S1 | S1, top-plate sampling | 71.58 | -93.43 | -71.58 | -76.56 |
| noshold | its bootstrapped switch into the followers | 78.17 | -93.59 | -78.17 | -127.83 |

With S2 on phi1 the sample is still taken by S2, so it reads as the variant does. When S1's opening
takes the sample, the input switch's signal-dependent charge and turn-off time reach the held
value, and HD3 rises by 16 dB. At tt the bottom plate gives the variant 16.2 dB over its own
top-plate sampling and 9.6 dB over noshold.

The variant at its four corners (`signoff run signoff/noshold_bp.toml`, commit cbdf335,
schematic): SFDR at 19.375 MHz 87.77 dB at tt, 90.04 at ss_cold, 72.33 at ss_hot and 80.48 at
ff_hot; sampled noise 64.0 uV rms differential at tt (an estimate from .noise), 68.9 at ss_hot and
77.7 at ff_hot; settling to 0.022 mV at tt 10 ns after the sampling instant; power 4.32 mW at tt.
The rows not met at a corner (SFDR, settling and the OTA's gain at ss_hot, noise at ff_hot) are
listed in signoff/pending. Its trim DAC steers 0.540 mV a code at tt, -8.37 to +8.37 mV over the 32
codes; the trim procedure with mismatch is not built for the variant yet.
