# noshold design notes

This is the designers' record of each design failure met while building the macro, with its cause
and its fix, and of the decisions that the plan asked to record. Each figure names the run that
made it, so that you can repeat it. The notes before "The drawn core" come from the schematic
(ip/*.sp with junction areas and estimated wire loads). From there on, each figure says whether
it comes from the extracted core or from the schematic.

## Follower current source out of saturation at ss_cold (R1)

- Seen: `signoff sim signoff/noshold.toml headroom --corner ss_cold` (ibias +20 %, input swept
  0.05 to 0.35 V) printed margin_mv = 24.8, under the 30 mV that R1 asks for.
- Cause: the first-cut current source mcs was 15 fingers of 5 um x 1 um at 180 uA (2.4 uA/um,
  gm/ID about 8 at ss, -40 C in tables/gmid_pmos.csv), so VSD_sat was near 0.19 V.
- Fix: mcs doubled to 30 fingers (1.2 uA/um, gm/ID about 12), and the bias diode and the DAC
  mirror to two fingers each, so the ratio stays 15 and the follower current 150 uA. The same run
  then printed margin_mv = 65.2 (VSG of the follower at most 519 mV). Power at tt went from 0.436
  to 0.467 mW (`signoff sim ... power --corner tt`).

## Non-overlap gap short at ff_hot (R11)

- Seen: `signoff sim signoff/noshold.toml clockgen --corner ff_hot` printed gap_ns = 0.096, under
  the 0.1 ns of R11 (tt gave 0.162, ss_cold 0.290). The gap runs from the switch gate falling
  below vin + VT to the first of phi2 rising through VT of mcb or phi2b falling through
  vdd - abs(VT) of mct.
- Cause: the non-overlap chains of nsh_clockgen were three unit inverters (about 25 ps each at ff).
- Fix: five inverters in each chain. The same bench then printed 0.217 ns (tt), 0.136 ns
  (ff_hot) and 0.134 ns at ff, 1.32 V, -40 C (`--corner ff_hot --at temp=-40`, the R11
  crossing). phi1 stays high 12.2 to 12.3 ns (>= 11 ns).

## Boost capacitor drained at the hold edge, cb below vss (R12)

- Seen: `signoff sim signoff/noshold.toml oxide_alt --corner ff_hot` (each input alternating
  between 0 and 0.40 V on successive samples) printed vg_max_v = 1.671 (limit 1.65), where mn saw
  phi1 against its source cb at -0.50 V. The waveforms (every node in oxide_alt.raw) showed ct
  falling from 1.14 to 0.53 V and cb to -0.50 V within 0.2 ns of the hold edge.
- Cause: phi1b, one inverter after phi1, started the gate discharge before mpp (0.3 um / 0.2 um)
  had pulled p up to ct, so mt was still on and moff discharged the boost capacitor with the gate.
- Fix: mpp 1 um / 0.13 um (p rises in about 50 ps), and phi1b made non-overlapping with phi1 in
  nsh_clockgen. phi1b is now a NOR of n1 and phi1 delayed two stages, which falls before phi1
  rises and rises two stages after phi1 falls.

## cb below vss at the start of track (R12)

- Seen: with the hold edge mended, the same bench still showed cb at -0.54 V and then -0.34 V,
  now at the start of each track (vg_max_v = 1.84, then 1.62).
- Cause: when mt connects the charged capacitor to the gate, cb floats until the gate is high
  enough for mb. The gate's first charge comes from the floating pair, which drops below vss.
  The discharge path (phi1b) also still overlapped phi1's rise by a stage.
- Fix: xmbp (NMOS, gate phi1, 2 um) ties cb to vin as soon as phi1 rises, and phi1b falls a stage
  before phi1 rises (the NOR above). cb then dips to -0.25 V at most (ff_hot), and vg_max_v read
  1.53 V.

## Kick on a clock-generator node (R12)

- Seen: after those fixes the worst gate in the same run was a4 (input of the phi1b NOR), at
  0.27 V below vss, with abs(VGD) 1.586 V on xa4's NMOS.
- Cause: a4 drove the NOR's inner series PMOS, whose gate-drain capacitance sits on phi1b, from a
  unit inverter.
- Fix: a4 on the NOR's outer PMOS and xa4 at size 4.

## Drain-source above the supply in the switch's top-plate PMOS (R12)

- Seen: oxide_alt at ff_hot read -407 mV for the supply less the largest abs(VDS), on mt (ct at
  vin + k vdd, up to 1.73 V, against the discharged gate at 0 V, between the hold edge and phi2's
  rise).
- Cause: in this bootstrap topology mt alone stands between the boosted top plate and the
  discharged gate.
- Fix: xmq, a PMOS in series with mt, with its gate on cb and its well on ct. In hold it holds
  their middle node at cb + abs(VT), so each sees about half. The core's margin then read -41 mV
  in the first full run (row core_vds missed), now on mn.

## Drain-source above the supply in mn (R12, row core_vds)

- Seen: in the first full run, oxide_alt at ff_hot read core_vds -41.2 mV. In hold p sits at ct, a
  full vdd above cb. At the start of track the phi1 edge, through the gates of mbp, mn and mpp,
  lifts the floating capacitor pair (only about 11 fF to ground) and p more than cb, so mn saw
  1.361 V.
- Fix: xmnp, an NMOS with its gate at vdd in series with mn (as mprot is with moff), keeps mn's
  drain at or below vdd - VT. The same bench then printed vds_margin_mv = 83.7 (worst now mpp,
  1.236 V) and oxide_sine 91.4. Function at ss_cold (0.381 LSB), settle at ss_cold (0.0026 mV)
  and the clockgen gap at ff_hot (0.144 ns) were all unchanged within their noise
  (`signoff sim ... --corner C`).
- The clock generator's NOR stack nodes overshoot the rails by up to 0.19 V at their edges. This
  is printed as vds_margin_macro_mv and not judged, since the budget bounds drain-source in the
  switch.

## Noise over the limit and the hold capacitor decision (R2)

- Seen: `signoff sim signoff/noshold.toml noise --corner tt --at temp=85` printed noise_uv = 179.2
  against 150 (ss_hot 183.0, ff_hot 181.5, all .noise estimates on the schematic). The followers
  gave 159 uV in hold against a budget of 107 uV. The current source mcs is as noisy as msf
  (noise factor about 2, not the 1.5 of the plan), and the R1 widening of mcs added about 8 uV.
- Attempts, each one run of the same bench at tt, 85 C, read 166.9 uV with CH = 3 pF alone,
  147.2 uV (2 % margin) with an extra 1 pF at each output, and 143.5 uV (4 % margin) with
  cap_cmim 1.2 pF at each output in nsh_follower.
- Fix: cap_cmim 1.5 pF at each follower output (C_L about 2.8 pF, tau about 1.17 ns at tt) and,
  as R2 asks when the margin is under 10 %, CH raised from 2 to 3 pF. The bench then read
  125.9 uV at tt, 85 C (16 % margin). The figures at ss_hot and ff_hot are those of the first
  full run (below).

## Reading window ran into the next track at ss_cold

- Seen: with `signoff sim signoff/noshold.toml settle --corner ss_cold` the post refused the
  record, "output moves 0.0513 LSB over the window (max 0.05 LSB)".
- Cause: at ss_cold the switch gate takes about 0.3 ns to rise to vdd/2, and xmbp (gate phi1)
  kicks the inputs before that. The window ended 0.1 ns before the gate's mid level, inside the
  start of the next track. A slow start-up of the bias node vb, about 70 ns from the DC point
  behind the sources' 2.4 pF of gate, was found on the way. The bias filter went from 39 to
  10 kohm and the settle bench's step moved to 252 ns, but neither mended the reading.
- Fix: noshold/timebase.py ends a hold where a gate, rising again, passes 0.1 vdd. The same
  record then read settle_error_mv = 0.00065.

## Held outputs still settling at the end of hold at ss_hot

- Seen: with `signoff sim signoff/noshold.toml sfdr --corner ss_hot` (with the 1.5 pF output
  capacitors above and 150 uA a follower) the post refused 52 of 64 holds, the output moving
  0.05 to 0.08 LSB over the reading window. After each hold edge the output settled with a time
  constant near 2 ns, from the 20 mV or so by which it lags a near-Nyquist input in track.
- Cause: tau = C_L / gm_sf passed the 1.2 ns budget at ss_hot once C_L grew to about 2.8 pF.
- Fix: followers at 200 uA (msf 54 fingers, mcs 40 fingers) at the same current densities, so
  VSG, VSD_sat and the R1 margin stay. The DAC unit rose to 0.83 uA (NMOS diode of 12 units), so
  that the trim step stays near 0.55 mV. The runs after the change, all on the schematic
  (`signoff sim ... --corner C`), read as follows.

| bench | corner | figure |
|---|---|---|
| sfdr | ss_hot | 66.3 dB (HD3 -66.3 dBc) |
| headroom | ss_cold | 65.9 mV |
| trimdac | tt | 0.548 mV a step |
| power | tt | 0.568 mW |
| noise | ss_hot, 85 C | 130 uV |

## Trim DNL at the 15 to 16 step with mismatch (R9), found at a crossing

- Seen: `make crossings` (trimdac at ss, 1.08 V, 27 C with 10 fixed-seed mismatch samples) printed
  dnl_15_16 from -0.314 to 0.002 LSB (sigma 0.107), with sample 7 outside abs(DNL) <= 0.3.
- Cause: DAC units of 0.5 um x 8 um. The sigma of a unit, about 1.9 %, was over the 1.8 % of the
  budget, on a systematic step error of -0.09 LSB.
- Fix: units (and the NMOS bias diode) at L = 16 um. The same run then read -0.253 to -0.010 LSB
  (sigma 0.075) at ss, 1.08 V, 27 C and -0.207 to 0.026 at tt
  (`signoff sim ... trimdac --samples 10`).

## Offset reading from the DC point (R13)

- Seen (trim benches, benches/offset.sp, seed 1 at tt): one track and one hold from the free DC
  point read -0.155 mV, and -0.184 mV after four periods, still moving. ngspice's DC point leaves
  the hold nodes floating at about 0.73 V (the follower's gate leakage against the off switch),
  so the first track kicks vb.
- Fix: `.ic` on the hold nodes at the input level, without uic, so that it holds them only while
  the DC point is solved. One reading then gave -0.19666 mV against -0.19628 mV after four
  periods.
- Seen next: with `.ic`, the operating point failed at ss, 1.08 V, -40 C ("timestep too small").
  Fix: `.option noopiter` (skip the plain Newton step). A sweep over ss, tt, ff x 1.08, 1.2,
  1.32 V x -40, 27, 85 C at codes 0 and 31 then converged everywhere.
- The runs' logs carry OSDI warnings from the bias filter resistor xdut.xbias.xrf ("voltage is
  greater than specified by vmax"), not looked into at the time (the note on D2 below covers
  them).
- Trials through `noshold/ngspice.py` (runs not named) that the backend rests on. `reset` keeps
  the sample's mismatch: a trial gave the same offset to the last digit after alterparam, reset
  and back, and `test_session_at_tt` checks it on every run. ngspice uses a deck's first
  `.option seed`: a deck with the header's seed=1 and then seed=1001 drew sample 1, and with
  seed=1001 first it drew sample 1001. Output steps of 0.5 and 2 ns agreed to 0.2 uV.

## Failures met in the measurement code and the noise bench

- Input read at the hold edges (function post). On the tt record of the first whole-circuit run,
  reading the input at each hold edge gave 0.3022 V differential amplitude and a delay of
  0.112 ns, because the switch kicks the input pins through the 50 ohm source at the edge (about
  2 LSB). Fix: the input's amplitude and phase come from a fit of the whole input waveform over
  the samples' span, which gave 0.29998 V and 0.026 ns. The held samples are still read at the
  edges.
- A gate glitch in the middle of a hold shortened the hold and still passed the held-window check
  (found by a planted one-line bug in a throwaway copy of noshold/timebase.py). Fix: each hold's
  end (the gate's next rise) must also follow a clk-pin rise by at most 2 ns.
- Droop first read from 1 ns after the hold edge gave 2.18 mV at ff_hot (`signoff sim
  signoff/noshold.toml droop --corner ff_hot`). The hold node still followed the follower's
  settling through its gate-source capacitance for a few ns, a linear effect, not leakage. Fix:
  droop is read from 8 ns after the edge, where the settling budget places it (0.032 mV in the
  second full run).
- Noise, hold DC point. The follower's gate leakage (about 80 pA) pulled each hold node to about
  0.63 V at DC, putting the followers at the wrong operating point. Fix: the deck reads that
  current with the hold nodes pinned at the input, then removes it with noiseless DC current
  sources, so the hold nodes sit within 0.3 mV of the input.
- Noise, track part. Read on hp/hn it kept growing with the upper frequency limit (the cap_cmim
  model's series resistance adds noise there). Fix: read on the capacitors' inner plate nodes,
  whose charge is what the hold keeps (79.3 against 80.1 uV at tt in the first cut).
- Noise, device list. ngspice lists a line for each OSDI device itself, with a meaningless value
  (172 V), beside the lines of its noise sources. The post leaves that line out and checks that
  the parts add up to the total within 1 %.

## CPU-minutes of each bench in the first full run (R13)

From `signoff run signoff/noshold.toml` on 2026-12-25 (8 cores, 6.5 min wall, 47.5 CPU-min by
`time`, SIGNOFF OPEN). report.json gives seconds per check only, so each bench's figure below is
the sum over its run folders of the span of their files' times. Each run has one ngspice thread,
so this is about its CPU time.

| bench | CPU-min | runs |
|---|---|---|
| trim_worst | 27.5 | 8 (4 corners x 2 samples, each 40 seeds of one track and one hold plus three trims) |
| trim | 8.3 | 40 samples |
| sfdr | 6.3 | 4 |
| function | 1.6 | 4 |
| settle | 1.4 | 4 |
| trimdac | 1.0 | 14, with 10 mismatch samples |
| noise | 0.6 | 3 |
| droop | 0.4 | |
| oxide_sine | 0.4 | |
| oxide_alt | 0.4 | |
| clockgen | 0.3 | 4 |
| power | 0.3 | |
| headroom | under 0.1 | |
| in all | 48.4 | against the 150 of the plan |

The planted fault reran the function bench at four corners in 23 s wall. The second full run,
after the bootstrap changes, took 6.3 min wall and 46.4 CPU-min (`time`).

## Switch on-resistance and boost ratio k (nsh_bootstrap budget)

The bench is `signoff sim signoff/noshold.toml bootstrap --corner C` (whole macro, inputs 0.35
and 0.05 V static, read halfway through a track phase). The table gives its figures for the
first cut and for the two attempts below.

| corner | Ron, first cut | k, first cut | Ron, first attempt | k, first attempt | Ron, second attempt | k, second attempt |
|---|---|---|---|---|---|---|
| tt | 72 ohm | 0.854..0.873 | 60 ohm | 0.864..0.882 | 60 ohm | 0.864..0.883 |
| ss_hot | 104 ohm | 0.869..0.888 | 86 ohm | 0.878..0.896 | 90 ohm | 0.861..0.883 |
| ff_hot | 68 ohm | 0.831..0.854 | 57 ohm | 0.842..0.864 | 55 ohm | 0.860..0.880 |
| ss_cold | 96 ohm | 0.872..0.891 | 78 ohm | 0.880..0.898 | 82 ohm | 0.866..0.888 |

- Seen: with m1 at 12 um and cboost 300 fF (the first cut), Ron was over 100 ohm at ss_hot and k
  under 0.85 at ff_hot.
- Fix, first attempt: m1 to 14 um and cboost to 350 fF (15.2 um square).
- Still missed after it: k_min 0.842 at ff_hot. k fell with the input, about 0.02 over 0.3 V,
  since the top plate's parasitics to ground are charged from the boost capacitor. It fell with
  the corner too, about 0.035 from ss_cold to ff_hot, of which 0.028 came from cap_cmim alone
  (the same ff transistors with wcs passives gave 0.870..0.886 where bcs gave 0.842..0.864,
  `signoff sim crossings/noshold.crossings.toml bootstrap --corner ff_passives_wcs`). That is a
  span of 0.056 against the window's 0.05, so a larger cap_cmim only moved the miss to k_max at
  ss_cold.
- Fix, second attempt: the boost capacitor made an NMOS in inversion (gate ct, channel cb,
  2 x 7 um x 2 um, about 320 fF), whose oxide tracks the switch's gate oxide. k then read
  0.855..0.888 over the five crossing corners, and Ron 44.8 to 84.1 ohm at the crossings.
  oxide_alt at ff_hot read 1.497 V, with a core drain-source margin of 73 mV.
- On the way the DC point at ss_cold failed ("timestep too small"). `noopiter` (skip the plain
  Newton step, as the offset bench had found) is now in the [spice] options of every bench.

## Crossings (`make crossings`, 2026-12-25, schematic)

Each block's shortest bench ran at the five corners of crossings/noshold.crossings.toml, outside
CI. The benches are bootstrap (switch and boost), headroom (follower and bias), clockgen, and
trimdac (DAC and bias). Read the figures against the rows of signoff/noshold.toml.

| crossing | k (min..max) | Ron ohm | headroom mV | gap ns | phi1 high ns | trim LSB mV | range mV |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, ibias +20 % | 0.866..0.888 | 81.9 | 65.9 | 0.378 | 11.94 | 0.477 | 7.40 |
| ff, 1.32 V, -40 C (fastest edges, R11) | 0.867..0.883 | 44.8 | 396.7 | 0.134 | 12.27 | 0.463 | 7.17 |
| ff, 1.08 V, 85 C | 0.855..0.881 | 74.5 | 167.9 | 0.207 | 12.16 | 0.598 | 9.27 |
| ss MOS, bcs passives, 1.08 V, 27 C | 0.864..0.885 | 84.1 | 61.8 | 0.374 | 11.94 | 0.529 | 8.20 |
| ff MOS, wcs passives, 1.32 V, 27 C | 0.864..0.881 | 49.2 | 396.6 | 0.136 | 12.27 | 0.539 | 8.35 |

Every figure is inside its row's limit. The trim LSB rows are defined at 27 C only, since the
step moves with temperature and the 2.0 mV trimmed-offset row covers that (R9). The -40 C and
85 C steps above are therefore recorded, not judged. With 10 fixed-seed mismatch samples at the
slow cold crossing (`signoff sim crossings/noshold.crossings.toml trimdac --corner ss_1v08_m40
--at ib=12u --samples 10`) the 15 to 16 DNL read -0.266..-0.008 LSB and the smallest step
0.349 mV.

## The drawn core

`layout/nsh_core.py` (`make gds`) places each device as a static copy of the kit's PCell
(SG13_dev, one variant at a time through klayout.db) and wires the core with gdstk. Each half has
a row of switch devices between two routing channels of Metal3 tracks, reached by Metal2 stubs
from the source, drain and gate pads, with Metal4 links between the channels. Below it lie the
hold capacitor, then the follower and its current source, each over its own channel, and the
output capacitor at the bottom. The P half is the N half mirrored about the centre line. The core
measures 122.4 um x 125.1 um. `signoff run signoff/nsh_core.toml --only drc,lvs,pex` passes DRC
and LVS (2026-12-25, final layout).

Failures met on the way, each from that same run:

- NBL.a at every n-well tie. The kit's ntap1 draws nBuLay, and its union with the buried layer
  that the DRC deck derives from a large n-well (the well shrunk by 1.5 um and grown by 0.5 um)
  left notches under 1 um. Fix: the n-well ties are drawn by hand (Activ, contacts, Metal1), with
  no nBuLay.
- LU.a in the follower and current-source wells. A tie at one end of a 48 to 55 um device left
  its far fingers more than 20 um away. Fix: a tie strip under the whole length of each device.
- M2.d, M3.d, M4.d at single via stacks (0.29 um landings are under 0.144 um2), and M2.b notches
  between the landings of short stubs. Fix: stack landings of 0.40 um, stubs as wide as the
  landings and at least 0.6 um long.
- LVS found the output capacitors' bottom plates open (their Metal5 tab to the vss strap started
  beyond the smaller plate). Fix: each tab starts inside its own plate.

## Hold feedthrough on the extracted core

- Seen: the core bench (`signoff sim signoff/nsh_core.toml core --corner tt`, extracted) refused
  52 of 64 holds, where the held output moved 0.17 LSB over the reading window while the input
  moved 124 LSB. The schematic of the same bench read 78.7 dB and passed every hold.
- Cause: in hold each hold node followed its own input through 4.6 fF (extracted hn to inn),
  0.15 % of CH. About 1.5 fF of it lies inside the switch itself, which no wiring can avoid. These
  are the drain and source Metal1 strips of the kit's PCell, 7 um long on both sides of each
  finger (1.46 fF in a one-device extraction of `nmos w=14u ng=2`). The rest came from the hold
  stub running down between the switch's two source stubs.
- Fix: the inputs now reach the switches from the channel above and the hold node leaves below.
  Each side has an off copy of its switch (gate at vss) from its hold node to the opposite input,
  drawn from the same PCell beside the switch. The copy couples the other input by the same
  amount, so the two cancel in the differential sample (extracted, hn to inn 1.478 fF and hn to
  inp 1.481 fF). The core bench then read 77.97 dB at tt on the extracted core with every hold
  passing.
- The same run showed that the two switch gates saw different neighbours. The shared input tracks
  lay next to the gate track, the own input on one side and the other input on the other, and g
  read 7.95 and 8.75 fF. The input tracks now lie between the vss and vdd tracks, and both gates
  read 7.15 fF.

## Extracted capacitances against the layout budgets

Each figure is the sum of the wiring capacitors of a net in build/extracted/nsh_core.spice
(`signoff extract signoff/nsh_core.toml nsh_core`, capacitance only, final layout with the 1.2 pF
output capacitors). The two halves read the same to 0.01 fF.

| node | budget | extracted, a side | what sets it |
|---|---|---|---|
| g (switch gate) | 5 fF | 7.11 fF | 2.5 fF of it to the own input (the gate bar beside the input stubs), which moves with g in track |
| ct (boost top plate) | 3 fF of wiring, plus its n-well | 13.5 fF | 4.3 fF to vss is Magic's own figure for the n-well; 2.6 fF to cb and 2.7 fF to p, which follow the input in track |
| cb | 5 fF | 10.9 fF | the boost NMOS's source and drain strips beside its gate |
| hp, hn | 15 fF, equal within 1 fF | 50.6 fF, equal | 23.7 fF to the output and 21.9 fF to vss: the follower's gate fingers and strap beside its source and drain strips (54 fingers) |
| out | 30 fF | 88.4 fF | the follower's and current source's strips and the output capacitor's plate |
| phi1, phi1b, phi2, phi2b | 30 fF | 15.1, 4.5, 8.5, 6.4 fF | lines from the centre line out to the devices, at twice the track pitch |

g, ct (wiring), cb, hp/hn and out are over budget. The budgets of hp, hn and out were the
schematic's estimates. The extra capacitance sits inside the wide follower and current source
(their gate fingers beside their own source and drain strips), and adds 1.7 % to CH and 3.5 % to
the output load, equal on both sides. The rows that these budgets serve (k, sfdr, settling,
noise) are judged on the extracted core itself.

The n-well on ct (8.12 um x 4.62 um a side, 37.5 um2 and 25.5 um of edge) has 14.6 fF at 0 V and
9.1 fF at 1.3 V reverse bias, from the kit's n-well-to-substrate junction data (ddnwpsub in
diodes.lib, 70.1 aF/um2 and 471 aF/um at zero bias). Magic's extraction gives the well only a
fixed 4.3 fF (the ct-to-vss figure above), against what the plan assumed (no view at all), and it
gives each follower's well 34 fF. The benches add the kit's junction model on each ct
(benches/wells.sp), so that part of it is counted twice. Since the top plate moves from vdd to
vin + k vdd in track, that capacitance widens the spread of k over the input, so k is judged the
harder way.

## Boost ratio k re-centred on the extracted core

- Seen: with the estimated wire loads gone and the core extracted, k at tt read 0.879..0.899
  (scratch bench build/lead/kcheck.sp with inputs 0.35 and 0.05 V, read at 33 ns as the
  bootstrap bench does). At ss_cold, with the ct wells counted, it read 0.873..0.904, over 0.90.
- Attempts, each at ss_cold and at the crossing ff, 1.08 V, 85 C, with the wells counted:

| attempt | k at ss_cold | k at ff, 1.08 V, 85 C |
|---|---|---|
| boost NMOS 2 x 6.7 um (13.4 um) | 0.868..0.900 | 0.859..0.895 |
| ct's tracks moved between tracks that follow the input | 0.866..0.898 | 0.857..0.893 |
| 13.5 um | 0.867..0.898 | 0.858..0.894 |
| the switch rework above, 3 fF more on g | 0.860..0.890 | 0.852..0.886 |

- After the switch rework the boost NMOS went to 14.3 um, then to 14.1 um once the gates'
  neighbours were evened out.
- Then, with 14.1 um in the layout, k read 0.8673..0.8978 at ss_cold, 0.8586..0.8937 at ff,
  1.08 V, 85 C, 0.8682..0.8954 at tt, 0.8617..0.8938 at ss_hot and 0.8665..0.8933 at ff_hot.

## Operating point of the extracted core at ss_cold

- Seen: from the free DC point the extracted core's operating point failed at ss_cold ("Transient
  op failed, timestep too small", gmin and source stepping both failed), where the schematic
  converged. `rshunt`, more gmin steps and ngspice's plain Newton step did not help.
- Fix: `.ic` on the hold nodes at their inputs, as the offset bench already had, in every
  transient bench (it also gives the settled start that the sfdr record needs, below).

## Probes into the extracted core

signoff rewrites a probe into an extracted cell (`xcore.xswp.g` becomes `xcore.xswp_g`) only when
the cell's instance stands at the top of the deck. So `xdut.xcore.xswp.g` through the noshold
instance found no vector once the core was extracted (a small drawn cell in a scratch
configuration showed it). The benches therefore instantiate noshold's four blocks at their own
top level, wired as ip/noshold.sp wires them, and tests/test_bench_structure.py holds them to it.
If you write a bench that probes into the core, put its blocks at the deck's top level too.

## Benches rewritten on node voltages and bench currents

With the core extracted its devices are renumbered, so no bench may read a device's parameter or
a node inside a device. Each rewritten bench ran before and after the change on the same
schematic, with the leaf cells listed and the old wire estimates in place (`signoff sim
signoff/noshold.toml BENCH --corner tt`, and headroom also at ss_cold).

| bench, figure | before | after | how it reads now |
|---|---|---|---|
| bootstrap, k_min / k_max | 0.86433 / 0.88326 | 0.86433 / 0.88326 | unchanged, node voltages at 33 ns |
| bootstrap, ron_ohm | 59.673 | 59.819 | -50 uA then +50 uA into each hold node in the third track phase, 4.7 ns a level; the change of hold node less input pin over 100 uA |
| clockgen, gap_ns / phi1_high_ns | 0.21699 / 12.151 | 0.21687 / 12.151 | VT of m1, mcb and mct from replicas in the bench, each terminal held at its device's node by a bench-only source |
| headroom, margin_mv (tt / ss_cold) | 227.64 / 65.907 | 227.64 / 65.917 | the follower's own schematic included by the bench; VDSsat from a replica of mcs whose drain a bench-only source holds at the output |
| noise, noise_uv (tt, 85 C) | 126.69 | 127.28 | the track part on hp and hn, integrated to a tenth of the hold node's series-resistance corner (about 114 GHz) |

- Ron reads 0.2 to 0.6 % higher (ss_hot 90.00 to 90.58, ss_cold 81.93 to 82.15, ff_hot 55.06 to
  55.30 ohm), since the probe window lies later in track, where the gate has drooped 0.3 to
  0.7 mV. With 3.5 ns levels the follower's settling after each current step, through its
  gate-source capacitance, read 0.6 % high at tt, so each level lasts 4.7 ns.
- Noise on hp and hn grows with the upper limit (53.1, 58.7, 62.8, 65.7 and 68.1 uV for the track
  part to 3, 10, 30, 100 and 300 GHz). The followers' induced gate noise rises to about 100 GHz
  and the cap_cmim's series resistance adds noise above it. The post refuses the estimate if the
  figure moves more than 3 % between a third and three times the limit (it moves 1.0 %).
- Noise parts are sorted by the nets that each device touches, since the extracted core names
  its devices X0, X1 and so on.
- In the extracted noise bench the hold node, pinned to read its leakage and then released with
  that current taken out by a noiseless source, sat 2.9 mV off its input (the released operating
  point lands about 1.1 pA away, a cause not found). The deck adds one correction step (the
  offset times the measured conductance), which brings it within 0.12 mV. The schematic figure
  does not move.
- The trim tester (`python3 -m noshold.trim tester`) stays on the schematic, so it adds the
  core's old wire estimates from benches/core_wireloads.sp. Its offsets match the earlier tree
  to about six digits.

## Alternation of the sfdr record at ss_cold (D1)

- Seen: the sfdr run at ss_cold (second full run, schematic) printed sfdr_db 65.92 dB, hd3_dbc
  -65.92 dBc and, with the post's new figure, fs2_dbc -72.05 dBc (bins 30 and 28 at -70.8 and
  -74.3 dBc).
- Experiment: the same netlist ran for 131 periods (schematic, ss_cold), and records of 64 holds
  were read from later starts (below). From holds 26 to 66, HD3 read -71.2 to -71.3 dBc. A steady
  clocked circuit puts nothing new on fs/2 as the record moves, so the cause is the record's
  start.

| record from hold | fs2_dbc, dBc |
|---|---|
| 2 (the bench's record) | -72.05 |
| 10 | -90.9 |
| 18 | -108.2 |
| 26 to 66 | -115 to -125 |

- Cause: from the free DC point the hold nodes float at 0.66 V, so the first track pulls both
  outputs down by about 0.35 V, which pulls vb down 42 mV through the current sources' gate-drain
  capacitance. vb recovers with a time constant of about 81 ns (its filter with the sources'
  gates), so the first samples carry a gain error of -2.3e-3 that decays by 0.83 a period. Near
  Nyquist the samples alternate in sign, so the decay shows on bins 32, 30 and 28.
- Fix: every transient bench starts with the hold nodes at their inputs (`.ic` in
  benches/tb_noshold.sp), as the offset bench already did. On a copy of the ss_cold run it gave
  71.25 dB and fs2_dbc -106.2 dBc, and function at ss_cold read 0.104 LSB against 0.377 LSB. The
  fourth full run, core extracted, read fs2_dbc -107.9 dBc and sfdr_db 70.76 dB at ss_cold.
- For the model, this is start-up, not a steady spur. If you model a record that starts after a
  long hold, its first ten or so samples carry a gain error of up to 2.7e-3 at ss_cold.

## OSDI vmax warnings of the bias filter (D2)

- Seen (schematic, before the core was drawn): headroom at ss_cold logged `n.xbias.xrf.nr1:
  WARNING: V(i1,c) voltage is greater than specified by vmax` once. Headroom at ff_hot, power at
  ss_cold and ff_hot, and sfdr and function at ss_cold logged none.
- Cause: the rppd model (r3_cmc) compares the voltage of its body at terminal 1 with its bulk
  terminal (vss) against vmax, which the kit's card leaves at the model's default of 9.9e9 V. In
  operation that voltage is V(ibias), 0.507 V at ss_cold in headroom (12 uA), 0.521 V in power at
  ss_cold and 0.899 V at ff_hot, and it moves by at most 17 mV at the first track. Only an early
  iterate of the operating-point search passes 9.9e9 V. With `.nodeset v(ibias)=0.52
  v(vb)=0.52` in a copy of the deck the warning is gone and margin_mv stays 65.9075 mV. Removing
  `noopiter` does not remove it.
- Fix: none needed, since the bias network stays far inside the model's range.

## The kit's wide-metal check and LU.b

layout/rules.py measures the wide-metal spacing and LU.b on the drawn GDS. Run on two-line test
layouts and on the draft core, the kit's DRC deck found no pair between two wide lines side by
side. Its check compares a metal against its own wide part, where each wide line's own edge hides
its neighbour (a two-line Metal2 test with 1 um lines 0.22 um apart passed the deck). The script
also checks the wide parts against each other, and tests/test_rules.py keeps that case. The
deck's LU.b flags an N+ area only when all of it lies beyond 20 um of a tie, and it counts
uncontacted p+ as a tie. The script measures every point of N+ to contacted ties.

## Held output still settling at ss_hot on the extracted core

- Seen: the third full run (`signoff run signoff/noshold.toml`, core extracted) refused the sfdr
  record at ss_hot, where 16 of 64 holds moved 0.052 to 0.053 LSB over the reading window (at
  most 0.05 LSB). Each hold settled exponentially from the follower's tracking lag, 2.5 LSB 5 ns
  after the edge, with a time constant of 1.47 ns (median over 15 holds of that record).
- Cause: the extraction adds 89 fF to each output and 50 fF to each hold node (the follower's
  own gate fingers beside its strips), which the schematic's estimates put at 6 and 5 fF. The
  follower's time constant passed the 1.2 ns of the plan.
- Fix: the output capacitor from 1.5 to 1.2 pF (28.3 um square). The same bench then read a
  time constant of 1.34 ns, every hold passed and sfdr_db read 72.06 dB at ss_hot. Noise at
  85 C read 126.3 uV at ss_hot and 131.9 uV at ff_hot (`signoff sim ... --corner C`, extracted).

## Failures of the third full run, mended

- Noise at ss_hot. The hold node, released with its leakage taken out, sat 4.2 mV off its input
  after the single correction step (the post allows 2 mV). The deck now takes four correction
  steps, each the remaining offset times the node's conductance, and the run then read 126.3 uV.
- Trim readings at ss_cold. Every reading failed with the gate's second rise out of the run
  (`meas tre ... out of interval`), since the extracted core's heavier gate and phase lines move
  that rise past the 28.5 ns where a reading stopped. A reading now runs to 29.5 ns, and
  `signoff sim signoff/noshold.toml trim --corner ss_cold --at temp=27 --at vdd=1.08 --samples 0`
  then trimmed (code 16, -0.239 mV).
- The planted clock fault no longer applied to the rewritten ip/nsh_clockgen.sp. It was made
  again from the same two-line change.

## Crossings on the extracted core (`make crossings`, 2026-12-25)

The same five crossings as before, now with the drawn core extracted and the boost wells counted
(bootstrap and clockgen). headroom and trimdac are block benches on the follower, bias and DAC
schematics. Read the figures against the rows of signoff/noshold.toml.

| crossing | k (min..max) | Ron ohm | headroom mV | gap ns | phi1 high ns | trim LSB mV | range mV |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, ibias +20 % | 0.8673..0.8978 | 81.9 | 65.9 | 0.396 | 11.90 | 0.477 | 7.40 |
| ff, 1.32 V, -40 C (fastest edges) | 0.8736..0.8968 | 44.3 | 396.7 | 0.143 | 12.26 | 0.463 | 7.17 |
| ff, 1.08 V, 85 C | 0.8586..0.8937 | 74.6 | 168.0 | 0.221 | 12.14 | 0.598 | 9.27 |
| ss MOS, bcs passives, 1.08 V, 27 C | 0.8643..0.8958 | 84.1 | 61.9 | 0.393 | 11.89 | 0.529 | 8.20 |
| ff MOS, wcs passives, 1.32 V, 27 C | 0.8707..0.8951 | 48.9 | 396.6 | 0.146 | 12.25 | 0.539 | 8.35 |

Every figure is inside its row's limit, and k at ff, 1.08 V, 85 C is 0.8586, above the 0.856 that
the re-centring aimed at. As before, the trim LSB rows are defined at 27 C only, so the -40 C and
85 C steps are recorded, not judged.

## CPU-minutes of each bench on the extracted core

From the fourth full run (`signoff run signoff/noshold.toml`, 2026-12-25, 8 cores, 16.6 min wall,
124 CPU-min by `time`, SIGNOFF OPEN), counted as before from the span of each run folder's file
times.

| bench | CPU-min | runs |
|---|---|---|
| trim_worst | 70.3 | 8 |
| trim | 20.4 | 40 samples |
| sfdr | 15.2 | 4 |
| function | 4.0 | 4 |
| settle | 3.5 | 4 |
| droop | 1.2 | |
| oxide_sine | 1.0 | |
| oxide_alt | 1.0 | |
| bootstrap | 0.9 | 4 |
| trimdac | 0.9 | 14 |
| clockgen | 0.9 | 4 |
| noise | 0.8 | 3 |
| power | 0.6 | |
| headroom | under 0.1 | |
| in all | 120.7 | against 48.4 on the schematic |

The extracted core's 222 devices and their wiring capacitors make each transient about three
times slower. The trim runs dominate, each one track and one hold per reading. The planted clock
fault reran the function bench at four corners in 64 s wall.

signoff/nsh_core.toml after the last change (2026-12-25) gave SIGNOFF PASS in 3.2 min wall, with
the core bench at 9.4 CPU-min over its three corners, core_sfdr 70.98 dB at ss_cold (extracted)
and the layout fault caught by LVS. `make rules` on the same GDS read an LU.b margin of 5.30 um
and a wide-metal margin of 0.16 um on Metal4, where the two power straps lie 0.4 um apart beside
each other (1.07 um on Metal1, 0.75 um on Metal5).

## The model's parameter runs

The model bench (noshold/model_bench.py) runs two decks at each corner through the signoff header
and netlist, core extracted. benches/model_switch.sp gives Ron, k and the pedestal at seven input
levels, both sides at once. benches/model_follower.sp gives the follower's transfer at 41 levels,
its restoring current at 17 output offsets, its small-step time constant, the share of a gate
step that reaches the output, the share of an output kick that reaches the floating hold node,
the output noise in hold and the hold capacitors' value. Five failures were met on the way.

| seen | cause | fix |
|---|---|---|
| singular matrix at the copies of the hold capacitors | the copies float at DC | a noiseless 1 Gohm to ground, 0.02 % of the reactance at 1 MHz |
| `dc` sweep of the hold node fails its first point at ss_cold (gmin and source stepping) | ngspice's DC sweep start, where an operating point at the same level converges | one operating point a level, 41 levels of 10 mV |
| a value line read `@@val gn2Note: vhn: dc value used ...` at ss_cold | ngspice writes its notes on the error stream, merged into the output | the two streams are read apart |
| `&before: no such variable` | a vector of one analysis is gone once the next analysis makes its plot | each analysis prints its values before the next, and the middle level's output goes into a variable |
| the planted switch fault stopped at `Warning: singular matrix` | an intermediate step of a dynamic gmin stepping that then completed | such a warning counts only when the stepping does not complete (pytest case) |

## Model against transistors at tt (row model_agreement)

You can repeat each attempt with `signoff sim signoff/noshold.toml model_check --corner tt`.
Both attempts ran on the extracted core on 2026-12-25.

- Attempt 1, the plan's equations (Ron(vin), p(v), g(v), a linear follower with tau). The model
  read 81.48 dB and the transistors 78.10 dB on the sfdr record, so sfdr_delta_db was 3.37 dB,
  over the 3 dB limit. Taking each effect out in turn showed that the follower's static transfer
  sets the model's HD3 (-81.5 dBc), with Ron and the pedestal under 0.4 dB each.
- Experiment. The sfdr deck at tt ran again with the hold nodes saved (build/exp/diag_tt). The
  differential hold node carried HD3 at -95 dBc just after the edge and -87.3 dBc in the reading
  window, and the output -78.1 dBc. In hold the hold node moved by 0.211 times the output's own
  change, with 2.2 uV rms left over by that fit. The follower's gate capacitance, with its well on
  the output, couples the output's settling back into the floating hold node. What the output
  settles from is the follower's lag at the edge (9.8 mV rms a side), and that lag carries the
  follower's large-signal nonlinearity. Operating points with the output forced off balance gave
  a restoring current of -3.16 mS, -17.4 mA/V2 and -21 mA/V3 about balance at tt, nearly the same
  at every level (the slope moves 0.4 % from 0.05 to 0.35 V).
- Attempt 2, the model as it stands. The follower now settles on its restoring current r(d), its
  gate's fast steps reach the output by f (0.216 at tt), and in hold the output's change reaches
  the hold node by a (0.210 at tt). The pedestal table is read at the end of a static hold, which
  already holds a's share of the pedestal's own step, so the model takes it out at the edge. The
  model read 76.90 dB and the transistors 78.10 dB, so sfdr_delta_db is 1.20 dB. The table below
  takes each new effect out in turn (model only, parameters of the same run).

| model at tt, 19.375 MHz | SFDR, dB | HD3, dBc |
|---|---|---|
| everything | 76.90 | -76.90 |
| no hold coupling (a = 0) | 81.49 | -81.49 |
| no feedforward (f = 0) | 73.80 | -73.80 |
| linear restoring current | 80.90 | -80.90 |
| attempt 1 (linear, a = f = 0) | 81.49 | -81.49 |

- The fs/2 alternation (the review's D1) is left out of the model. The model is a periodic steady
  state: each track starts from the hold before it, and that start decays by e^-30 within the
  track. The transistors put the fs/2 bin at -120.8 dBc at tt and -107.9 dBc at ss_cold (fourth
  full run, core extracted). A record that starts after a long hold carries a gain error of up to
  2.7e-3 over its first ten or so samples at ss_cold, which the model does not show either.

## Cost of the model benches

The model bench costs 1.3 to 1.7 CPU-min a corner (switch runs 47 s, follower runs 28 s and the
model's two records at tt), within the plan's 3: `signoff sim signoff/noshold.toml model` at each
corner on 2026-12-25 and the fifth full run, core extracted. model_check costs 6.3 CPU-min at tt
in a run of its own and 5.8 CPU-min in the fifth full run, over the plan's 3, since the sfdr row's
transistor record alone takes about 4.5 CPU-min on the extracted core (295 s with other runs
beside it). A larger largest time step was tried on that record at tt (build/exp, core
extracted): 100 ps took 203 s and 200 ps took 162 s, and the SFDR moved by 0.2 dB while HD5 and
the fs/2 bin rose by 3 to 15 dB (the time step's numerical floor). model_check therefore runs the
row's own deck unchanged, and signoff/pending lists the budget as not met.

Two more attempts on 2026-12-25, each on a copy of the sfdr row's deck at tt from `signoff sim
signoff/noshold.toml sfdr --corner tt` (core extracted), one ngspice thread each, the three runs side
by side on an otherwise idle machine:

| deck | CPU time | SFDR | HD5 | fs/2 bin |
|---|---|---|---|---|
| the row's own (gear, reltol 1e-4) | 6.85 min | 78.10 dB | -109.4 dBc | -120.8 dBc |
| with `.option klu` (sparse solver) | 6.74 min | 77.95 dB | -115.4 dBc | -112.7 dBc |
| with `trtol=20` (against 7) | 5.85 min | 78.32 dB | -96.1 dBc | -115.6 dBc |

The KLU solver saves 2 % on a netlist this small (154 capacitors, about 60 transistors), and a
looser truncation tolerance saves 15 % while HD5 rises by 13 dB, the same numerical floor as the
larger time step. The row's record has 52,500 time points (40 ps at most, 1678 ns) at some 8 ms
each. It took 6.85 CPU-min on this machine against the 4.5 read before, and model_check would need
it about three times faster to meet 3 CPU-min. With three attempts
recorded the budget stays in signoff/pending as not met, with its best figure of 5.8 CPU-min.

The CI run of the same tree on a clean clone (commit f16a129, this session's machine) read the
bench's own `cpu_min` figure, which counts ngspice's CPU time: 2.13 to 2.33 CPU-min a corner for
model, within the budget, and 8.60 CPU-min for model_check.

## The planted switch fault

tests/faults/switch_gate.patch wires the main switch's gate to phi1 in ip/nsh_bootstrap.sp and in
layout/nsh_core.py alike, so that the core's LVS still matches, and its build is
`make gds schematic`. On a patched copy (`signoff sim ... model`, 2026-12-25, the patched core extracted)
the model bench read the broken switch as figures at ss_cold: Ron 56 ohm at 0.05 V and 226 ohm at
0.35 V, and sndr_model 46.7 dB, which fails 55 dB. At tt it read 59.3 dB. signoff reruns row
sndr_model at every corner, so the fault is caught at ss_cold: 46.74 dB there in the fifth full
run and in CI, two of the four corners under 55 dB.

## Settling figure at ff_hot is hold drift

- Seen: the worst settling figure, 0.0123 mV at ff_hot (fourth and fifth full runs, core
  extracted), is not settling. From 8 ns after the edge the output falls almost linearly, +12.3,
  +9.1, +5.7, +2.1 and -1.5 uV at 8 to 12 ns, about 3.5 uV/ns, which is the post's printed slope
  (3.51 uV/ns). At tt, ss_hot and ss_cold the output is within 0.4 uV of its final value by 8 ns.
- Cause: the held output drifts at ff_hot with the off switch's leakage (row droop, 0.014 mV), and
  the reading compares 8 ns with the window's mean about 3.6 ns later.
- Fix: none needed, the margin is 0.012 against 0.3 mV. The datasheet's settling curve says so.

## The fifth full run, with the model

`signoff run signoff/noshold.toml` on 2026-12-25 after the model and the switch fault went in:
SIGNOFF PASS, 26 of 26 rows met, both planted circuit faults caught, 26.4 minutes on 8 cores and
180 CPU-min by `time`. The model rows read sndr_model 63.51 dB at ss_hot (the worst corner,
64.74 dB at tt) and model_agreement 1.20 dB. The switch fault read 46.74 dB at ss_cold, two of the
four corners under 55 dB. Every other figure is the fourth run's to the digits printed, since no
circuit changed. The span of each bench's run folders, counted as before, with all 8 cores busy:

| bench | CPU-min | runs |
|---|---|---|
| trim_worst | 92.6 | 8 |
| trim | 26.3 | 40 |
| sfdr | 21.5 | 4 |
| function | 6.2 | 4 |
| model_check | 5.8 | 1 |
| model | 5.7 | 4 |
| settle | 4.8 | 4 |
| droop, oxide_alt, oxide_sine, bootstrap, trimdac, clockgen, noise, power, headroom | 9.0 | 33 |

The spans are longer than the fourth run's (trim_worst 70.3, sfdr 15.2) for the same decks, since
the model's runs now share the cores, so read them as wall time a run rather than pure CPU time.

## Cost of the trim readings (M2)

The two trim benches were about two thirds of CI's CPU. Every figure below is from this
session's machine on 2026-12-25, core extracted. The CPU of whole benches is `time` (user + sys)
around `signoff sim signoff/noshold.toml BENCH --corner C`, the runs side by side. The profile
and the trials of tolerances and records ran single readings through noshold/ngspice.py with
short throwaway scripts (not committed), on the extracted netlist and headers of those runs. On that machine the sfdr bench
took 223.5 CPU-s at ss_cold and 223.0 CPU-s at tt.

### Where the CPU went

At 324395f one trim_worst run at tt took 504 CPU-s for 138 readings (two samples, 1008 CPU-s),
and one trim sample at ss_cold 28 to 31 CPU-s for 8 or 9 readings. One session, profiled reading
by reading through noshold/ngspice.py with ngspice's `rusage` (seed 1001, tt), split as follows.

| part | CPU-s | how often |
|---|---|---|
| loading the kit's models and the netlist (9,851 lines) | 0.8 | once a process (a seed) |
| reset (alterparam takes effect) | 0.5 | every reading |
| operating point (gmin stepping) | 0.27, once 2.07 | every reading |
| transient of one track and one hold, 29.5 ns | 2.5, of which 2.33 is device evaluation | every reading |

The cost is per time step, not per process. A reading had 529 time points (146 of them
rejected) and 1,907 Newton iterations, at about 1.2 ms an iteration. The time points sit at three
clock edges, the start of track, the hold edge and the next start of track at 27 ns, which a
reading needed only to time its window. Between edges there are five points per 2.5 ns. Each
iteration evaluates every device. The extracted core has 196 PMOS instances, one for each finger
of the followers and their current sources, each with its own mismatch draw, so merging them would
change every sample's offset. ngspice's device bypass and looser abstol or vntol changed nothing,
and a tolerance changed while a run is paused does not take effect.

### Attempts

1. Readings in one record. A part's readings now run as one transient. The first starts from the
   DC point in hold as before. Each later reading is the next clock period, with its trim code
   and input step set by `alter` of the bench's sources (100 ps edges) where the run paused, at
   the gate's rise, which is the start of the track. The run pauses there (`stop when`), reads the
   hold that just ended and resumes. The output step went from 0.5 to 2 ns. A later reading then
   costs 1.7 CPU-s against 3.6, and the first 3.1.
2. Fewer readings. trim_worst ranks its 40 seeds by the mean of codes 15 and 16 at the output,
   without a gain reading for each seed, since over 16 seeds at tt the gain lay within 0.9864 to
   0.9868 (0.033 %), which can reorder only offsets within 0.3 uV. The three chosen read their
   gain, and offset_before_mv is input-referred as before. The sessions of the three largest so
   far stay open, so each trim goes on in the same record. A session loads its deck with the
   first reading's code, input and supply as its last parameters, so a record's first reading
   needs no reset. A run now makes 101 readings at tt and 110 at the other corners, against 138
   and 147.
3. Tolerances, each against the same reading with reltol 1e-5 (converged), seeds 1002 to 1006 at
   tt, one reading each (the table below).

| deck | CPU-s | largest distance from converged |
|---|---|---|
| the reading's own (gear, reltol 1e-4, chgtol 1e-14) | 2.7 to 2.9 | 1.64 uV |
| reltol 1e-3 | 1.4 to 1.8 | 11.9 uV |
| reltol 3e-4 | 2.0 to 2.2 | 2.0 uV |
| trtol 20 | 2.1 to 2.5 | 0.7 uV on seeds 1003 to 1006, 4.8 uV on seed 1002, 9 uV inside a record of eight readings (seed 1002) |
| trapezoidal and reltol 1e-3 | 1.2 | 43 uV (seed 1002) |
| chgtol 2e-14 | 2.2 to 2.4 | 1.59 uV |
| chgtol 3e-14 | 2.0 to 2.2 | 1.65 uV |
| chgtol 5e-14 | 1.7 to 2.0 | 4.9 uV |

benches/offset.sp then set chgtol 3e-14, which keeps the reading within the band of the default
(taken back later, "A record stopped at ff_hot" under the merged netlists).
In a record at ss, 1.08 V, 27 C (trim sample 2 at ss_cold, nine readings), the default chgtol lay
0.85 to 3.05 uV below a converged record and 3e-14 lay 1.6 to 3.1 uV above it. A later reading of
a record then costs 1.26 CPU-s and the first 2.65, the load included.

### The same offsets

A reading from the DC point is not fully settled where the DAC moves the output far. At code 0
(seed 1002, tt) successive periods from the DC point read 8315.2, 8317.6, 8318.8, 8319.5 and
8319.8 uV, while at code 16 they stay within 0.1 uV. A reading of a record at code 0 read 8320.3 uV
after four other readings, so the old reading's own error at the ends of the range is about 5 uV.
Near the middle codes, where trims end, the record and the old reading agree within 0.5 uV.

The same runs before (324395f) and after, two samples each:

| run | before | after |
|---|---|---|
| trim_worst, tt, sample 1 | seeds 1026, 1025, 1036; codes 14, 17, 17; before trim -0.9947, +0.7067, +0.6130 mV; trimmed -0.2130, -0.0857, -0.1909 mV | the same seeds and codes; -0.9942, +0.7075, +0.6156 mV; -0.2119, -0.0855, -0.1891 mV |
| trim_worst, tt, sample 2 | seeds 2037, 2004, 2026; codes 14, 17, 17; -0.7088, +0.6329, +0.6316 mV; +0.0593, -0.1390, -0.1574 mV | seeds 2037, 2004, 2040; codes 14, 17, 14; -0.7090, +0.6342, -0.6315 mV; +0.0599, -0.1382, +0.1330 mV |
| trim, ss_cold, 27 C, 1.08 V | codes 15, 16; before trim -0.0726, +0.2710 mV; trimmed +0.1910, +0.0240 mV | codes 15, 16; -0.0729, +0.2746 mV; +0.1899, +0.0284 mV |

Every figure moved by at most 4.4 uV, inside the two readings' distances from a converged one.
In sample 2 at tt the third rank changed. At the output, the mean of codes 15 and 16 of seeds
2026 and 2040 read +623.25 and -622.60 uV before, and +622.86 and -623.09 uV after, so they tie
within the readings' resolution and either is the third largest. The rows' worst figures at tt went from 0.2130 to 0.2119 mV
(offset_trimmed_27c) and from 0.9947 to 0.9942 mV (offset before trim). The tester runs the same
record. `python3 -m noshold.trim tester --seed 1` read code 16 and +0.131 mV in 9 readings and
5.3 CPU-s (schematic).

### CPU before and after, side by side

| run | 324395f | now | ratio |
|---|---|---|---|
| trim_worst at tt, two samples | 1008 CPU-s | 371 CPU-s | 2.7 |
| trim_worst at ss_cold, two samples | | 415 CPU-s (208 a run, against 224 for sfdr there) | |
| trim at ss_cold, 27 C, 1.08 V, two samples | 61.8 CPU-s | 26.3 CPU-s | 2.35 |

A trim_worst run (185 CPU-s at tt, 208 at ss_cold) is now shorter than the sfdr bench's run at
the same corner (223 CPU-s). The two trim benches are about 2.6 times cheaper, short of the
fivefold target. Each reading still costs two clock edges of the whole extracted macro, about
330 time points, and the ranking still needs two readings of each of the 40 seeds. Reading only
code 16 for most seeds would need a bound on each seed's 15 to 16 step that no reading gives, so
it was not tried. "Time of CI" below has the figures of the whole CI run.

## Time of CI

- Seen: .ci/run on a clean clone took 32.5 minutes on the machine of the fifth full run and 50.2
  minutes (320 CPU-min by `time`, 8 cores) on this session's, for the same tree (commit f16a129),
  against the specification's aim of 30 minutes. The sfdr row's record alone took 6.85 CPU-min
  here against 4.5 there. The CI run of commit 47d8a9e on the same machine took 46.0 minutes and
  299 CPU-min, with the same figures, model 1.98 to 2.55 CPU-min a corner and model_check 7.65.
- Cause: the run is bound by CPU time. 320 CPU-min on 8 cores is 40 minutes at the least, and
  trim_worst's eight runs (18 to 21 minutes each, 154 minutes of run spans) are about half of it,
  then trim (48), sfdr (32) and model_check (8.6).
- Fix, in this order: the trim readings (the section above). Then .ci/run ran on clean clones of
  324395f and of a6c1b31, one after the other on the same machine (8 cores, empty HOME, `time`
  around the whole script), both green with SIGNOFF PASS for both configurations.

| | 324395f | a6c1b31 | target |
|---|---|---|---|
| .ci/run, CPU | 151.0 CPU-min | 94.4 CPU-min (62.5 %) | at most half |
| .ci/run, wall on 8 cores | 24.9 min | 17.5 min | at most 30 min |
| trim_worst, 8 runs (their ngspice CPU) | 72.7 CPU-min | 26.9 CPU-min | |
| trim, 40 samples (their ngspice CPU) | 20.4 CPU-min | 8.6 CPU-min | |
| the two trim benches | 93.1 CPU-min | 35.5 CPU-min (38 %) | at most a fifth |
| longest trim_worst run against sfdr at its corner | 9.6 against 3.8 CPU-min (ss_cold) | 3.6 against 3.7 CPU-min (ss_cold) | shorter |

- Each trim_worst run of a6c1b31 against the sfdr run at the same corner, in CPU-min from the
  spans: tt 3.18 and 3.12 against 3.82, ss_cold 3.63 and 3.58 against 3.72, ss_hot 3.56 and 3.58
  against 3.61, ff_hot 3.22 and 3.32 against 3.96.
- Figures. Only the three offset_trimmed rows moved: offset_trimmed_27c from 0.21625 to 0.21488
  mV and offset_trimmed from 0.33277 to 0.33021 mV (both at ss_cold, sample 1). All 40 samples of
  trim_yield chose the code they chose before, with offset_mv within 4.7 uV and the offset before
  trim within 5.7 uV of the old figures. That is within the old reading's own settling error at
  codes far from the middle (about 5 uV) and the two readings' distances from a converged one
  (about 3 uV each). Every other row repeats 324395f's figure to the digit.
- Aims met: the wall time (17.5 minutes) and no trim run longer than the sfdr run at its corner.
  Not met after the three recorded attempts: the trim benches are 2.6 times cheaper, not 5, and
  .ci/run's CPU is 62.5 % of what it was, not 50 %. On 2 cores of this machine the run would take
  at least 47 minutes. The machine that took 320 CPU-min for 324395f, 2.1 times this one's 151,
  would need about 200 CPU-min, at least 100 minutes on 2 cores, inside CI's 120 minutes with
  little margin. signoff/pending keeps ci_time with these figures.

The CPU-minutes of every bench in that CI run (a6c1b31), from `python3 tools/bench_cpu.py` on its
run folders: the span of each run folder's files, which on 8 cores with one ngspice thread a run
is about its CPU time, and the trim and model benches' own count of ngspice's CPU. The sfdr bench
took 3.61 to 3.96 CPU-min a corner on this machine.

| bench | runs | CPU-min (spans) | CPU-min (own count) |
|---|---|---|---|
| trim_worst | 8 | 27.2 | 26.9 |
| sfdr | 4 | 15.1 | |
| trim | 40 | 8.7 | 8.6 |
| model_check | 1 | 4.8 | 4.8 |
| model | 4 | 4.4 | 4.4 |
| function | 4 | 4.3 | |
| settle | 4 | 3.5 | |
| droop, oxide_sine, oxide_alt, bootstrap, trimdac, clockgen, noise, power, headroom | 33 | 6.2 | |
| noshold in all | 98 | 75.1 | |
| core (signoff/nsh_core.toml) | 3 | 8.8 | |

The rest of the 94.4 CPU-min is pytest, the layout builds and rules, DRC, LVS and extraction of
the core twice, and the planted faults, whose reruns (the function bench at four corners, and
the model bench at four corners after `make gds schematic`) leave no run folders of their own
(the faults took 75 s of wall time).


## Extracted netlists with merged fingers

Magic writes each finger of a multi-finger MOS as a device of its own: the drawn core's netlist
had 222 MOS instances where its schematic has 32 (each follower 54 fingers, each current source
40), and a transient's cost is almost all device evaluation. layout/merge_fingers.py (`make
merged`) now writes the fingers of each schematic instance back as one device with ng fingers and
the summed w, as, ad, ps and pd, each finger's areas taken by its own orientation, and keeps every
other parameter, every capacitor and every other line. It matches fingers to the schematic's
flat instances by model, gate, bulk, l and the pair of channel nets, and shares the fingers of
one key out among the instances on it, so two schematic instances are never merged. On the layout
of ffb96b2 it wrote the core's 32 devices and 465.509 fF of wiring, the same total as Magic's
netlist (464.819 fF after the re-centring of k below).

Every figure below is from this session's machine on 2026-12-25, core extracted, at 8 cores with
other runs beside them, on the layout with the 14.1 um boost NMOS and with the offset readings
at a charge tolerance of 3e-14 C (both changed later, below). Each run is `signoff sim` of one
bench at one corner on a copy of signoff/noshold.toml under build/compare/, made by `python3
tools/netlist_compare.py`, one ngspice thread each. "Per finger" is the copy with no `extracted` key, so signoff simulates
Magic's own netlist; "merged" is build/merged/nsh_core.spice. The CPU is that of the whole
`signoff sim` process tree (user + sys), the extraction included.

### The flow

Once a cell has its `extracted` key, `signoff extract` on that configuration copies the project's
netlist instead of running Magic. So `make merged` copies signoff/nsh_core.toml without that key
to build/extract/nsh_core.toml, runs `signoff extract` on the copy, moves Magic's netlist to
build/magic/ and merges it into build/merged/, which nothing else writes. A failed match leaves
no merged file: with the layout fault's patch applied to a copy, `signoff extract` refused the
match (the followers' bodies on vss), make stopped with exit 2 and build/merged/ stayed empty.
`make sim`, `make check` and `make crossings` build it first.

- Failure met: the first cut wrote the extraction's configuration with make's `$(file ...)` in
  the recipe. make expands every line of a recipe before it runs the first, so in a fresh tree the
  write came before the `mkdir` of its folder and make stopped ("open: No such file or
  directory"). Seen on a copy of the tree before any commit. Fix: the recipe writes the file with
  the shell, after the folder exists. The configuration is now a copy of signoff/nsh_core.toml
  without its `extracted` key, so its corners and paths can't drift from the real one.

- The layout fault's build remakes the GDS only (`make gds`), so LVS on the GDS catches it while
  the merged netlist is the clean one.
- The switch-gate fault's build is `make merged`: the GDS, the core's schematic, Magic's netlist
  and the merge, so that sndr_model sees the faulty switch and not a stale netlist.
- A small layout change moves the merged netlist's capacitance. On a copy of the tree, routing
  tracks of 0.34 um in place of 0.30 um (TRACK_WIDTH in layout/nsh_core.py) took both Magic's
  netlist and the merged one from 465.509 fF to 479.841 fF.
- signoff's pex check accepts the merged netlist (465.5 fF of wiring, 0 resistors) in
  `signoff run signoff/nsh_core.toml` (SIGNOFF PASS, with DRC, LVS and the layout fault caught).

### The two netlists are not the same circuit in the kit's model

The plan took the merged core to be the same circuit as the per-finger one without mismatch. It
is not, by the kit's own model cards. In sg13g2_moslv_parm.lib two parameters are written per
instance rather than per finger:

- cfrw, the outer fringe capacitance per micron of width, is 2e-16/ng for the NMOS and 1e-16/ng
  for the PMOS. ng single-finger instances carry ng times the outer fringe of one instance with ng
  fingers, cfrw w (1 - 1/ng) more on each side of the gate.
- iginvlw, the gate tunnelling, has a factor (1 + 5.1659e-08/w) for the PMOS and
  (1 - 2.1167e-08/w) for the NMOS in the instance's total w.

Everything else scales through PSP's own width per finger, and the DC point of a follower is the
same in both to seven digits. An AC run of one follower at tt (gate at 0.2 V, 200 uA, its 54
extracted fingers against the merged device) read a gate capacitance of 97.6 fF per finger and
70.8 fF merged. The difference, 26.8 fF, is the 26.5 fF of fringe from gate to drain (vss) and
the bootstrapped share of the gate-to-source fringe. So each hold node of the per-finger core
carries about 27 fF more, 0.9 % of CH, and the gate current was 0.57 % higher.

The merged netlist follows the kit's model of the device that the PCell draws (one instance with
its ng fingers), which is also what the schematic simulates. It is adopted as it is: no
capacitor is added to the extraction. The check that this explains every difference is a third
netlist, made for these runs only by a throwaway script in build/compare/fringe/: the merged one
with cfrw w (1 - 1/ng) added as capacitors from gate to drain and gate to source of each merged
device (26.5 fF on each follower, 19.5 fF on each current source, 1.4 fF on each switch, off copy
and boost capacitor). Its figures are in the "merged + fringe" column.

### The same figures

sfdr at ss_cold and tt, the table of the plan measured again on this machine.

| corner | reltol | per finger CPU-s | per finger sfdr_db | merged CPU-s | merged sfdr_db | merged + fringe sfdr_db |
|---|---|---|---|---|---|---|
| ss_cold | 1e-4 (the bench's) | 282.9 | 70.760 | 109.1 | 70.813 | 70.817 |
| ss_cold | 1e-5 | 447.3 | 70.942 | 200.6 | 71.084 | 70.967 |
| ss_cold | 1e-6 | 678.1 | 70.974 | 304.0 | 71.099 | |
| tt | 1e-4 (the bench's) | 257.8 | 78.103 | 102.4 | 78.149 | |
| tt | 1e-5 | 416.5 | 78.056 | 160.8 | 78.189 | 78.059 |
| tt | 1e-6 | 632.5 | 78.054 | 237.3 | 78.190 | |

- Converged (1e-5 and 1e-6 within 0.03 dB of each other), the merged core reads 0.125 dB
  (ss_cold) and 0.136 dB (tt) above the per-finger one. With the fringe restored it reads within
  0.007 dB (ss_cold) and 0.005 dB (tt) of the per-finger figure at 1e-6, so the kit's fringe per
  instance is the whole difference. HD3 sets the SFDR at both corners.
- At the bench's reltol, 1e-4, the per-finger run lies 0.21 dB (ss_cold) and 0.05 dB (tt) from
  its converged value, more than the distance between the two netlists at that reltol (0.05 dB at
  both). The sfdr row's figure at ss_cold moves from 70.760 to 70.813 dB.
- The merged core is 2.6 times cheaper at 1e-4 (2.5 at tt), 2.2 to 2.6 at 1e-5 and 2.2 to 2.7 at
  1e-6.

The other benches, at the bench's reltol (1e-4):

| bench, corner | figure | per finger | merged | merged + fringe | per finger CPU-s | merged CPU-s |
|---|---|---|---|---|---|---|
| settle, ss_cold | settle_error_mv | 0.000177 | 0.000190 | 0.000187 | 65.9 | 31.3 |
| function, ss_cold | hold_error_lsb | 0.11306 | 0.11246 | 0.11236 | 71.1 | 31.0 |
| function, ss_cold | gain | 0.984096 | 0.984390 | 0.984092 | | |
| function, ss_cold | clk_to_hold_ns | 0.80902 | 0.80471 | 0.80904 | | |
| noise, ff_hot | noise_uv | 131.879 | 132.727 | 131.993 | 16.0 | 7.8 |
| noise, ff_hot | ch_pf | 2.8537 | 2.8240 | 2.8536 | | |
| noise, ff_hot | hold_uv | 113.074 | 113.703 | 113.070 | | |
| noise, ff_hot | track_node_uv | 68.679 | 69.285 | 68.909 | | |
| offset reading, tt, code 16, no mismatch | output offset, uV | -249.713 | -248.526 | -248.446 | 5.7 (ngspice) | 2.7 (ngspice) |
| offset reading, tt, no mismatch | gain | 0.986618 | 0.987014 | 0.986599 | | |

- settle_error_mv is a few tenths of a microvolt at ss_cold, far below any reading's
  resolution, against a row of 0.3 mV.
- The function bench's gain and its clock-to-hold delay return to the per-finger figures with the
  fringe restored (the follower's gate-to-drain fringe divides the held charge with CH). The
  residual moves by 0.0006 LSB.
- The noise estimate's hold part (ch_pf, hold_uv, ktc_uv) returns to the per-finger figures
  within 0.01 % with the fringe restored, and noise_uv's difference falls from 0.85 to 0.11 uV.
  The rest lies in the track part, whose integration limit follows the switch's series corner
  (1.2574e12 Hz per finger, 1.2598e12 with the fringe, 1.2447e12 merged). The row's figure at
  ff_hot moves from 131.88 to 132.73 uV, against 150.
- The offset reading (noshold/ngspice.py's record on benches/offset.sp with the header of the tt
  runs, at 1.2 V and 27 C, one reading through noshold.trim's simulated part, by a throwaway script
  in build/compare/) moves by 1.2 uV, inside the reading's own distance from a converged one
  (1.65 uV, "Cost of the trim readings").

### Boost ratio over its limit on the merged netlist

- Seen: the first CI run on the merged netlist (commit 00d3053) failed one row, boost_k_max
  0.90374 at ss_cold against 0.90 (0.89783 per finger). k rose by 0.006 to 0.0075 at every
  corner, k_min to 0.86924 at ss_hot.
- Cause: the kit's fringe per instance (above). On the merged core the switch's gate g and the
  boost capacitor each lost the fringe that their two single-finger instances carried, 1.4 fF on
  each side. The 2.8 fF less on g raises k by about 0.009, the 2.8 fF less across the boost
  capacitor lowers it by less.
- Fix: k re-centred with the boost NMOS's width in ip/nsh_bootstrap.sp and layout/nsh_core.py
  alike, each width on a copy of the tree through `make merged` and the bootstrap bench
  (`signoff sim signoff/noshold.toml bootstrap`, and the crossing from crossings/).

| boost NMOS | k at ss_cold | k at ss_hot | k at ff, 1.08 V, 85 C | Ron at ss_hot, ohm |
|---|---|---|---|---|
| 14.1 um (2 x 7.05) | 0.8747..0.9037 | 0.8692..0.8997 | | 88.4 |
| 13.8 um | 0.8725..0.9020 | 0.8670..0.8980 | | 89.0 |
| 13.6 um | 0.8710..0.9008 | 0.8654..0.8967 | | 89.4 |
| 13.4 um | 0.8694..0.8996 | 0.8637..0.8954 | | 89.8 |
| 13.1 um (2 x 6.55), chosen | 0.8669..0.8977 | 0.8612..0.8934 | 0.8572..0.8928 | 90.5 |
| 13.0 um | 0.8661..0.8970 | 0.8603..0.8927 | 0.8564..0.8922 | 90.7 |

13.1 um keeps k_max 0.0023 under its limit at ss_cold, as 14.1 um did per finger, and k_min at
the crossing ff, 1.08 V, 85 C at 0.857, above the plan's 0.856. The merged netlist then holds
464.819 fF of wiring. DRC, LVS and the layout rules pass on the new GDS.

### A record stopped at ff_hot

- Seen: the second CI run on the merged netlist (commit c78c16d) stopped one trim_worst record,
  ff_hot sample 1, seed 1031: "Timestep too small; time = 2.7e-08 ... trouble with
  xwellp:dsub_mod-instance d.xwellp.douter". It was the first transient after the reset to
  1.32 V and 85 C, at code 16 with the gain's 4 mV input, at the clock edge that starts the
  second track. The row's figure could not be read, so signoff ended in an error.
- Cause: the charge tolerance of 3e-14 C that benches/offset.sp set for fewer time steps ("Cost of
  the trim readings"). The n-well diode of benches/wells.sp has no capacitance behind its 500 kohm
  series resistance, and at the looser tolerance the step at the edge collapsed. The same deck,
  copied and run alone in batch (1.9 s), stopped the same way. With ngspice's default 1e-14 C, or
  the trapezoidal method, it ran through. A sweep of that first transient over seeds 1001 to 1040
  at ff_hot, code 16, inputs 0 and 4 mV, stopped once at 3e-14 and once at 2e-14 (both seed 1031,
  4 mV) and never at 1e-14 (80 runs each). reltol 1e-5, gmin, rshunt, maxord 2, itl4, abstol,
  vntol, xmu and trtol 5 did not help.
- Fix: benches/offset.sp keeps ngspice's default charge tolerance. The readings cost about a
  quarter more time steps again (the CPU of the final CI run is in "Cost of CI with merged
  fingers").

### With mismatch

With mismatch the merged core carries the schematic's draws, one for each schematic instance,
where the per-finger netlist drew each of the 54 fingers of a follower apart, and the kit draws
w and l with a fixed absolute sigma per instance. The 40 seeds of trim_worst's samples 1 and 2 at
tt (`python3 tools/netlist_compare.py trim_worst --corner tt --samples 2 --netlists
schematic,finger,merged -j 3`) read these spreads of the offset before trim at the output (the
bench's new figure output_offset_sigma_mv, the standard deviation of the 40 means of codes 15 and
16):

| netlist | sample 1, mV | sample 2, mV | both, rms, mV | worst offset before trim, mV (input) | CPU-s, both samples |
|---|---|---|---|---|---|
| schematic (`--schematic`, the core with no wire load) | 0.412 | 0.351 | 0.382 | 0.948, 1.120 | 190.0 |
| per finger | 0.298 | 0.346 | 0.323 | 0.994, 0.709 | 434.9 |
| merged | 0.392 | 0.426 | 0.409 | 0.910, 1.496 | 187.3 |

The merged core's spread lies within 7 % of the schematic's and 27 % above the per-finger one,
as the plan expected (a 40-seed spread has a standard error of about 11 %). The draws fall on
other seeds, since the instances come in another order, so the three seeds that each netlist
trims differ, and the offset_trimmed rows' figures change with them. In the CI run of 82692fa
offset_trimmed_27c reads 0.20129 mV (0.21488 in the CI run of a6c1b31) and offset_trimmed
0.24602 mV (0.33021), both far inside their limits of 0.6 and 2 mV. Every trim ended inside the
limits (trim_failures 0, worst trimmed 0.212 mV per finger, 0.169 mV merged at tt). The trimdac
bench's DNL with 10 samples on the three netlists waits for the drawn DAC (signoff/pending,
macro_drawn).

### Crossings on the merged netlist (`make crossings`, 2026-12-25)

The five crossings again, at commit f5b80ad: the drawn core from its merged netlist with the
13.1 um boost NMOS, the boost wells counted (bootstrap and clockgen), headroom and trimdac as block
benches on the follower, bias and DAC schematics. The whole target took 135.6 CPU-s and 61 s.

| crossing | k (min..max) | Ron ohm | headroom mV | gap ns | phi1 high ns | trim LSB mV | range mV |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, ibias +20 % | 0.8669..0.8977 | 82.0 | 65.9 | 0.400 | 11.90 | 0.477 | 7.40 |
| ff, 1.32 V, -40 C (fastest edges) | 0.8726..0.8959 | 44.4 | 396.7 | 0.145 | 12.26 | 0.463 | 7.17 |
| ff, 1.08 V, 85 C | 0.8572..0.8928 | 74.8 | 168.0 | 0.224 | 12.14 | 0.598 | 9.27 |
| ss MOS, bcs passives, 1.08 V, 27 C | 0.8639..0.8955 | 84.2 | 61.9 | 0.397 | 11.89 | 0.529 | 8.20 |
| ff MOS, wcs passives, 1.32 V, 27 C | 0.8697..0.8942 | 49.0 | 396.6 | 0.148 | 12.25 | 0.539 | 8.35 |

Every figure is inside its row's limit. k at ff, 1.08 V, 85 C is 0.8572, above the plan's 0.856.
The trim LSB rows are defined at 27 C only, so the -40 C and 85 C steps are recorded, not judged.

### Cost of CI with merged fingers

.ci/run ran on clean clones of ffb96b2 (the tree before the merge) and of 82692fa, one after the
other on this session's machine (8 cores, an empty HOME, `/usr/bin/time -v` around the whole
script). Both were green with SIGNOFF PASS for both configurations. The last five minutes of the
ffb96b2 run shared the machine with the first side-by-side runs above, so its wall time is an
upper bound; the CPU counts each process's own time.

| | ffb96b2 | 82692fa | target |
|---|---|---|---|
| .ci/run, CPU (user + sys) | 110.6 CPU-min | 53.5 CPU-min (48.4 %) | at most 40 % of 324395f's |
| .ci/run, wall on 8 cores | 22.4 min | 10.1 min | at most 30 min |
| model_check at tt (its own ngspice count) | 5.8 CPU-min | 2.3 CPU-min | at most 3 |
| the two trim benches (their own count) | 41.7 CPU-min | 23.3 CPU-min | |
| sfdr, a corner (spans) | 4.3 to 4.5 CPU-min | 1.7 to 1.9 CPU-min | |

324395f did not run here. On the machine that ran both, ffb96b2 took 62.5 % of 324395f's CPU, so
82692fa comes to about 0.484 x 0.625 = 30 % of 324395f's, inside the 40 % target. The trim
benches are cheaper by less than the rest (1.8 times against 2.1 for the whole), since the
readings went back to the default charge tolerance ("A record stopped at ff_hot"). By the same
ratio the two trim benches are about 4.7 times cheaper than at 324395f (93.1 against 35.5 CPU-min
on the other machine). The rows ci_time and model_check_cpu have left signoff/pending. On 2 cores
the 53.5 CPU-min come to about 27 minutes here, and the slower machine of "Time of CI", at about
twice the CPU, would need about 55 minutes, inside CI's 120.

The CPU-minutes of every bench in both CI runs, from `python3 tools/bench_cpu.py` on their run
folders (spans; the trim and model benches' own ngspice count in brackets):

| bench | runs | ffb96b2 | 82692fa |
|---|---|---|---|
| trim_worst | 8 | 33.0 (32.0) | 17.3 (17.1) |
| sfdr | 4 | 17.6 | 7.1 |
| trim | 40 | 10.1 (9.7) | 6.3 (6.2) |
| model | 4 | 5.1 (5.0) | 2.6 (2.6) |
| model_check | 1 | 5.8 (5.8) | 2.3 (2.3) |
| function | 4 | 4.6 | 2.0 |
| settle | 4 | 4.0 | 1.7 |
| droop, oxide_sine, oxide_alt, bootstrap, trimdac, clockgen, noise, power, headroom | 33 | 7.7 | 4.2 |
| noshold in all | 98 | 87.9 | 43.4 |
| core (signoff/nsh_core.toml) | 3 | 10.3 | 3.3 |

The rest, 12.4 and 6.8 CPU-min, is pytest, the layout builds and rules, DRC, LVS and the
extractions, and the planted faults' reruns.

The first two CI runs on the merged netlist were not green, and are in the sections above: 00d3053
(boost_k_max 0.90374, 45.9 CPU-min and 8.8 minutes) and c78c16d (a trim_worst record stopped at
ff_hot, 49.1 CPU-min and 9.4 minutes, at chgtol 3e-14).


## Repairs from the review of the trim step

- README: the set-up and the two commands stand as one block that you follow from top to bottom,
  and the verdict's meaning follows it.
- doc/trim.png and the datasheet's other curves were drawn again by `python3 tools/plots.py` on the
  run folders of the CI run of 82692fa (matplotlib installed by hand, outside CI), and the
  datasheet names that run.
- noshold/noise.py's evaluate (151 lines) is split into named steps: the transient, hold and track
  checks, the poly resistor's noise, the track limit, the reading of the noise files, the
  estimate's checks and the figures by name; evaluate calls them in order in 12 lines. The post,
  run alone by old and new code on the run folders of two noise runs at ff_hot, printed the same
  log byte for byte, and pytest's 31 noise cases pass as before.
- requirements.txt holds psutil 7.2.2, which the kit's PCell library imports. The CI log of
  ffb96b2 held 24 lines of "Python package 'psutil' not found!" while the core was drawn, and that
  of 82692fa none.

## Power-down and power-up

The pd pin (high = off) reaches two blocks. In nsh_clockgen, clk goes to one NAND with pd's
complement, whose output clkb feeds the track NOR as the input inverter did, and an inverter after
it makes the gated clock clkg for the recharge NOR, which the raw pin fed before. With pd high,
clkb stays high and clkg low, which is the ordinary hold state: phi1 low, phi1b high, phi2 high,
phi2b low, so the switch gates sit at vss and the boost capacitors stay across the supply. In
nsh_bias, a 4 um PMOS pulls vb to vdd and a 1 um NMOS pulls vb_n to vss, each on pd or its
complement from a unit inverter inside the block. The pin's 10 uA then flows from vdd through the
pull-up and the filter resistor, and the reference diode carries about 15 nA. The drawn core did
not change, so its layout, extraction and merged netlist are the same.

Every bench ties pd low through benches/tb_noshold.sp (source vpd), and headroom, trimdac and
core_sfdr through their own vpd. The trim tester and the model's runs use benches/tb_noshold.sp, so
they tie it low too. The planted clock fault now swaps clkb and clkg at the two NORs, the same
extra inversion after the clock gate.

No design failure was met in this step. Each bench below passed at its first run.

### Before and after the pin at tt

`signoff sim signoff/noshold.toml function sfdr clockgen --corner tt` on a worktree of d851975
(before) and on the tree of 9191236 (after), core extracted:

| figure at tt | before | after | tolerance |
|---|---|---|---|
| function, hold_error_lsb | 0.047933 LSB | 0.045726 LSB | within 0.02 LSB |
| sfdr, sfdr_db | 78.170 dB | 78.164 dB | within 0.5 dB |
| clk pin fall to hold edge (function) | 0.50947 ns | 0.53466 ns | printed (row hold_edge, at most 2 ns) |
| clockgen, gap_ns | 0.23256 ns | 0.23231 ns | row clockgen_gap, at least 0.1 ns |
| clockgen, phi1_high_ns | 12.126 ns | 12.066 ns | row phi1_high, at least 11 ns |

The hold edge comes 25 ps later, since the NAND's series NMOS pulls clkb down more slowly than
the inverter did and clk now drives a 1 um NMOS and a 1 um PMOS. phi1 rises one gate later, as the
plan says, and so is 60 ps shorter.

### Power-down current, wake-up and start-up

Each from `signoff sim signoff/noshold.toml BENCH --corner C -j 1` on the tree of 9191236, core
extracted, CPU-minutes from `python3 tools/bench_cpu.py` on the run folders (spans) on this
session's machine, where the sfdr bench took 1.7 to 1.9 CPU-minutes a corner in the last CI run:

| bench and figure | tt | ss_cold | ss_hot | ff_hot | limit | CPU-min a run |
|---|---|---|---|---|---|---|
| pd, pd_current_ua | 0.0279 | 0.00084 | 0.0159 | 0.440 | at most 2 uA | 0.1 to 0.2 |
| pd, toggling_nodes (of 23) | 0 | 0 | 0 | 0 | none expected | |
| wake, wake_cycles |  | 15 | | 17 | at most 40 | 1.6 |
| powerup, startup_cycles |  | 3 | | 5 | at most 40 | 3.1 |
| powerup, vg_max_v (1 us and 20 ns ramps) |  | 1.2522 | | 1.4306 | at most 1.65 V at ff_hot | |

The new benches cost about 0.5 + 3.2 + 6.2 = 9.9 CPU-minutes a CI run, against the plan's 13.5.

At ff_hot the power-down current splits by block as follows, from an operating point of the pd
bench's netlist on the schematic (`--schematic`, a zero-volt source in each block's vdd, the clock
low): core 309 nA (of which the two follower current sources 30 nA each, at 3.8 mV of VSG),
clock generator 101 nA, bias 22 nA beyond the pin's 10 uA (the DAC mirror 16 nA), trim DAC 8 nA.

After pd falls, vb runs from vdd down to its level as the pin's current discharges the filter
capacitor. At ss_cold vb was 11 mV above its final 0.521 V 0.3 us after the fall and 0.8 mV
above it 0.5 us after (wake.dat of the run above).
Holds 4 to 12 after the fall fail the hold checks (the output moves by more than 0.05 LSB in the
reading window while the follower current returns), and from cycle 13 the samples close in on the
fit: -0.71, -0.40, -0.25 mV at cycles 13 to 15, then within 0.17 mV. The last holds lie within
0.075 mV of the fit, which is the sine's own distortion at 5 MHz over an 8-sample fit. No bypass of
the filter resistor was needed.

In the power-up bench, the bias current comes from a source that draws 10 uA times the supply's
share of its final value, and nothing once the pin reaches ground, as a transistor sink on the same
supply would; the hold capacitors start empty, the inputs sit at their common mode, the clock
driver's supply ramps with vdd. The macro samples correctly 3 (ss_cold) and 5 (ff_hot) cycles
after the supply reaches 95 %. The 20 ns ramp gives the largest gate voltage of the two, 1.4306 V
at ff_hot, under the 1.4664 V of row oxide with a 1.2x full-scale input.

While powered down, the outputs float low, held only by leakage: in the wake bench's first 0.2 us
outp and outn sat at 0.254 and 0.242 V at ss_cold, 0.173 and 0.116 V at ff_hot, with the hold
nodes starting at 0.2 V. They carry no valid sample until wake_cycles after pd falls.

The powerup bench writes every node of both runs for the oxide post, about 280 MB and 58 MB at
each corner in its run folder (build/, never committed).

### pd edges at either clock level

The datasheet says that pd may change at any point of the clock. One throwaway run at tt, ss_cold
and ff_hot checked both edges (`signoff sim` on a copy of signoff/noshold.toml with one more
bench, whose copy of benches/tb_noshold.sp drives vpd with pwl(0 0 208n 0 208.1n {vdd} 410n {vdd}
410.1n 0); both under build/, not committed). pd rose at 208.05 ns, mid-track (clk high from 202
to 214.6 ns), and the switch gate fell 0.43 (ff_hot), 0.59 (tt) and 0.92 ns (ss_cold) later, with
phi2 rising 0.17 to 0.39 ns after the gate, as at a clk fall. Powered down, phi1 and phi2 did not
cross vdd/2 and the gate stayed within 60 uV of vss. pd fell at 410.05 ns while clk was high: the
gate rose 0.7 to 1.8 ns later, a track of about 4 ns, and the next clk fall made an ordinary hold
edge.

### Crossings (`make crossings`, 2026-12-26)

The five crossings at commit ed2ec4b, with the pd and wake benches added to the target: the drawn
core from its merged netlist, the clock generator, bias and DAC on their schematics. Only the
columns of this step are new; the others repeat the earlier table with the gated clock.

| crossing | gap ns | phi1 high ns | pd_current uA | toggling nodes | wake_cycles | wake ns |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, ibias +20 % | 0.401 | 11.80 | 0.00082 | 0 | 14 | 340 |
| ff, 1.32 V, -40 C (fastest edges) | 0.145 | 12.22 | 0.093 | 0 | 14 | 340 |
| ff, 1.08 V, 85 C | 0.224 | 12.07 | 0.262 | 0 | 19 | 465 |
| ss MOS, bcs passives, 1.08 V, 27 C | 0.397 | 11.80 | 0.0029 | 0 | 17 | 415 |
| ff MOS, wcs passives, 1.32 V, 27 C | 0.148 | 12.21 | 0.180 | 0 | 16 | 390 |

Every figure is inside the limits of rows clockgen_gap, phi1_high, pd_current and wake_cycles, and
no clock generator node toggles in power-down at any crossing. k (0.8573..0.8977), Ron, headroom,
the gap and the trim step are those of the earlier table within 0.0002, 0.1 ohm, 0.1 mV, 0.001 ns
and 0.001 mV. phi1 is 0.04 to 0.10 ns shorter, from the extra gate in the recharge path.

### The CI run with the pd pin

.ci/run on a clean clone of ed2ec4b (an empty HOME, `/usr/bin/time -v` around the whole script)
was green: 372 tests passed, SIGNOFF PASS for nsh_core and for noshold (30 of 30 rows, both
planted faults caught). It took 68.3 CPU-minutes and 12.5 minutes on 8 cores on this session's
machine, where the sfdr bench took 8.2 CPU-minutes for its four corners. The new benches, from
`python3 tools/bench_cpu.py` on its run folder (spans):

| bench | runs | CPU-min | plan's budget |
|---|---|---|---|
| pd | 4 | 0.5 | 1.5 |
| wake | 2 | 3.3 | 12 with powerup |
| powerup (two ramps a run) | 2 | 5.8 | |
| the rest of noshold | 98 | 47.9 (43.4 in the run of 82692fa) | |
| core (signoff/nsh_core.toml) | 3 | 3.7 (3.3) | |

A second .ci/run, on a clean clone of e2b24b3 (the posts' shared reader of the run folder and
supply, nothing else that CI runs), was green too, with spec/table.md and spec/values.csv equal to
those of ed2ec4b byte for byte. It took 75.1 CPU-minutes and 13.7 minutes, with pd 0.5, wake 3.5,
powerup 6.9 and sfdr 8.4 CPU-minutes: the same work, about 10 % slower on the same machine.

The rest took 4.5 CPU-minutes more than in the run of 82692fa, mostly trim_worst (19.2 against
17.3) and sfdr (8.2 against 7.1), which shared the machine with the new long benches. The
figures of the CI run equal those of the single runs above to the digit.

Figures that moved with the pin, besides those of M6 at tt:

- sfdr at the other corners moved both ways: 71.126 to 70.684 dB at ss_cold, 71.863 to 72.123 dB
  at ss_hot, 75.689 to 75.747 dB at ff_hot. The hold edge moved by 17 to 39 ps after clk and the
  track phase by 0.05 to 0.10 ns. The cause of each move was not run down further; ss_cold keeps
  13.7 dB over the row's 57 dB and 6.7 dB over the stretch of 64.
- model_agreement went from 1.151 to 1.460 dB (limit 3). The transistors' SFDR at tt stayed at
  78.16 dB, and the model's went from 77.02 to 76.70 dB. Its parameters moved by a few uV of
  pedestal and a few mohm of Ron, and the track phase by 58 ps (model_check's printout, CI runs of
  1da6d49 and ed2ec4b).
- trim_dnl (-0.207 to -0.182 LSB worst), trim_monotonic and the offset rows read new mismatch
  draws. The kit's mismatch model draws for each instance in turn, and nsh_bias gained four
  devices ahead of the DAC's. A copy of the tree with the pd port but without those four devices
  gave trim_dnl -0.20721 LSB again (`signoff sim signoff/noshold.toml trimdac --corner tt
  --samples 10`), the figure before the pin.

## The whole macro drawn

The clock generator, the bias and the trim DAC are drawn, each by a script of its own
(layout/nsh_clockgen.py, layout/nsh_bias.py, layout/nsh_trimdac.py) on the drawing helpers that
layout/nsh_core.py used (now layout/draw.py, the core's GDS unchanged polygon for polygon), and
layout/noshold.py places the four blocks and draws the wires between them, the straps and the
pins. Each block lost its estimated wire loads, and benches/macro_wires.sp holds the loads of the
wires between blocks at their layout budgets for the benches that place the blocks themselves.

| block | size (um) | drawn devices | wiring extracted | configuration | row |
|---|---|---|---|---|---|
| nsh_clockgen | 44.4 x 18.3 | 54 MOS | 63.7 fF | signoff/nsh_clockgen.toml | cg_gap |
| nsh_bias | 68.0 x 34.0 | 7 MOS, rppd, cap_cmim | 85.0 fF | signoff/nsh_bias.toml | bias_wake |
| nsh_trimdac | 114.4 x 35.5 | 51 MOS and 29 dummy units | 221.8 fF | signoff/nsh_trimdac.toml | dac_monotonic |
| noshold | 142.4 x 234.85 | 144 MOS after the merge | 1009 fF | signoff/noshold_macro.toml | macro_sfdr |

### First drawing of nsh_clockgen

- Seen: LVS of the first build put the gates of xc1 and xe1 on vss, and in the next build the
  four phase pins shorted together. Then KLayout's DRC reported M3.d (0.084 um2) at the pd pin.
- Cause: every riser on a phase net went down to the pin row, gate inputs included, and two met
  vss stacks. The pin position was then taken from a net's first riser, which was an input listed
  before its driver, so the stacks were left out in the wrong places. The pd pin's Metal3 was one
  via landing.
- Fix: only the phase drains and the pd gate go down, each recorded where it is drawn; the pd pin
  got a 0.4 um Metal3 landing.
- Seen: listing the core, bias and DAC in signoff/nsh_clockgen.toml with layout = "" failed the
  row ("has no layout yet; met on the schematic"). benches/cg_gap.sp includes their schematics
  instead, and so do the bias and DAC benches.
- Seen: `make merged` stopped at the clock generator: layout/merge_fingers.py could not read the
  gate subcircuits' widths ({0.5u*s}). It now evaluates such an expression in the subcircuit's
  parameters (numbers, names, + - * / and brackets, nothing else), and the core's merged netlist
  came out equal byte for byte.

### p+ implants of the bias block's reference row (pSD.b)

- Seen: the first DRC of the drawn bias block failed pSD.b three times between the four
  reference fingers, which are separate one-finger PMOS PCells at a 2.3 um pitch.
- Cause: each PCell draws its p+ implant 0.18 um past its active area, so neighbouring implants
  stood 0.26 um apart, under the 0.31 um minimum.
- Fix: one pSD rectangle over the whole row in layout/nsh_bias.py.

The bias row needed no bypass of the filter resistor (the review's M5 allowed one): bias_wake was
0.47, 0.46 and 0.48 us at tt, ss_cold and ff_hot on the first run (limit 0.75 us), set each time by
the DAC diode's current, which settles after vb. The schematic gave 4 to 5 ns less. Magic
extracts the filter resistor's body as a floating net of about 2.3 fF, and pd couples 1.25 fF to
vb where their tracks run side by side, about 1.5 mV on the 1 pF filter capacitor at a pd edge.

### The trim DAC drawn

- Seen: the first LVS failed, since the schematic still held the estimated wire loads cwd0 to
  cwd4, ideal capacitors that can't be drawn.
- Fix: removed from ip/nsh_trimdac.py, and the netlist typed out again (`make dac`). Magic's
  extraction carries 8.5 to 26.0 fF on d0 to d4, against the 2 to 10 fF estimated.

The 31 units and one dummy unit stand in a 4 x 8 array inside a ring of 28 dummy units, every
unit's mirror through the centre of the same bit, bit 0's single unit paired with the dummy unit.
tests/test_trimdac_layout.py checks the placement table of the script (counts, centroids, a linear
gradient cancelled in every bit). The finger merge now drops a MOS with all four terminals on one
net where no schematic instance has that key, as netgen does for LVS (29 dummies), and keeps the
31 units as 31 devices, each with its own mismatch draw.

### Wires between the blocks

`python3 tools/wire_caps.py` on Magic's netlists of the macro and of its four blocks (made by
`make merged` in the CI run of ea93d9f) gives each wire between blocks as the macro's capacitance
on the net less what its blocks hold, coupling counted on both nets:

| line | wire (fF) | budget (fF) |
|---|---|---|
| phi1, phi1b, phi2, phi2b | 0.82, 0.90, 0.67, 0.83 | 30 each |
| outp, outn (DAC tap and the line to the pin together) | 19.87, 19.89 | 20 each, equal within 0.5 |
| outp less outn | 0.017 | 0.5 |
| vb | 7.34 | 30 |
| vb_n, pd, inp, inn, clk, ibias | 1.25, 20.74, 3.02, 3.21, 0.11, 0.36 | none |

The phase lines drop straight from the clock generator's pins onto the core's tracks, 2.4 um or
0.8 um off the axis, so the two halves of each track differ by 4.8 um (phi1, phi2b) or 1.6 um
(phi1b, phi2) of Metal3, about 0.4 fF and 0.13 fF at the 0.08 fF/um of the drops themselves,
within the 1 fF left and right. The output figure counts the whole of each output's wiring
outside the blocks, the line from the core down to the pin at the bottom edge with the DAC's tap,
against the budget of the tap alone, so it is the harder reading. benches/macro_wires.sp keeps
the budgets (30 fF a phase line, 20 fF an output, 30 fF on vb) rather than these figures, so the
models configuration runs the blocks with more wire load than the drawn macro has.

### The outputs' first route

- Seen: the first macro had outp at 20.47 fF and outn at 23.81 fF of wire, 3.3 fF apart against
  the 0.5 fF allowed.
- Cause: pd ran up the right side 0.7 um from outn's line to the pin, about 80 um side by side,
  and both output lines ran on Metal4 out to 63 um from the axis.
- Fix: the output lines run on Metal5 close beside the DAC and the bias (58.7 um from the axis),
  and pd 5.5 um outside outn's line; layout/noshold.py stops when pd comes within 5 um of it. The
  two lines then carry 19.88 and 19.90 fF.

### The switch gate rises later at ss_cold

With the drawn clock generator and the phase lines at their 30 fF budget (8 fF before), the switch
gate rises through vdd/2 2.37 ns after clk at ss_cold (54.37 ns in the bootstrap bench). The
bootstrap bench and the model's switch runs had started their probe currents 2 ns after clk, and
both refused their window at ss_cold in the first whole run of the models configuration (rows
ron and sndr_model gave no value at ss_cold and ss_hot). The probes now start 2.8 ns after clk,
each level still 4.7 ns long and read 50 ps before its end, the last ending as clk falls. Run
after the move (`signoff sim signoff/noshold.toml bootstrap`, and model at ss_cold): ron 81.9,
90.4, 59.4 and 55.0 ohm at ss_cold, ss_hot, tt and ff_hot (limit 100), k from 0.862 to 0.898, and
sndr_model 64.85 dB at ss_cold. The track phase itself keeps its row: phi1_high 11.60 ns at
ss_cold (limit 11).

### A layout script that hid a package

- Seen: both planted circuit faults stopped at their build (`make merged`) in signoff's copy of
  the project: layout/merge_fingers.py imported layout/noshold.py, the macro's layout, in place
  of the package noshold.
- Cause: the script put the project's root on the import path only when it was not there yet,
  and in the copy it was, behind layout/.
- Fix: the root is moved to the front of the path. tests/test_merge_fingers.py loads the script
  from its path for the same reason.

### DNL of the DAC on the schematic, per finger and merged

The review's B5 asked for the trimdac bench's DNL with 10 samples on the schematic, per finger
and merged once the DAC was drawn (`python3 tools/netlist_compare.py trimdac --corner tt
--netlists schematic,finger,merged --samples 10`, figures read from each sample's run.log):

| netlist | nominal dnl_15_16 (LSB) | sample sigma of 10 (LSB) | worst sample (LSB) | least step (mV) |
|---|---|---|---|---|
| schematic | -0.0552 | 0.0725 | -0.182 | 0.437 |
| per finger (Magic's, 29 dummy units included) | -0.0552 | 0.0572 | -0.175 | 0.447 |
| merged | -0.0552 | 0.0669 | -0.128 | 0.468 |

The merged sigma lies 8 % under the schematic's. Each unit is a one-finger device, so per finger
and merged are the same devices and draw the same way, apart from the order of the draws and the
dummies, which draw too. The 21 % between per finger and the schematic is within the spread of a
sigma estimated from 10 samples (about 24 % one sigma), so 10 samples can't tell the three apart
to the review's 10 %.

The trim tester (`python3 -m noshold.trim tester`) stays on the schematic. Its deck is the common
bench with the four blocks' schematics, so it carries the wires between blocks at their budgets
and the core's estimates (benches/core_wireloads.sp), but no longer the clock generator's, the
bias's and the DAC's own estimates, which left their schematics when they were drawn. Both
include files had named their output loads cwoutp and cwoutn, and ngspice stopped on the second
(seen when `make plots` drew the trim curve). The macro's wires are now named cwire_*, and
tests/test_bench_structure.py holds every element name of the bench and its includes unique. The
tester then passed at code 16 with -0.253 mV.

### The macro extracted flat

signoff/noshold_macro.toml judges the whole macro: DRC, LVS and the LEF of build/gds/noshold.gds,
and row macro_sfdr from benches/macro_sfdr.sp, which instantiates noshold once and reads its inner
nets by their flat names (xdut.xcore_hp). Its netlist is Magic's flat extraction of the macro with
each schematic instance's fingers merged (347 fingers into 144 devices, the 29 dummies dropped,
1006.8 fF). In the CI run of ea93d9f macro_sfdr was 70.605 dB at ss_cold (limit 57 dB), against
71.287 dB from the sfdr bench on the four blocks with the budgeted wires and 71.573 dB from
core_sfdr. The 0.7 dB between the flat macro and the blocks was not run down; both are HD3-bound
at ss_cold and keep over 13 dB to the row.

### The CI run with the macro drawn

.ci/run on a clean clone of ea93d9f (an empty HOME, `/usr/bin/time -v` around the whole script)
was green: 425 tests passed, SIGNOFF PASS for nsh_core, nsh_clockgen, nsh_bias, nsh_trimdac,
noshold_macro and noshold (30 of 30 rows, both planted faults caught). It took 77.9 CPU-minutes
and 16.5 minutes on 8 cores on this session's machine, where the sfdr bench took 8.8 CPU-minutes
for its four corners. Beside the runs of ed2ec4b and e2b24b3 (68.3 and 75.1 CPU-minutes on the
same machine), the plan's budget for this step was 5 CPU-minutes for the three block
configurations and 6 for the macro's. From `python3 tools/bench_cpu.py` on each run folder
(spans of the runs' files):

| configuration or bench | runs | CPU-min | plan's budget |
|---|---|---|---|
| nsh_clockgen (cg_gap) | 3 | 0.3 | 5 for the three |
| nsh_bias (bias_wake) | 3 | under 0.1 | |
| nsh_trimdac (dac_monotonic) | 10 | 0.9 | |
| noshold_macro (macro_sfdr at ss_cold) | 1 | 1.7 | 6 |
| nsh_core (core_sfdr) | 3 | 4.2 (3.7 in ed2ec4b) | |
| noshold, every bench | 106 | 61.0 | |
| trim_worst, in it | 8 | 22.0 (19.2) | |
| sfdr, in it | 4 | 8.8 (8.2) | |

DRC, LVS and the extraction of each new configuration take under 10 s of wall time each. The
faults' builds now draw and extract every block and the macro (`make merged`), 57 s for the two.
The rest of the growth is in the long benches, which now simulate four extracted blocks.

Figures that moved with the drawn blocks and the wire budgets, all still met: sfdr at ss_cold
70.684 to 71.287 dB, core_sfdr 70.834 to 71.573 dB, clockgen_gap at ff_hot 0.151 to 0.189 ns,
model_agreement 1.460 to 0.707 dB, hold_edge 1.088 ns at ss_hot, phi1_high 11.60 ns at ss_cold,
ron 90.4 ohm at ss_hot. trim_dnl (-0.128 LSB worst) and trim_monotonic read new mismatch draws,
since the bias and the DAC are now their merged netlists.

A second .ci/run, on a clean clone of b0e753d (the wire loads renamed cwire_*, the tests of the
pin map, the documents), was green too: 429 tests passed, SIGNOFF PASS for all six
configurations, and every configuration's spec/values.csv equal to that of ea93d9f byte for byte.
It took 82.3 CPU-minutes and 25.2 minutes. Other work shared the machine during it (a load
average of 11 on 8 cores), so its wall-clock spans per bench are about twice those above; the
trim benches' own ngspice CPU was 22.6 and 7.2 CPU-minutes against 21.7 and 7.1.

### Crossings with the blocks drawn (`make crossings`, 2026-12-26)

The five crossings at commit b0e753d, outside CI, with all four blocks from their merged extracted
netlists and the wires between them at their budgets (benches/macro_wires.sp).

| crossing | k (min..max) | Ron ohm | headroom mV | gap ns | phi1 high ns | trim LSB mV | range mV | pd_current uA | toggling nodes | wake_cycles | wake ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C, ibias +20 % | 0.8673..0.8980 | 81.9 | 65.9 | 0.519 | 11.60 | 0.477 | 7.40 | 0.0054 | 0 | 14 | 341 |
| ff, 1.32 V, -40 C (fastest edges) | 0.8728..0.8962 | 44.4 | 396.7 | 0.180 | 12.15 | 0.463 | 7.17 | 0.092 | 0 | 15 | 365 |
| ff, 1.08 V, 85 C | 0.8577..0.8931 | 74.9 | 168.1 | 0.282 | 11.96 | 0.598 | 9.27 | 0.261 | 0 | 19 | 465 |
| ss MOS, bcs passives, 1.08 V, 27 C | 0.8643..0.8959 | 84.2 | 61.9 | 0.516 | 11.60 | 0.529 | 8.20 | 0.0063 | 0 | 17 | 416 |
| ff MOS, wcs passives, 1.32 V, 27 C | 0.8697..0.8944 | 49.0 | 396.7 | 0.186 | 12.13 | 0.539 | 8.35 | 0.180 | 0 | 17 | 415 |

Every figure is inside the limit of its row (clockgen_gap, phi1_high, ron, boost_k_min and
boost_k_max, headroom, trim_lsb and trim_range at 27 C, pd_current, wake_cycles), and no node of
the clock generator toggles in power-down. Against the table before the blocks were drawn, the
gap is 0.04 to 0.12 ns longer and phi1 0.2 ns shorter (the drawn clock generator's own wiring),
pd_current at ss cold rose from 0.0008 to 0.0054 uA (the drawn bias block's junctions), and k, Ron,
headroom and the trim step moved by less than 0.0005, 0.1 ohm, 0.1 mV and 0.001 mV. The slowest
wake-up is still 19 cycles at ff, 1.08 V, 85 C.

## The bottom-plate variant, first cut

noshold_bp is a flip-around track-and-hold with bottom-plate sampling into a fully differential
folded-cascode OTA, every block on kit transistors as a schematic with estimated wire loads (the
trim DAC is noshold's drawn cell, from its merged extracted netlist). Helpers cut the OTA and its
bias, the clock generator and the core's switches side by side, each on benches of its own with
ideal stand-ins. The lead then joined them in benches/tb_noshold_bp.sp and ran the rows of
signoff/noshold_bp.toml. Each failure below names where it was seen.

### Hold capacitor, switches and the fixed levels

CH is 6 pF a side (cap_cmim 63.2 um square), vcmi 0.05 V and vocm 0.45 V. The OTA's inputs then
sit at vcmi + vocm - vin_cm = 0.30 V in hold, inside a PMOS pair's range at ss_cold, and the
outputs swing 0.25 to 0.65 V. S1 (nsh_bp_bootstrap) is 32 um, S2 an NMOS of 40 um, S3
(nsh_bp_s3) 80 um, each with noshold's boost structure.

- S3's boost drained in hold (bench bp_switches, ff_hot, output at 0.65 V). With S1's k of 0.87,
  S3's k fell from 0.81 to 0.73 over 8 ns of hold. Cause: ct = tp + k vdd sat 0.48 V above vdd,
  so mct (gate phirb) and mpp (gate phih), both at vdd, conducted from ct. Longer mct and mpp
  only slowed it. Fix: k of S3 near 0.70 with a smaller boost capacitor, so that ct stays near
  vdd + abs(VT), and S3 widened to 80 um. R_S3 then reads at most 30.3 ohm (ss_cold, 0.65 V).
- S3's oxide at k 0.87 (arithmetic): mpp would see 0.65 + 0.87 x 1.32 = 1.80 V when phih falls.
  The same lower k fixes it: bp_oxide reads 1.519 V at ff_hot on the whole variant.
- The track time constant (Rs + Ron + R_S2) CH was 0.826 ns at ss_hot with a 28 um S1 and a 32 um
  S2 (bench bp_switches). Cause: CH is 6.60 pF at the wcs corner, not 6.0. Fix: S1 32 um and S2
  40 um, 0.735 ns.
- S1's k_min was 0.847 at ss_hot on the first cut, its boost capacitor scaled only with the switch
  width. Re-centred at 30.6 um x 2 um: k 0.859 to 0.891 over the four corners.
- R_S3 was 40.4 ohm at ss_cold and 0.65 V with a 72 um S3 at the lower k (body effect at 0.65 V
  and 0.2 V of overdrive). Fix: 80 um.

### Clock generator

nsh_bp_clockgen carries nsh_clockgen's chain: the clock gated by pd in one NAND, and four NOR
phases (track, hold, S1's recharge, S3's recharge), each waiting for its conflicts to end.

- Track short and switching slow at ss_cold on the first cut (stand-in bench): track 11.45 ns and
  2.0 ns from S2 off to S3 on. Cause: a NAND and four inverters on the S3-to-S1 and S1-to-S3
  paths, and four stages from phi1e to phi1, on top of each switch's own turn-on. Fix: those
  chains became the NAND alone, since the switch behind each adds three stages and its own
  turn-on, and phi1 comes two stages after phi1e. Track 11.69 ns at ss_cold, every gap at least
  0.157 ns at ff, 1.32 V, -40 C.
- The gating NAND's stack node toggled in power-down (stand-in bench, ff_hot): it crossed vdd/2
  every clock period, 0.607 to 1.122 V. Cause: clk was on the NMOS next to the output, so the
  stack node followed the output less VT while clk was high. Fix: clk on the lower NMOS, the NMOS
  that pdb holds off shielding the node. noshold's nsh_clockgen has the same arrangement; its pd
  bench saves only the named nodes, not the gates' stack nodes, so it has not been looked at
  there (signoff/pending, clockgen_pd_stack_node).
- The gap bench first read S3's turn-on against one threshold, the top plate of side p in hold
  plus VT. At the slow cold crossing side n's S3 gate, on a top plate at the output's lower
  level, never crossed it, and the measure failed. Fix: each switch's overdrive over time (its
  gate less its channel's lower end less its replica's VT), side by side; S3 of side n now turns
  on first, and the S1-to-S3 gap at tt reads 0.317 ns, not 0.462.

### OTA and bias

nsh_bp_ota is one folded-cascode stage with a PMOS input pair, its well on the common source,
boosted NMOS cascodes and a resistive common-mode sense into a PMOS pair that steers part of the
folding sinks' current. nsh_bp_bias makes every line from the ibias pin's diode.

- Low gain from a plain folded cascode (loop bench). Cause: this kit's NMOS has an Early voltage of
  about 0.6 V at 0.2 V of drain, so a cascode on the folding node gave only about 80 kohm. Fix:
  boosted NMOS cascodes, each booster a PMOS follower that lifts the folding node by about 0.45 V
  into an NMOS pair compared with vfr lifted alike, and 1 um sinks.
- The output collapsed to 0.17 V once the fixed sinks were lengthened to 1 um while the vbn diode
  stayed at 0.5 um, which broke the mirror ratio. Fix: every device on vbn at the diode's length.
- The output common mode sat 40 mV off vocm at tt. Cause: the common-mode loop is proportional,
  with 15 to 25 dB of DC gain, so an error of the fixed sinks' current shows as a common-mode
  offset. Re-sizing the fixed sink left 8 to 45 mV over the corners.
- The reset at inner nodes did not reset (whole variant, bp_settle at tt): outp - outn read
  -120 mV at the sampling instant, the previous hold's value. The first reset tied the folding
  nodes, the output sources' drains and the cascode gates of the two sides together; in the
  helper's stand-in bench the outputs started equal, so it read 3 to 8 mV there. Cause: with the
  two halves tied, the outputs are two equal current sources into CL, and nothing pulls their
  difference to zero but the common-mode sense's 2 Mohm. Fix: noshold's bootstrapped input switch
  (nsh_bootstrap, 14 um) from outp to outn on phi1, phi1b, phi2 and phi2b, the inner switches
  removed, so the OTA stays in its hold operating point through the track. bp_reset reads 0.082 mV
  at tt, and bp_settling fell from a slow tail of about 0.1 mV/ns at the end of hold (the boosters
  restarting) to 0.078 mV at 10 ns.

### Benches

- The noise deck's first hold state was still the track state: `alter @vck[pulse]` left the clock
  source's explicit dc value (0, clk high) in force for the DC point, so the hold .noise ran with
  S1 on and S3's gate pinned on as well, and read 40 uV. Fix: `alter vck dc = vdd`; the deck
  prints nothing of the states, so the operating point was printed once by a copy of the deck
  (phi1 1.2 V where it had to be 0).
- The deck first named the bottom plates xcore.bp, but bp is a port of nsh_bp_core: ngspice made
  a new, dangling node of that name, and the track part read 24 uV where 2kT/(beta CH) gives
  41 uV. Fix: the top-level nets bp and bn; the track part reads 48.4 uV at tt. An ideal RC
  network (74 ohm, 6 pF, 16 ohm, 1.2 pF) in plain ngspice checked the charge-as-voltage output
  against kT/(beta CH) within 0.2 %.
- The hold .noise integrated from 1 Hz gave S2 72 uV and the OTA 112 uV: the off S2's leakage
  noise integrates on CH below the 1 Gohm stand-in's 27 Hz corner, and the OTA's flicker noise
  adds from 1 Hz. The circuit resets both every period, so the hold part now runs from 1 MHz,
  1/40 of the clock; the closed loop's white noise below 1 MHz is under 1 % of its power.
- The trim sweep's measure of v(outp,outn) found no vector (meas takes a vector, not a difference),
  vecmin is ngspice's minimum over a vector (min takes two), and v(vdd) was not saved. Fixed in the
  deck.
- The variant's first crossings run stopped at once: `--at ib=12u` on bp_switches, whose deck has
  no bench current, is a SIGNOFF ERROR. Fix: at the slow cold crossing the switch and oxide benches
  (ideal phases) run without it and the gap bench with it.
- tools/bp_compare.py first took signoff's exit code as a failed run, but signoff sim exits
  non-zero when a row is missed, as the top-plate comparison is: it now fails only when the
  figures are missing.
- bp_switches and bp_s3_oxide did not include ip/nsh_bp_core.sp, which the helper's scratch
  configuration had listed as a cell; the crossings configuration lists leaf cells only. Fix:
  both include it, as the variant's common bench does.

### Noise: three attempts

bp_noise is the hardest row at tt. Each attempt is a whole-variant run of benches/bp_noise.sp at
tt on the schematic (the estimate from .noise in track and in hold, "Benches" below).

| attempt | design change | bp_noise at tt | track | hold (OTA) |
|---|---|---|---|---|
| 1 | first OTA (boosters' followers at 10 uA, branch sources on vbp at gm/ID 12), CH 6 pF, CL 6.5 pF | 99.4 uV | 48.4 | 86.9 (84.4) |
| 2 | boosters' followers at 100 uA, branch sources at gm/ID 6 on a local line, CL 9 pF, tail 1.7 mA | 77.7 uV | 52.0 | 57.8 (54.7) |
| 3 | CH 8 pF (S1 48 um, S2 60 um), NMOS cascodes 300 um x 0.35 um whose gate capacitance filters the boosters' noise, fixed sinks at gm/ID 10 on a local line, branch sources 0.40 mA at gm/ID 5 | 64.0 uV | 37.1 | 52.2 (48.9) |

Attempts 1 and 2 read the track part with kp from the loop bench's beta at 1 kHz (0.83 and 0.79);
attempt 3 reads beta where CH's share is flat (0.915, "Benches"). With attempt 2's kp, attempt 3's
figure would be 67.6 uV. What the attempts taught:

- The folded cascode's noise factor, near 5 in the first cut, is the trouble, not the input pair:
  the boosters' level-shift followers at 10 uA were 16 % of the hold noise power, their sources
  12 %, the branch sources 12 % and the sinks 13 %. A booster places its own input noise on the
  folding node, and the node's conductance (the sinks' poor output resistance at 0.2 V) turns it
  into output current.
- More booster gm bought little (tail +50 %: about 0.2 uV), since the booster's bandwidth rises with
  it. The cascode's own gate capacitance to the folding node filters it instead; 400 um of cascode
  left a slow settling tail (0.083 mV at tt), so it stops at 300 um.
- A capacitor on the cascode gates cut the noise to 69.5 uV but slowed the boosters, so the
  cascode gates, which shift about 40 mV between track and hold, drifted through the hold: the
  settle post read the output as not held (1.7 LSB of drift). Dropped.
- CL above 9 pF fails settling: the OTA slews on 0.45 mA of branch current, and the settle error at
  tt was 0.094 mV at 10 pF and 0.27 mV at 12.5 pF.
- Cutting the branch current to 0.35 mA pulled the output common mode to 0.38 V, since the
  common-mode loop has about 20 dB of DC gain and keeps a tenth of any current mismatch; the fixed
  sinks now follow the branch current from a diode of their own.
- A shorter input pair (0.13 um) raised beta but added excess channel noise; a wider one (gm/ID 18)
  lowered beta and raised the track part. The pair stays at 420 um x 0.18 um.
- Fixed sinks at twice the current density went into triode at tt (-13 mV of margin) while ss_cold
  still read +28 mV: the folding node sits lower at tt. 1.4 times leaves 21 mV at tt.
- Booster loads at 2 um left the booster pair -81 mV of margin at ss_cold; 1 um gives 50 mV.
- The loop bench first read beta at 1 kHz, 0.83, and the noise deck took kp = 1/beta - 1 from it.
  CH's share v(bp)/v(tp) reads 0.826 at 1 kHz, 0.860 at 100 kHz and 0.916 flat from 1 MHz to
  100 MHz: at low frequency the folding nodes swing with the output and the pair's gate-drain
  capacitance adds Miller capacitance to the bottom plates. That is signal, settled in hold, not
  charge frozen by S2, so beta is now read at 1 MHz (0.915) and kp is 0.093.
- The settle, function and sfdr posts first read the input at the pins. At each track start the
  top plates, still at the held output's level, dump onto the pins through S1: after the settle
  bench's step the pins crossed the step's mid level three times, and the 19.375 MHz record read
  0.2937 V of amplitude against 0.3 V +- 2 %. The posts now read the input at the sources, ahead
  of the 50 ohm; the kick on the pins is the driver's to take.
- With the track state as the DC point, S1's and the reset switch's boost capacitors float
  between cb and ct, whose only other path is the reverse-biased well. The trim sweep's operating
  point failed to converge for 4 to 14 of its 32 codes (alterparam and reset, then alter alone,
  then a 1e12 ohm shunt on every node, which made it worse). Fix: the common bench starts each ct at
  k vdd above its switch's input (.ic), and the sweep sets the code's bits by alter; all 32 codes
  run.

### The whole variant at its four corners

`signoff run signoff/noshold_bp.toml -j 8` at commit cbdf335 (2026-12-26, this session's machine,
8 cores): SIGNOFF FAIL before the pending rows below were listed, 13 of 17 rows met at every
corner, every row met at tt. All figures are of the schematic, with the trim DAC from its merged
extracted netlist.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| bp_function (LSB of 12 bits) | at most 1 | 0.070 | 0.024 | 0.397 | 0.189 |
| bp_sfdr | at least 76 dB (stretch 80) | 87.77 | 90.04 | **72.33** | 80.48 |
| bp_settling | at most 0.073 mV | 0.022 | 0.034 | **0.119** | 0.032 |
| bp_noise (estimate) | at most 70 uV | 64.0 | 54.3 | 68.9 | **77.7** |
| bp_power | at most 4.5 mW | 4.32 | | | |
| bp_pm | at least 60 deg | 80.1 | 80.9 | 79.4 | 78.1 |
| bp_cm_pm | at least 60 deg | 108.6 | 115.2 | 112.7 | 104.3 |
| bp_oxide | at most 1.65 V | | | | 1.536 |
| bp_gap_s2_s1 | at least 0.1 ns | 0.404 | 0.691 | 0.675 | 0.256 |
| bp_gap_s1_s3 | at least 0.1 ns | 0.316 | 0.555 | 0.540 | 0.203 |
| bp_gap_s3_s1 | at least 0.1 ns | 0.603 | 1.009 | 0.991 | 0.404 |
| bp_track | at least 11 ns | 12.02 | 11.73 | 11.74 | 12.17 |
| bp_dc_gain (own) | at least 60 dB | 64.2 | 66.2 | **59.8** | 60.2 |
| bp_hold_headroom (own) | at least 0 mV | | 50.0 | | |
| bp_reset (own) | within 10 mV | 0.081 | 0.106 | 0.068 | 0.072 |
| bp_trim_steps (own) | above 0 | 0.524 mV | | | |

- The four misses stand in signoff/pending as corners not closed yet. ss_hot is the OTA's
  weakest corner: the lowest gain (59.8 dB) and the slowest loop (tau about 0.95 ns) leave the
  settle error at 10 ns 1.6 times the limit, and the same incomplete settling shows as HD3 in the
  spectrum (-72.3 dBc). At ff_hot the noise is over: the hold part is 65.2 uV (the OTA 61.9), the
  track part 42.2 uV, at 85 C and the lowest beta.
- The noise parts at ss_hot: track 39.2 uV (sources 24.0, S1 18.4, S2 18.6), hold 56.7 uV (OTA 52.5,
  S3 17.0). The plan's split gave 45.4, 45 and 20 uV for kT/C, the OTA and S3 at 85 C.
- The trim sweep at tt, from the DC point in track: offset -8.365 mV at code 0 to +8.365 mV at code
  31, a mean step of 0.540 mV (the plan's 0.45 to 0.6), the least step 0.524 mV, the half range from
  the middle of codes 15 and 16 8.10 mV (at least 6.75). The DAC's units are mirrored 3.5 : 1 into
  the folding nodes through PMOS diodes.
- At ss_cold the OTA's output common mode at 10 ns reads 0.439 V against the bias block's vocm of
  0.481 V: the common-mode loop has about 20 dB of DC gain.

CPU-minutes of the run, from `python3 tools/bench_cpu.py build/signoff/noshold_bp` (spans of the
run folders): bp_sfdr 19.0 (four corners), bp_function 5.6, bp_trim 3.3 (tt), bp_settle 2.2,
bp_oxide 1.1, bp_clockgen 1.0, bp_noise 0.9, bp_power 0.7, bp_loop 0.1, bp_op under 0.1, in all
34.0 CPU-minutes and 6.1 minutes of wall time on 8 cores. The plan's budget is 30 CPU-minutes on
the machine where noshold's sfdr bench takes 3.7 CPU-minutes a corner per finger; here it took
4.3 to 4.7 ("The same figures" above), so the budget on this machine is about 35 to 38
CPU-minutes, and the variant is inside it.

### The variant's crossings (`make crossings`, 2026-12-26)

The variant's switch bench (ideal phases), its switches' oxide bench (ideal phases, outputs driven
over vocm +- 0.2 V, 1.2x full-scale input) and its gap bench (the whole variant) at the five
crossings of crossings/noshold_bp.crossings.toml, at commit cbdf335, outside CI. The gap bench
runs with the bench current 20 % high at the slow cold crossing.

| crossing | k (min..max) | Ron max ohm | R_S2 ohm | R_S3 max ohm (0.25 to 0.65 V) | track tau ns | gaps S2-S1, S1-S3, S3-S1 ns | track ns | switches' oxide V |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 0.8666..0.8911 | 23.3 | 12.6 | 30.2 | 0.756 | 0.696, 0.555, 1.014 | 11.73 | 1.425 |
| ff, 1.32 V, -40 C | 0.8692..0.8880 | 12.9 | 8.5 | 11.0 | 0.514 | 0.253, 0.195, 0.385 | 12.19 | 1.610 |
| ff, 1.08 V, 85 C | 0.8567..0.8852 | 21.6 | 13.5 | 25.9 | 0.613 | 0.391, 0.309, 0.587 | 12.03 | 1.312 |
| ss MOS, bcs passives, 27 C | 0.8640..0.8892 | 24.1 | 13.5 | 28.9 | 0.631 | 0.681, 0.551, 1.001 | 11.73 | 1.418 |
| ff MOS, wcs passives, 1.32 V, 27 C | 0.8667..0.8863 | 14.2 | 9.5 | 12.0 | 0.649 | 0.259, 0.200, 0.398 | 12.18 | 1.580 |

R_S3 stays under the plan's 40 ohm over the whole output range at every crossing, every gap over
0.1 ns, the track time constant under 0.8 ns, and the switches' oxide under 1.65 V (1.610 V at
ff, 1.32 V, -40 C, S3's devices). At the lock's corners the switch bench reads R_S3 at most 30.2
ohm (ss_cold) and the track time constant at most 0.798 ns (ss_hot).

### What the bottom plate buys

`make bp-compare` (tools/bp_compare.py) at commit cbdf335 ran the sfdr bench at tt four times: the
variant as built, the variant with S2's gates on phi1 (tests/cases/top_plate_sampling.patch, the
plan's "phi1e tied to phi1"), the variant with S2's gates on phi2b, which falls once S1 is off
(tests/cases/s1_sampling.patch), and noshold's own sfdr bench. The variant's three are schematic
runs with the trim DAC extracted, noshold's has its four blocks extracted. It took about 20
minutes on one core, outside CI.

| run | SFDR dB | HD2 dBc | HD3 dBc | HD5 dBc |
|---|---|---|---|---|
| variant as built | 87.77 | -112.93 | -87.77 | -107.31 |
| S2 on phi1 | 87.77 | -107.21 | -87.77 | -101.42 |
| S2 on phi2b (S1 samples, top plate) | 71.58 | -93.43 | -71.58 | -76.56 |
| noshold | 78.17 | -93.59 | -78.17 | -127.83 |

phi1 falls a few gate delays before S1's gate discharge starts, so with S2 on phi1 S2 still opens
first and takes the sample: the plan's wording of the comparison reads the same as the variant.
Only S2 on phi2b lets S1 take the sample, and then HD3 is 16.2 dB higher. That top-plate figure
lies under noshold's; the variant's S1 is larger (48 um into 8 pF against 14 um into 3 pF), but no
run here has taken the difference apart.

### The gating NAND's stack node in noshold's clock generator

The variant's clock generator showed that a gating NAND with clk on the NMOS next to its output
lets the NAND's stack node follow the output less VT while clk is high, so it toggles in
power-down. noshold's nsh_clockgen has that arrangement (xib, clk on input a). Its pd bench saves
only the clock generator's named nodes, so a copy of benches/pd.sp with v(xclk.xib.m) saved ran on
the schematic blocks (outside CI, 2026-12-26): the node crosses vdd/2 every clock period, 0.05 to
1.13 V at ff_hot and 0.03 to 0.73 V at ss_cold, the only one of 24 nodes to do so; pd_current reads
0.44 uA at ff_hot there, inside its 2 uA. The fix is the variant's (clk on the lower NMOS, the NMOS
that pdb holds off shielding the node), in noshold's schematic and drawing alike; it stands in
signoff/pending (clockgen_pd_stack_node) until then.

### The CI run with the variant

.ci/run on a clean clone of ed948a0 (an empty HOME, `/usr/bin/time -v` around the whole script)
was green: 466 tests passed, SIGNOFF PASS for the four blocks, the macro and noshold.toml, and
SIGNOFF OPEN for noshold_bp.toml with only its pending rows open; the variant's spec/values.csv
equals that of the run at cbdf335 above, byte for byte. The whole script took 110.8 CPU-minutes
(user and system) and 32.0 minutes on 8 cores, against 77.9 and 16.5 before the variant. The
machine was slower this time: noshold's sfdr bench spanned 15.4 CPU-minutes for its four corners,
against 8.8 in the run of ea93d9f, and the variant's run folders spanned 59.7 CPU-minutes (bp_sfdr
32.5, bp_function 11.6, bp_trim 4.4, bp_settle 4.2, the rest 7.0) where they spanned 34.0 in the
variant's own run at cbdf335. On a machine with 2 cores the whole script comes to about an hour.

A second .ci/run, on a clean clone of 7d8cc04 (the variant's posts sharing noshold's step finder
and device lookup, pending rows for the architecture's budgets not met, documents), was green too:
466 tests, the same verdicts, and noshold's and the variant's spec/values.csv equal to those of
the run above byte for byte. It took 106.9 CPU-minutes and 22.1 minutes on 8 cores.
