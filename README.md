# noshold

noshold is a differential track-and-hold hard macro on IHP SG13G2 (sg13_lv MOS, cap_cmim), the
input stage of a 10-bit, 40 MS/s baseband ADC in a low-IF radio receiver. Each side has a
bootstrapped NMOS sampling switch, whose gate-source voltage stays near k vdd whatever the input,
a cap_cmim hold capacitor and a PMOS source follower into the ADC's 1 pF. An off copy of each
switch couples the opposite input into each hold node, which cancels the switches' feedthrough
in hold. A non-overlapping clock generator makes the phases from the ADC's clock, and a 5-bit
current DAC trims the offset. The macro's main figure is SFDR near Nyquist at 1.08 V. The
circuit is hand-written SPICE (ip/), sized from the project's own gm/ID and delay tables
(tables/), and a script for each block and one for the macro draw the hard macro from the kit's
PCells (layout/).

```
            clk ──► nsh_clockgen ──► phi1, phi1b (track, gate discharge), phi2, phi2b (boost recharge)
                          │
 inp ──► nsh_bootstrap ──► hp ──┬── CH 3 pF (cap_cmim) ── vss    ┌──► outp ── 1.2 pF ── 1 pF (ADC)
         (boosted NMOS)         └──► nsh_follower (PMOS SF) ─────┤
 inn ──► nsh_bootstrap ──► hn ──┬── CH 3 pF ── vss               │
                                └──► nsh_follower (PMOS SF) ─────┴──► outn ── 1.2 pF ── 1 pF (ADC)
 ibias ──► nsh_bias ──► vb (one filtered gate for both follower sources), vb_n (DAC unit bias)
 trim4..0 ──► nsh_trimdac: 31 NMOS unit sinks steered between outp and outn
 pd ──► nsh_clockgen (clock gated to hold) and nsh_bias (follower sources and DAC off)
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
| pd | digital in | power-down, 0/vdd, high = off, asynchronous to clk; the macro holds with its currents off, and the trim code stays valid through it (rows pd_current, wake_cycles) |

## Cells

Each subcircuit has a file of its own under ip/. signoff lists the four leaf blocks, each with
its layout. The core's schematic file (build/ip/nsh_core.sp, made by `make schematic`) holds
nsh_core with the two cells under it, and the macro's (build/ip/noshold.sp) holds noshold with
every cell under it.

| cell | ports | what it is |
|---|---|---|
| noshold | vdd vss inp inn outp outn clk ibias trim4 trim3 trim2 trim1 trim0 pd | the macro: core, clock generator, bias and trim DAC |
| nsh_core | inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss | both switches, their off copies, the hold capacitors and the followers: the drawn block |
| nsh_bootstrap | vin vout phi1 phi1b phi2 phi2b vdd vss | bootstrapped switch of one side (vout is the hold node) |
| nsh_follower | in out vdd vss vb | PMOS follower, its current source on vb and its 1.2 pF output capacitor |
| nsh_clockgen | clk pd phi1 phi1b phi2 phi2b vdd vss | non-overlapping phases: phi1 tracks, phi1b discharges the switch gates, phi2 and phi2b recharge the boost capacitors; clk gated by pd in one NAND, so that the hold state stays while pd is high |
| nsh_bias | ibias pd vb vb_n vdd vss | the follower sources' shared gate vb and the DAC unit bias vb_n; with pd high, vb is pulled to vdd and vb_n to vss |
| nsh_trimdac | trim4..trim0 outp outn vb_n vdd vss | 5-bit binary-weighted sinks steered between the outputs (typed out by ip/nsh_trimdac.py) |

## The drawn blocks and the macro

Each block is drawn by a short script of its own, layout/CELL.py, which places the kit's PCells
(one variant at a time, through the klayout module) and wires them with gdstk into
build/gds/CELL.gds, on the shared helpers of layout/draw.py. `make gds` draws the four blocks and
then the macro. No GDS is committed.

- nsh_core has two mirror halves, the P side on the left. Each half has its switch row between
  two routing channels, its hold capacitor, its follower and current source, and its output
  capacitor. The phase lines cross both halves at the top, and the inputs enter at the top edge.
- nsh_clockgen has its gates in one row in signal order, the four last stages in the middle over
  their pins.
- nsh_bias has the reference diode and the DAC mirror on one common gate line, the filter
  resistor and capacitor beside them, and the pd switches at its edge.
- nsh_trimdac has its 31 unit sinks and one dummy unit in a 4 x 8 common-centroid array inside a
  ring of dummy units, each bit's units mirror-placed through the array's centre, with the
  steering pairs and bit inverters above the array.
- noshold (layout/noshold.py) places the four blocks on one axis: the clock generator above the
  core, the trim DAC and the bias below it. It draws the wires between them, the vdd and vss
  straps on TopMetal2 with a spine at each side edge, tied down to every block's Metal4 rails, and
  every pin on its metal at the edge. The macro is 142.4 um x 234.85 um. doc/noshold_layout.png
  shows it and doc/nsh_core_layout.png the core (`make picture`, layout/picture.py).
  `make lef` writes its LEF abstract, build/lef/noshold.lef, with Magic's lef write
  (layout/lef.tcl). The datasheet gives the pin map.

Magic writes each finger of a multi-finger MOS as a device of its own (222 MOS for the 32 of the
core's schematic), and a transient pays for each one. `make merged` extracts each block and the
macro with Magic through signoff, into build/magic/, and layout/merge_fingers.py writes the
fingers of each schematic instance back as one device with ng fingers and the summed w, as, ad,
ps and pd, each finger's areas taken by its own orientation. It reads the clock generator's
sized gate subcircuits (w={0.5u*s}) in their parameters, and drops a dummy with all four
terminals on one net, as netgen does for LVS. Every capacitor of the extraction passes unchanged,
and two schematic instances are never merged, so the merged netlists carry the schematic's
mismatch draws. A line that the script can't read, or a finger that it can't give to one
instance, stops it and leaves no netlist. The result, build/merged/CELL.spice, is the cell's
`extracted` netlist in every configuration, and signoff accepts it only if it matches the
schematic and holds at least half of Magic's capacitance. make extracts through a copy of each
configuration without that key (build/extract/CELL.toml), since signoff copies the project's
netlist where a cell has it.

signoff/noshold.toml lists the four blocks, each with its layout, and never the macro, which
would hide their layouts. Its benches place the four blocks at their own top level, as
ip/noshold.sp wires them, and benches/macro_wires.sp adds the loads of the wires between blocks
at their layout budgets. ip/noshold.sp holds instances only, since it is the macro's LVS source.
Each drawn block and the macro also have a configuration of kind analog of their own, with DRC,
LVS, the check of the merged netlist and one row:

| configuration | what it judges | row |
|---|---|---|
| signoff/nsh_core.toml | the core | core_sfdr, at least 57 dB, with the clock generator and bias on their schematics |
| signoff/nsh_clockgen.toml | the clock generator | cg_gap, at least 0.1 ns, driving the core's schematic |
| signoff/nsh_bias.toml | the bias | bias_wake, at most 0.75 us from pd falling, loaded by both follower sources and the DAC |
| signoff/nsh_trimdac.toml | the trim DAC | dac_monotonic, the smallest of the 31 steps of the output current over 10 mismatch samples, above 0 |
| signoff/noshold_macro.toml | the whole macro, with its LEF | macro_sfdr, at least 57 dB at ss_cold, on the macro extracted flat (benches/macro_sfdr.sp) |

`make rules` measures two of the kit's rules on every block and on the macro with the project's
own layout/rules.py, LU.b (N+ within 20 um of a substrate tie) and the wide-metal spacing, and
prints each as a margin. `python3 tools/wire_caps.py` sets the extracted capacitance of each wire
between blocks (the macro's extraction less its blocks') against its budget.

## The bottom-plate variant (noshold_bp)

noshold_bp is the front end of noshold's 12-bit successor at the same 40 MS/s, supply, corners,
input driver and 1 pF ADC input. It is a flip-around track-and-hold with bottom-plate sampling
into a fully differential OTA, since noshold's followers set both its SFDR and most of its noise
and cannot take a bottom-plate switch (doc/design-notes.md, "The bottom-plate variant, first
cut"). In track, S1 ties each top plate to its input, S2 ties each bottom plate to vcmi and a
bootstrapped switch holds the OTA's outputs together at vocm. At the hold edge S2 opens first
(the sampling instant, against a fixed vcmi), then S1, and then S3 ties each top plate to its
own side's output, so the OTA drives the bottom plates to a virtual ground and the held voltage
appears at the outputs. It has noshold's ports and is a first cut: every block is a schematic with
its estimated wire loads, on kit transistors, and only the trim DAC (noshold's own cell) is drawn.

```
 inp ──50 ohm──► S1 (nsh_bp_bootstrap, phi1) ──► tp ──┤├ CH 8 pF ── bp ──┬──► nsh_bp_ota (+in)   outp ──┬── CL 9 pF ── 1 pF (ADC)
                                               │                          └── S2 (phi1e) ── vcmi          │
                                               └──── S3 (nsh_bp_s3, phih, boosted on tp) ─────────────────┘
 inn ── the same, to bn and outn
 OTA reset in track: nsh_bootstrap from outp to outn on phi1
 clk ──► nsh_bp_clockgen ──► phi1e, phi1, phi1b, phih, phihb, phir, phirb, phi2, phi2b
 ibias ──► nsh_bp_bias ──► vbp, vcp, vbn, vfr, vcmi 0.05 V, vocm 0.45 V, vb_n
 trim4..0 ──► nsh_trimdac ──► trimp, trimn: unit currents mirrored into the OTA's folding nodes
```

| cell | ports | what it is |
|---|---|---|
| noshold_bp | as noshold | the variant: core, OTA, clock generator, bias and noshold's trim DAC (ip/noshold_bp.sp, instances only) |
| nsh_bp_core | inp inn bp bn outp outn vcmi phi1e phi1 phi1b phi2 phi2b phih phihb phir phirb vdd vss | S1, S2 and S3 of both sides, CH and CL |
| nsh_bp_bootstrap | as nsh_bootstrap | S1, noshold's switch sized for CH (48 um) |
| nsh_bp_s3 | as nsh_bootstrap | S3, conducting in hold, its boost referenced to the top plate at k near 0.7 (80 um) |
| nsh_bp_ota | inp inn outp outn trimp trimn phi1 phi1b phi2 phi2b vocm vbp vcp vbn vfr vdd vss | one folded-cascode stage, PMOS input pair, boosted NMOS cascodes, resistive common-mode sense, the reset switch |
| nsh_bp_clockgen | clk pd phi1e phi1 phi1b phih phihb phir phirb phi2 phi2b vdd vss | the nine phases with the three gaps, clk gated by pd in one NAND |
| nsh_bp_bias | ibias pd vcmi vocm vb_n vbp vcp vbn vfr vdd vss | every bias line from the ibias pin's diode, vcmi and vocm with their capacitors, pd pulls them off |

`make sim-bp` runs the variant at typical (function, spectrum, settling, power, noise) and prints
its figures, and `make check` ends with `signoff run signoff/noshold_bp.toml` (kind models, with
its own limits file signoff/noshold_bp.limits.toml: the lock's four corners and the plan's rows).
`make bp-compare`, outside CI, prints the SFDR side by side at typical (below).

## The model

noshold/model.py is the macro in its equations, per side: the track phase of the switch into its
hold capacitor, the pedestal at the hold edge, the follower's transfer and its settling on its
restoring current, the share of the follower's settling that reaches the floating hold node in
hold, and kT/CH with the followers' noise drawn with a fixed seed. Its parameters come from block
runs that the bench `model` makes at each corner on the extracted core (benches/model_switch.sp,
benches/model_follower.sp); none is typed in. The bench prints each parameter and the SNDR of row
sndr_model, and writes the parameters to model_parameters.json in its run folder. model_check runs
the model noise-free on the sfdr record beside the transistors' own sfdr deck at tt and prints the
difference of the two SFDRs (row model_agreement). doc/datasheet.md shows how you run your own
records, and doc/design-notes.md how the model came to agree with the transistors.

## Results

### The drawn blocks and the macro

From the `signoff run` of each drawn configuration in the CI run of commit ea93d9f on 2026-12-26
(`.ci/run` on a clean clone): SIGNOFF PASS for all five. The rules' margins come from `make
rules` and the wires from `python3 tools/wire_caps.py` on the netlists of the same run, all of
the layout view. CPU-minutes are those of the row's bench runs (`python3 tools/bench_cpu.py`).

| configuration | DRC, LVS, pex | wiring extracted | row | limit | worst figure | where | view | CPU-min |
|---|---|---|---|---|---|---|---|---|
| nsh_core | pass | 464.8 fF | core_sfdr | at least 57 dB | 71.573 dB | ss_cold | core extracted, clock generator and bias schematics | 4.2 |
| nsh_clockgen | pass | 63.7 fF | cg_gap | at least 0.1 ns | 0.180 ns (0.285 at tt, 0.501 at ss_cold) | ff_hot | clock generator extracted, the rest schematic | 0.3 |
| nsh_bias | pass | 84.9 fF | bias_wake | at most 0.75 us | 0.483 us (0.474 at tt, 0.462 at ss_cold) | ff_hot | bias extracted, followers and DAC schematic | under 0.1 |
| nsh_trimdac | pass | 221.8 fF | dac_monotonic | above 0 | 1.460 uA over 10 mismatch samples | tt, sample 8 | DAC extracted, bias schematic | 0.9 |
| noshold_macro (and its LEF) | pass | 1006.8 fF | macro_sfdr | at least 57 dB | 70.605 dB | ss_cold | macro extracted flat | 1.7 |

| layout figure | limit | core | clock generator | bias | DAC | macro |
|---|---|---|---|---|---|---|
| LU.b margin | at least 0 | 5.50 um | 17.00 um | 11.10 um | 2.92 um | 2.92 um |
| wide-metal spacing margin | at least 0 | 0.16 um | 11.66 um | 0.53 um | 0.97 um | 0.16 um |

| wire between blocks | budget | drawn |
|---|---|---|
| each phase line, clock generator to the core's centre | at most 30 fF, left and right within 1 fF | 0.67 to 0.90 fF, halves within about 0.4 fF |
| each output line, the DAC's tap and the line to the pin together | at most 20 fF, within 0.5 fF of each other | 19.87 and 19.89 fF, 0.017 fF apart |
| vb, bias to the core's centre | at most 30 fF | 7.34 fF |

The planted layout fault of the core (the follower's well on vss) is caught by LVS.

### The macro

From `signoff run signoff/noshold.toml` in the same CI run: SIGNOFF PASS, 30 of 30 rows met and
both planted circuit faults caught. Every run simulates the four drawn blocks from their merged
netlists (one device for each schematic instance, "Extracted netlists with merged fingers" in
doc/design-notes.md), with the wires between them at their budgets (benches/macro_wires.sp). The
whole .ci/run took 77.9 CPU-minutes and 16.5 minutes on 8 cores, where the sfdr bench took 8.8
CPU-minutes for its four corners ("The whole macro drawn" in doc/design-notes.md).
`python3 tools/readme_table.py` wrote the table from that run's spec/table.md.

The view column says where each figure comes from.

- "blocks extracted" rows simulate the core, the clock generator, the bias and the trim DAC from
  their capacitance-only extractions, with each schematic instance's fingers merged into one
  device, and the wires between them at their layout budgets.
- Rows that name some blocks are block benches, with the follower on its schematic.
- "model" rows come from the Python model, its parameters from block runs on the extracted
  blocks at the same corner.

The noise figure is an estimate from .noise. The rows from hold_edge down are the project's own
(the review's findings and the architecture's budgets). Row droop covers only the end of the hold,
from 8 ns after its edge to the end of the reading window. Over a whole hold the output drifts
nearly three times as far. doc/datasheet.md gives that rate and every row at every corner.
signoff/pending lists what is not met or not built yet: the bottom-plate variant's corners not
closed, its budgets not met, its rows and benches not built and its drawing, and the clock
generator's gating gate, whose stack node toggles in power-down.

<!-- results: start -->
| row | limit | worst | unit | where | status | view |
|---|---|---|---|---|---|---|
| function_tt | at most 1 | 0.047442 | LSB | tt | met | blocks extracted |
| function | at most 1 | 0.11019 | LSB | ss_cold | met | blocks extracted |
| sfdr | at least 57 | 71.287 | dB | ss_cold | met | blocks extracted |
| sfdr_stretch | at least 64 | 71.287 | dB | ss_cold | met (stretch) | blocks extracted |
| settling | at most 0.3 | 0.012604 | mV | ff_hot | met | blocks extracted |
| offset_trimmed_27c | at most 0.6 | 0.19176 | mV | ss_cold sample 2 | met | blocks extracted |
| offset_trimmed | at most 2 | 0.23605 | mV | ss_hot sample 2 | met | blocks extracted |
| offset_trimmed_stretch | at most 1 | 0.23605 | mV | ss_hot sample 2 | met (stretch) | blocks extracted |
| trim_yield | at least 0.95 | 1 |  | ss_cold temp=27 vdd=1.08, mean of 40 samples | met | blocks extracted |
| noise | at most 150 | 132.1 | uV | ff_hot temp=85 | met | blocks extracted |
| power | at most 1 | 0.53799 | mW | tt | met | blocks extracted |
| sndr_model | at least 55 | 63.499 | dB | ss_hot | met | model (blocks extracted parameters) |
| model_agreement | at most 3 | 0.70734 | dB | tt | met | model against blocks extracted |
| hold_edge | at most 2 | 1.0881 | ns | ss_hot | met | blocks extracted |
| headroom | at least 30 | 65.917 | mV | ss_cold | met | bias extracted, follower schematic |
| clockgen_gap | at least 0.1 | 0.18892 | ns | ff_hot | met | blocks extracted |
| phi1_high | at least 11 | 11.602 | ns | ss_cold | met | blocks extracted |
| droop | at most 0.05 | 0.016238 | mV | ff_hot | met | blocks extracted |
| oxide | at most 1.65 | 1.4633 | V | ff_hot | met | blocks extracted |
| oxide_abs_max | at most 1.65 | 1.4639 | V | ff_hot | met | blocks extracted |
| core_vds | at least 0 | 95.117 | mV | ff_hot | met | blocks extracted |
| ron | at most 100 | 90.412 | ohm | ss_hot | met | blocks extracted |
| boost_k_min | at least 0.85 | 0.86157 |  | ss_hot | met | blocks extracted |
| boost_k_max | at most 0.9 | 0.89801 |  | ss_cold | met | blocks extracted |
| trim_lsb | at least 0.45, at most 0.6 | 0.53863 | mV | ff_hot temp=27 | met | bias and DAC extracted, follower schematic |
| trim_range | at least 6.75 | 8.2008 | mV | ss_cold temp=27 | met | bias and DAC extracted, follower schematic |
| trim_dnl | at least -0.3, at most 0.3 | -0.12817 | LSB | tt temp=27 sample 6 | met | bias and DAC extracted, follower schematic |
| trim_monotonic | at least 0 | 0.46748 | mV | tt temp=27 sample 6 | met | bias and DAC extracted, follower schematic |
| pd_current | at most 2 | 0.44153 | uA | ff_hot | met | blocks extracted |
| wake_cycles | at most 40 | 19 | cycles | ff_hot | met | blocks extracted |
| startup_cycles | at most 40 | 5 | cycles | ff_hot | met | blocks extracted |
| oxide_powerup | at most 1.65 | 1.4642 | V | ff_hot | met | blocks extracted |
<!-- results: end -->

### The bottom-plate variant

From `signoff run signoff/noshold_bp.toml -j 8` at commit cbdf335 on 2026-12-26, every figure of
the schematic (the trim DAC from its merged extracted netlist). Every row is met at tt; four miss
at one corner each and stand in signoff/pending as corners not closed yet, so the verdict is
SIGNOFF OPEN. The noise figure is an estimate from .noise. The rows from bp_dc_gain down are the
project's own. The whole configuration took 34.0 CPU-minutes (doc/design-notes.md, "The whole
variant at its four corners").

| row | limit | tt | worst | where | status |
|---|---|---|---|---|---|
| bp_function_tt, bp_function | at most 1 LSB of 12 bits | 0.070 | 0.397 | ss_hot | met |
| bp_sfdr | at least 76 dB (stretch 80) | 87.77 | 72.33 | ss_hot | met at tt, ss_cold, ff_hot; pending at ss_hot |
| bp_settling | at most 0.073 mV | 0.022 | 0.119 | ss_hot | met at tt, ss_cold, ff_hot; pending at ss_hot |
| bp_noise | at most 70 uV | 64.0 | 77.7 | ff_hot | met at tt, ss_cold, ss_hot; pending at ff_hot |
| bp_power | at most 4.5 mW | 4.32 | 4.32 | tt | met |
| bp_pm | at least 60 deg | 80.1 | 78.1 | ff_hot | met |
| bp_cm_pm | at least 60 deg | 108.6 | 104.3 | ff_hot | met |
| bp_oxide | at most 1.65 V | | 1.536 | ff_hot | met |
| bp_gap_s2_s1 | at least 0.1 ns | 0.404 | 0.256 | ff_hot | met |
| bp_gap_s1_s3 | at least 0.1 ns | 0.316 | 0.203 | ff_hot | met |
| bp_gap_s3_s1 | at least 0.1 ns | 0.603 | 0.404 | ff_hot | met |
| bp_track | at least 11 ns | 12.02 | 11.73 | ss_cold | met |
| bp_dc_gain | at least 60 dB | 64.2 | 59.83 | ss_hot | met at tt, ss_cold, ff_hot; pending at ss_hot |
| bp_hold_headroom | at least 0 mV | | 50.0 | ss_cold | met |
| bp_reset | within 10 mV | 0.081 | 0.106 | ss_cold | met |
| bp_trim_steps | above 0 | 0.524 mV | 0.524 mV | tt | met |

## Sign-off and the two commands

You need the sign-off command `signoff` on your PATH, with ngspice 45 and the kit under
$PDK_ROOT/ihp-sg13g2. The Python packages that the project imports (numpy, gdstk, klayout, psutil
for the kit's PCell library, and the test runner pytest) are in requirements.txt. Work in a
virtual environment, since signoff runs the posts with the `python3` on your PATH. From a fresh
clone, follow these lines from top to bottom:

    python3 -m venv build/venv && . build/venv/bin/activate
    make sim      # the whole circuit at typical (function, sfdr, settle, power, model), printing its figures
    make check    # pytest, the layout rules, then the whole `signoff run` of each configuration in
                  # signoff/ (the four blocks, the macro, noshold.toml, then the bottom-plate
                  # variant's noshold_bp.toml); CI (.ci/run) calls this

The last line of each `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending, which lists every row not met
(with its figure) and every part of the specification not built yet.

Both install the packages once into that `python3` and build what they need first (`make
merged`, below). The other targets:

| target | what it does |
|---|---|
| `make requirements` | installs requirements.txt into `python3` (once for each interpreter) |
| `make tables` | regenerates tables/*.csv from ngspice sweeps |
| `make dac` | types out ip/nsh_trimdac.sp |
| `make gds` | draws the four blocks and the macro into build/gds/ |
| `make lef` | writes the macro's LEF abstract, build/lef/noshold.lef, with Magic's lef write |
| `make merged` | draws the blocks and the macro (`make gds schematic`), extracts each with Magic through signoff and merges its fingers into build/merged/CELL.spice, the netlists that every run simulates |
| `make rules` | measures LU.b and the wide-metal spacing on every block and on the macro, each margin printed |
| `make picture` | draws doc/nsh_core_layout.png and doc/noshold_layout.png from the GDS |
| `make plots` | draws the datasheet's curves (doc/*.png) from the last whole run, with tools/plots.py (needs matplotlib, outside CI) |
| `make crossings` | runs each block's shortest bench, and the pd and wake benches, at the crossings, then the variant's switch, oxide and gap benches, outside CI |
| `make sim-bp` | runs the bottom-plate variant at typical (function, sfdr, settle, power, noise), printing its figures |
| `make bp-compare` | prints the SFDR at typical of the variant as built, with S2 on phi1, with S2 opening after S1, and of noshold, outside CI (tools/bp_compare.py) |
| `make clean` | removes build/ and spec/ |

## The posts and scripts

signoff runs each post after its bench, and each trim bench as its command, from the project's
root with SIGNOFF_DIR (the run folder) and SIGNOFF_VDD (the corner's supply in volts) set. You run
the tester and the table writer yourself.

| command | reads | prints |
|---|---|---|
| `python3 -m noshold.post BENCH` (function, sfdr, settle, droop) | $SIGNOFF_DIR/BENCH.dat, the record that the deck's wrdata writes | the bench's figures |
| `python3 -m noshold.noise` | the files that benches/noise.sp writes, the run's netlist, $SIGNOFF_TEMP | noise_uv, its parts by block and the checks of the estimate |
| `python3 -m noshold.oxide BENCH [MACRO]` (oxide_sine, oxide_alt; bp_oxide with noshold_bp) | $SIGNOFF_DIR/BENCH.raw with every node, the run's netlist, ip/MACRO.sp | vg_max_v, vds_margin_mv, vds_margin_macro_mv, the worst devices on stderr |
| `python3 -m noshold.bp_post BENCH` (bp_function, bp_sfdr, bp_settle) | $SIGNOFF_DIR/BENCH.dat; gp and gn hold the variant's hold signal phi1e + vdd - phih, s2 S2's gate | the variant's figures, in LSB of 12 bits; settle_error_mv 10 ns after S2 opens, out_cm_10ns_v, track_diff_mv |
| `python3 -m noshold.bp_noise` | bp_noise_track.raw and bp_noise_hold.raw that benches/bp_noise.sp writes, the run's netlist | noise_uv, each state's total and its parts by block (s1, s2, s3, ota, bias, dac, clock, source, other) |
| `python3 tools/bp_compare.py [--corner C]` (`make bp-compare`) | the tree, copied and patched for each comparison | each run's SFDR, HD2, HD3 and HD5, and a table of the four |
| `python3 -m noshold.wake pd` | $SIGNOFF_DIR/pd.dat: clk, pd, the vdd and ibias pin currents and every clock generator node | pd_current_ua (mean over whole clk periods), vdd_current_ua, toggling_nodes (nodes that cross vdd/2), nodes |
| `python3 -m noshold.wake wake` | $SIGNOFF_DIR/wake.dat, the record with pd | wake_cycles (the clock cycle after pd falls from which every held sample lies within 0.5 LSB of a sine fitted to the last 8), wake_ns, holds, the fit's amplitude and offset |
| `python3 -m noshold.wake powerup` | $SIGNOFF_DIR/powerup.dat with the supply, powerup.raw and powerup_fast.raw with every node, the run's netlist | startup_cycles (as wake_cycles, counted from the supply reaching 95 %), startup_ns, vg_max_v over both ramps and each ramp's own |
| `python3 -m noshold.trim bench yield` (row trim_yield) | $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_TEMP | offset_before_mv, code, offset_mv, trimmed_ok |
| `python3 -m noshold.trim bench worst` (rows offset_trimmed*) | the same and $SIGNOFF_SEED | output_offset_sigma_mv (the spread of the 40 offsets before trim at the output), code_1 to code_3, offset_before_mv, offset_27c_mv, offset_mv, trim_failures |
| `python3 -m noshold.trim tester --out FILE` | the kit's models and the leaf cells | the code, written to FILE only on PASS (doc/trim-procedure.md) |
| `python3 -m noshold.model_bench model` (row sndr_model) | $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER, $SIGNOFF_TEMP | each parameter, sndr_db, sfdr_db, HD2, HD3, HD5, cpu_min; model_parameters.json in $SIGNOFF_DIR |
| `python3 -m noshold.model_bench model_check` (row model_agreement) | the same | each parameter, the model's and the transistors' SFDR and harmonics, sfdr_delta_db, cpu_min |
| `python3 tools/readme_table.py [RUN]` | RUN/spec/table.md, by default build/signoff/noshold | the results table above, into README.md |
| `python3 tools/datasheet_table.py [RUN]` | RUN/spec/values.csv | the characteristics table, every row at every corner, into doc/datasheet.md |
| `python3 tools/bench_cpu.py [RUN]` | RUN's run folders, by default build/signoff/noshold | the CPU-minutes of each bench, from the span of each run folder's files and, for the trim and model benches, their own ngspice CPU |
| `python3 layout/merge_fingers.py MAGIC SCHEMATIC OUT --cell CELL` (`make merged`) | Magic's flat netlist and the cell's schematic with its subcircuits | the count of fingers and devices and both capacitance totals; OUT only when every finger has its instance |
| `python3 tools/netlist_compare.py BENCH --corner C [--reltol R,...] [--netlists finger,merged,schematic] [--samples N] [-j N]` | signoff/noshold.toml, copied under build/compare/ with one netlist and reltol each | each run's CPU-seconds and every figure that its post printed |
| `python3 tools/plots.py [RUN]` | RUN's run folders and report.json | doc/spectrum.png, settling.png, trim.png, sfdr_frequency.png, wake.png |
| `python3 tools/wire_caps.py MACRO BLOCK...` | the macro's and the blocks' flat netlists from Magic (build/magic/) and ip/noshold.sp | each net between blocks: the macro's capacitance, its blocks', the wire's, its budget; the pair outp and outn; exits 1 when a budget is missed |
| `python3 tools/pin_map.py [GDS]` | the macro's GDS, by default build/gds/noshold.gds | the pin map of the datasheet (pin, edge, metal, position) and the outline's size |

Each figure is a line `name = number`. When a reading can't be made (a missing or garbled record,
a hold that is not shown to be held, a record that is not the bench's), a post prints the reason
on stderr and exits 1 with no figure, never a zero or a default. A trim bench exits 0 when its
simulations ran, whatever its checks said (a failed trim prints trimmed_ok = 0), and 3 when a
simulation fails.

noise_uv, in uV rms differential at the outputs, adds two parts in power. The first is the output
noise in hold (followers, bias, trim DAC and the switches' leakage tail). The second is the hold
nodes' noise in track, which freezes at the hold edge, times the follower's gain.
The oxide post walks the run's netlist from the macro's blocks (xcore, xclk, xbias, xdac) down to
the kit's MOS, in the schematic core or the flat extracted one. vds_margin_mv covers nsh_core,
whose budget bounds drain-source. vds_margin_macro_mv covers the whole macro and is printed only,
since the clock generator's stack nodes overshoot the rails at their edges.

## Layout of the tree

| folder | what it holds |
|---|---|
| ip/ | the circuit, one subcircuit a file, with ip/junctions.py (junction areas) and ip/nsh_trimdac.py (types out the DAC's netlist) |
| layout/ | one script a drawn block (nsh_core.py, nsh_clockgen.py, nsh_bias.py, nsh_trimdac.py) on the helpers of draw.py, noshold.py (the macro), lef.tcl (Magic's LEF abstract), merge_fingers.py (the extracted netlist with its fingers merged), rules.py (the layout rules that the project measures), picture.py (the layout's PNG) |
| benches/ | plain ngspice decks, one a row: tb_noshold.sp is the common bench around the macro, with macro_wires.sp (the wires between blocks at their budgets), macro_sfdr.sp runs the whole macro extracted flat, core_sfdr.sp drives the core alone, cg_gap.sp, bias_wake.sp and dac_monotonic.sp are the drawn blocks' rows, wells.sp adds the boost wells' junctions, core_wireloads.sp holds the core's wire estimates for the trim tester, which stays on the schematic. The variant's decks are named bp_*.sp around tb_noshold_bp.sp, with bp_wires.sp (its wires, estimated) and bp_wells.sp (its boost wells' junctions) |
| noshold/ | the product code: the posts of the transient benches (post.py, timebase.py, sinefit.py, spectrum.py, settle.py) and their readers (waveform.py, rawfile.py), the noise estimate (noise.py), the oxide check (oxide.py), the trim search with its ngspice backend (trim.py, ngspice.py), the model (model.py) and its parameter runs and benches (model_bench.py), and the variant's posts (bp_post.py, bp_noise.py) |
| tests/ | pytest, with the inputs that the project wrote in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | noshold.toml (cells, benches, own rows, the clock and switch-gate faults), noshold.limits.toml (an equal copy of the locked specification rows), nsh_core.toml (the drawn core alone, with the layout fault), nsh_clockgen.toml, nsh_bias.toml and nsh_trimdac.toml (each drawn block alone), noshold_macro.toml (the whole macro with its LEF), noshold_bp.toml and noshold_bp.limits.toml (the bottom-plate variant and its own limits), pending |
| doc/ | datasheet.md (the user's guide to the macro, with its curves), design-notes.md (each design failure with its cause and fix, the extraction figures, CPU-minutes per bench, the crossings, the model's attempts), design_review.rst (review findings, their tests and states), trim-procedure.md (the tester's procedure), the PNG curves, nsh_core_layout.png and noshold_layout.png |
| crossings/ | the corners of `make crossings` for noshold and for the variant, outside CI, which runs only what is in signoff/ |
| tools/ | readme_table.py and datasheet_table.py, which write the results tables from a run, plots.py, which draws the datasheet's curves, bench_cpu.py, which counts each bench's CPU-minutes in a run, netlist_compare.py, which runs a bench per finger and merged side by side, wire_caps.py, which sets the wires between blocks against their budgets, pin_map.py, which prints the macro's pin map, and bp_compare.py, which prints the variant's SFDR beside top-plate sampling and noshold's |
| tables/ | gm/ID and inverter-delay tables with their generator (`make tables`) |
