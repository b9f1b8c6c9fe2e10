# noshold

noshold is a differential track-and-hold hard macro on IHP SG13G2 (sg13_lv MOS, cap_cmim): the
input stage of a 10-bit, 40 MS/s baseband ADC in a low-IF radio receiver. Each side has a
bootstrapped NMOS sampling switch (its gate-source voltage held near k vdd whatever the input), a
cap_cmim hold capacitor and a PMOS source follower into the ADC's 1 pF. An off copy of each
switch couples the opposite input into each hold node, which cancels the switches' feedthrough
in hold. A non-overlapping clock generator makes the phases from the ADC's clock, and a 5-bit
current DAC trims the offset. Its main figure is SFDR near Nyquist at 1.08 V. The circuit is
hand-written SPICE (ip/), sized from the project's own gm/ID and delay tables (tables/), and the
core is drawn by a script from the kit's PCells (layout/).

```
            clk ──► nsh_clockgen ──► phi1, phi1b (track, gate discharge), phi2, phi2b (boost recharge)
                          │
 inp ──► nsh_bootstrap ──► hp ──┬── CH 3 pF (cap_cmim) ── vss    ┌──► outp ── 1.2 pF ── 1 pF (ADC)
         (boosted NMOS)         └──► nsh_follower (PMOS SF) ─────┤
 inn ──► nsh_bootstrap ──► hn ──┬── CH 3 pF ── vss               │
                                └──► nsh_follower (PMOS SF) ─────┴──► outn ── 1.2 pF ── 1 pF (ADC)
 ibias ──► nsh_bias ──► vb (one filtered gate for both follower sources), vb_n (DAC unit bias)
 trim4..0 ──► nsh_trimdac: 31 NMOS unit sinks steered between outp and outn
```

## Ports of `noshold`

| port | kind | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog in | 0.2 V common mode, 0.6 Vpp differential full scale (0.05 to 0.35 V a side); absolute maximum 0 to 0.40 V a side (the gate-oxide limit of the switch at 1.32 V, doc/design_review.rst, C2) |
| outp, outn | analog out | held differential output, each into the ADC's 1 pF |
| clk | digital in | 40 MHz, 0/vdd; high = track; its falling edge starts the hold (at most 2 ns to the switch gate's fall, row hold_edge) |
| ibias | current in | 10 uA drawn out of the pin by the bench, to vss (a PMOS diode node) |
| trim4..trim0 | digital in | static trim code, trim4 = MSB; a step up moves the input-referred offset down (the trim_lsb row gives the step); the middle lies between 15 and 16 |

## Cells

One subcircuit a file under ip/. signoff lists the leaf cells; the drawn core is listed whole,
with its layout, and its schematic file (build/ip/nsh_core.sp, made by `make schematic`) holds
nsh_core with the two cells under it.

| cell | ports | what it is |
|---|---|---|
| noshold | vdd vss inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0 | the macro: core, clock generator, bias and trim DAC |
| nsh_core | inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss | both switches, their off copies, the hold capacitors and the followers: the drawn block |
| nsh_bootstrap | vin vout phi1 phi1b phi2 phi2b vdd vss | bootstrapped switch of one side (vout is the hold node) |
| nsh_follower | in out vdd vss vb | PMOS follower, its current source on vb and its 1.2 pF output capacitor |
| nsh_clockgen | clk phi1 phi1b phi2 phi2b vdd vss | non-overlapping phases: phi1 tracks, phi1b discharges the switch gates, phi2 and phi2b recharge the boost capacitors |
| nsh_bias | ibias vb vb_n vdd vss | the follower sources' shared gate vb and the DAC unit bias vb_n |
| nsh_trimdac | trim4..trim0 outp outn vb_n vdd vss | 5-bit binary-weighted sinks steered between the outputs (typed out by ip/nsh_trimdac.py) |

## The drawn core

`make gds` runs layout/nsh_core.py, which places the kit's PCells (one variant at a time, through
the klayout module) and wires them with gdstk into build/gds/nsh_core.gds: two mirror halves,
P side left, each with its switch row between two routing channels, its hold capacitor, its
follower and current source and its output capacitor. The phase lines cross both halves at the
top, and the inputs enter at the top edge. doc/nsh_core_layout.png shows it (`make picture`,
layout/picture.py). No GDS is committed.

signoff/nsh_core.toml (kind analog) judges the core alone: DRC and LVS, the capacitance-only
extraction that every other run simulates, and the row core_sfdr on the extracted core driven by
the clock generator and bias schematics. `make rules` measures two of the kit's rules on the GDS
with the project's own layout/rules.py and prints each as a margin: LU.b (N+ within 20 um of a
substrate tie) and the wide-metal spacing.

## Results

From `signoff run signoff/noshold.toml` on 2026-12-25 (the fourth full run, the first whole run
on the final extracted core; 124 CPU-minutes, 16.6 minutes on 8 cores, SIGNOFF OPEN), written by
`python3 tools/readme_table.py` from its build/signoff/noshold/spec/table.md. The view column
says where each figure comes from: "core extracted" rows simulate the drawn core from its
capacitance-only extraction, with the clock generator, bias and trim DAC on their schematics
(junction areas and estimated wire loads), which have no layout yet; "schematic" rows are block
benches of the follower, bias and DAC. The noise figure is an estimate from .noise. Rows from
hold_edge down are the project's own (the review's findings and the architecture's budgets);
sndr_model and model_agreement wait for the model. signoff/pending lists what is open.

The drawn core alone (`signoff run signoff/nsh_core.toml`, same day, after the last change):

| item | limit | figure | where | view |
|---|---|---|---|---|
| DRC (the kit's KLayout deck) | no error | none | | layout |
| LVS (Magic and netgen) | match | match | | layout |
| core_sfdr | at least 57 dB | 70.975 dB (worst), 78.35 dB (best) | ss_cold | core extracted |
| planted layout fault (follower well on vss) | caught | caught by LVS | | layout |
| LU.b margin (`make rules`) | at least 0 | 5.30 um | | layout |
| wide-metal spacing margin (`make rules`) | at least 0 | 0.16 um (Metal4) | | layout |

SIGNOFF PASS, 3.2 minutes, 9.4 CPU-minutes; the rules' margins come from `make rules` on the
same GDS.

<!-- results: start -->
| row | limit | worst | unit | where | status | view |
|---|---|---|---|---|---|---|
| function_tt | at most 1 | 0.046695 | LSB | tt | met | core extracted |
| function | at most 1 | 0.11306 | LSB | ss_cold | met | core extracted |
| sfdr | at least 57 | 70.76 | dB | ss_cold | met | core extracted |
| sfdr_stretch | at least 64 | 70.76 | dB | ss_cold | met (stretch) | core extracted |
| settling | at most 0.3 | 0.012288 | mV | ff_hot | met | core extracted |
| offset_trimmed_27c | at most 0.6 | 0.21625 | mV | ss_cold sample 1 | met | core extracted |
| offset_trimmed | at most 2 | 0.33277 | mV | ss_cold sample 1 | met | core extracted |
| offset_trimmed_stretch | at most 1 | 0.33277 | mV | ss_cold sample 1 | met (stretch) | core extracted |
| trim_yield | at least 0.95 | 1 |  | ss_cold temp=27 vdd=1.08, mean of 40 samples | met | core extracted |
| noise | at most 150 | 131.88 | uV | ff_hot temp=85 | met | core extracted |
| power | at most 1 | 0.53074 | mW | tt | met | core extracted |
| sndr_model | at least 55 |  | dB |  | not measured |  |
| model_agreement | at most 3 |  | dB |  | not measured |  |
| hold_edge | at most 2 | 0.81518 | ns | ss_hot | met | core extracted |
| headroom | at least 30 | 65.917 | mV | ss_cold | met | schematic |
| clockgen_gap | at least 0.1 | 0.14793 | ns | ff_hot | met | core extracted |
| phi1_high | at least 11 | 11.898 | ns | ss_cold | met | core extracted |
| droop | at most 0.05 | 0.014168 | mV | ff_hot | met | core extracted |
| oxide | at most 1.65 | 1.4707 | V | ff_hot | met | core extracted |
| oxide_abs_max | at most 1.65 | 1.4744 | V | ff_hot | met | core extracted |
| core_vds | at least 0 | 91.423 | mV | ff_hot | met | core extracted |
| ron | at most 100 | 90.34 | ohm | ss_hot | met | core extracted |
| boost_k_min | at least 0.85 | 0.86174 |  | ss_hot | met | core extracted |
| boost_k_max | at most 0.9 | 0.89783 |  | ss_cold | met | core extracted |
| trim_lsb | at least 0.45, at most 0.6 | 0.53862 | mV | ff_hot temp=27 | met | schematic |
| trim_range | at least 6.75 | 8.2008 | mV | ss_cold temp=27 | met | schematic |
| trim_dnl | at least -0.3, at most 0.3 | -0.20721 | LSB | tt temp=27 sample 7 | met | schematic |
| trim_monotonic | at least 0 | 0.42518 | mV | tt temp=27 sample 7 | met | schematic |
<!-- results: end -->

## Sign-off and the two commands

The project needs the sign-off command `signoff` (on the machine's PATH, with ngspice 45 and the
kit under $PDK_ROOT/ihp-sg13g2). Its last line is the verdict, and only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every
row not met (with its figure) and every part of the specification not built yet.

    make sim      # the whole circuit at typical (function, sfdr, settle, power), printing its figures
    make check    # pytest, the layout rules, then the whole `signoff run` of signoff/nsh_core.toml
                  # and of signoff/noshold.toml; CI (.ci/run) calls this

Both build what they need first (`make gds schematic`). Other targets: `make tables` (regenerates
tables/*.csv from ngspice sweeps), `make dac` (types out ip/nsh_trimdac.sp), `make picture`,
`make crossings` (each block's shortest bench at the crossings, outside CI), `make clean`.

## Layout of the tree

- ip/: the circuit, one subcircuit a file; ip/junctions.py gives junction areas and
  ip/nsh_trimdac.py types out the DAC's netlist.
- layout/: nsh_core.py (the drawn core), rules.py (the layout rules the project measures),
  picture.py (the layout's PNG).
- benches/: plain ngspice decks, one a row. tb_noshold.sp is the common bench around the macro;
  core_sfdr.sp drives the core alone; wells.sp adds the boost wells' junctions;
  core_wireloads.sp holds the core's wire estimates for the trim tester, which stays on the
  schematic.
- noshold/: the product code: the posts of the transient benches (post.py, timebase.py,
  sinefit.py, spectrum.py, settle.py), the noise estimate (noise.py), the oxide check (oxide.py),
  and the trim search with its ngspice backend (trim.py, ngspice.py).
- tests/: pytest; tests/cases/ holds inputs the project wrote; tests/faults/ the planted faults.
- signoff/: noshold.toml (cells, benches, own rows, the clock fault), noshold.limits.toml (an
  equal copy of the locked specification rows), nsh_core.toml (the drawn core alone, with the
  layout fault), pending.
- doc/: design-notes.md (each design failure, its cause and fix; extraction figures; CPU-minutes
  per bench; the crossings), design_review.rst (review findings, their tests and states),
  trim-procedure.md (the tester's procedure), nsh_core_layout.png.
- crossings/: the corners of `make crossings` (outside CI, which runs only what is in signoff/).
- tools/readme_table.py: writes the results table above from a run's spec/table.md.
- tables/: gm/ID and inverter-delay tables with their generator (`make tables`).
