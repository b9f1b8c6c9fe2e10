Design review of noshold
========================

This table keeps the findings of the reviews of the plan: the first round (R1 to R13), the cases
of the second round (C1, C2), those of the review of the drawn core (L1 to L4, D1, D2) and the
third round on power-down, the whole macro drawn and the cost of CI (M1 to M6), and the fourth
round on the merged extracted netlists and the bottom-plate variant (B1 to B5, m1 to m5). Each
row gives the failing case, its severity, the fix (or the reason for none), the test or run that
covers it and its state in this tree. A row of ``signoff run signoff/noshold.toml`` has its
figure in that run's spec/table.md; the README's results table names the run and its view.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - Follower headroom at ss, 1.08 V, -40 C, input 0.35 V: the current source drops into triode
       at each positive peak.
     - serious
     - Headroom budget of VSD_sat + 30 mV with ibias 20 % high; wide follower in moderate
       inversion, current source at gm/ID near 12.
     - benches/headroom.sp, row headroom (>= 30 mV) at every corner; ``make crossings``
     - met; the first cut read 25 mV and was mended (design notes)
   * - R2
     - The followers' noise factor is nearer 1.5 to 2 than 1.
     - serious
     - Output capacitors of 1.5 pF and CH = 3 pF (margin was under 10 %).
     - benches/noise.sp, row noise, parts printed
     - met (130 uV at ff_hot, 85 C in the second full run)
   * - R3
     - .noise counts kT/C twice in hold, and the boosted gate level in track is undefined at DC.
     - serious
     - Hold noise integrated from above the printed leakage corner; track noise with the gates
       held at their boosted level by a bench-only source.
     - noise bench prints the leakage corner and ktc_ratio
     - built
   * - R4
     - A gain-and-offset fit of the function record leaves 2.8 LSB from the delay.
     - serious
     - One period over 16 samples at 2.5 MHz, fitted with free gain, delay and offset.
     - tests/test_sinefit.py
     - built, tests pass
   * - R5
     - With edges from the source's nominal times, the posts read a tracking output.
     - serious
     - Posts take times from the simulated switch gates and assert a held window.
     - tests/test_timebase.py, tests/test_post.py
     - built, tests pass
   * - R6
     - Separate filtered follower gates turn a full-scale step into a differential kick.
     - serious
     - One shared filtered gate vb; trim enters at the outputs.
     - row settling; the settle post prints the held slope
     - built, met
   * - R7
     - A model compared with fixed-seed noise moves a spur by 2 to 3 dB with the seed.
     - minor
     - model_check runs the model noise-free.
     - model_agreement row; pytest of seed independence
     - met: model_check runs the model noise-free (sfdr_delta_db 1.20 dB at tt in the fifth full
       run, core extracted); tests/test_model.py holds the noise-free record equal for any seed
   * - R8
     - Switch and follower HD3 add in one bin; droop had no budget line.
     - serious
     - Split of -74 and -66 dBc; droop <= 0.05 mV at ff_hot.
     - sfdr post prints HD2, HD3, HD5; benches/droop.sp, row droop
     - built, met
   * - R9
     - The trim step cannot hold 0.5 to 0.8 mV over temperature; DNL > -0.5 LSB allows 0.51 mV
       residual.
     - serious
     - LSB 0.45 to 0.6 mV at 27 C, range >= 6.75 mV, abs(DNL) <= 0.3 LSB at 15 to 16.
     - benches/trimdac.sp, rows trim_lsb, trim_range, trim_dnl, trim_monotonic
     - built, met
   * - R10
     - A trim out of range, reversed, without bias or at an end code still writes a code.
     - serious
     - Checks before and after the search; the tester exits non-zero.
     - tests/test_trim.py with a fake measure
     - built, tests pass
   * - R11
     - A 0.1 ns phi1-to-phi2 gap lets phi2 recharge the boost capacitor while the switch
       conducts at ff, 1.32 V, -40 C.
     - serious
     - Gap measured from the switch gate's fall below vin + VT; crossing added.
     - benches/clockgen.sp, rows clockgen_gap and phi1_high; ``make crossings``
     - met; the first cut read 0.096 ns at ff_hot and was mended
   * - R12
     - With k near 1 and overrange, the switch's VGD passes 1.65 V every cycle.
     - serious
     - 0.85 <= k <= 0.90; boosted p+ in wells on the boost top plate.
     - benches/oxide_sine.sp, rows oxide and core_vds; benches/bootstrap.sp, rows boost_k_min,
       boost_k_max, ron
     - met after four circuit fixes (design notes)
   * - R13
     - Clocked offset readings of 3 to 4 periods cost 100 to 200 CPU-minutes.
     - serious
     - One track and one hold from the DC point in hold; one ngspice process a seed.
     - CPU-minutes per bench in the design notes
     - built
   * - C1
     - An inverted clock polarity passes every row, since the posts time from the internal gate.
     - serious
     - The function post measures the clk pin's fall to each gate's fall.
     - row hold_edge (<= 2 ns); planted fault tests/faults/clk_polarity.patch
     - fixed
   * - C2
     - An absolute maximum input of -0.1 to 0.45 V lets VGD reach 1.74 V at 1.32 V.
     - serious
     - Absolute maximum narrowed to 0 to 0.40 V a side.
     - benches/oxide_alt.sp, row oxide_abs_max (<= 1.65 V) at ff_hot
     - fixed, met
   * - L1
     - Once nsh_core is listed with its layout, benches that read device parameters or nodes
       inside a device get no figure.
     - serious
     - Benches read node voltages and bench currents only.
     - each rewritten bench against its schematic figure (design notes); the whole run on the extracted core
     - fixed: benches read node voltages and bench currents, with noshold's blocks at the deck's top
   * - L2
     - Wiring and the n-well on ct let k fall under 0.85 at ff, 1.08 V, 85 C.
     - serious
     - Separate budgets for g and ct, the well counted by hand, the boost NMOS re-centred.
     - extracted capacitances in the design notes; k at ss_cold and the crossing ff, 1.08 V, 85 C; ``make crossings`` on the extracted core
     - fixed: k 0.8586 at that crossing and 0.8978 at ss_cold with the ct wells counted (benches/wells.sp); g, ct, cb, hp, hn and out over their budgets, recorded
   * - L3
     - signoff builds nothing, so a fault that patches the layout script without a build is not
       caught.
     - minor
     - Faults inside the core come with a build that remakes the GDS.
     - [[fault]] of signoff/nsh_core.toml (tests/faults/follower_well.patch, build ``make gds``) and
       of signoff/noshold.toml (tests/faults/switch_gate.patch, build ``make gds schematic``)
     - fixed: the layout fault is caught by LVS; the model-moving fault, tests/faults/switch_gate.patch
       (the switch gate on phi1, in ip/nsh_bootstrap.sp and layout/nsh_core.py alike, build
       ``make gds schematic``), is read as figures by the model's switch runs and caught by row
       sndr_model (46.74 dB at ss_cold, model with core extracted parameters, two of the four corners
       under 55 dB, in the fifth full run)
   * - L4
     - After extraction the noise figure's view differs from the locked text and the README.
     - minor
     - The locked row's text corrected; each figure takes its view from the run that made it.
     - README results table (tools/readme_table.py gives each row's view from its bench)
     - fixed
   * - D1
     - The held samples at ss_cold alternate by about +-52 uV (fs/2 bin at -69.1 dBc).
     - minor
     - One experiment to find the cause; the sfdr post prints the fs/2 bin.
     - sfdr post prints fs2_dbc; records of a long run from later starts (design notes)
     - fixed: the record's start (the bias node recovering from the first track); every transient bench now starts with the hold nodes at their inputs; fs/2 at -107.9 dBc at ss_cold in the fourth full run (core extracted). The model leaves the alternation out (a periodic steady state), with its size stated in the datasheet and design notes
   * - D2
     - The bias filter's rppd gives OSDI vmax warnings.
     - minor
     - Find when the voltage exceeds the model's range; mend the bias network if in operation.
     - headroom and power at ss_cold and ff_hot, the bias node's voltages read
     - explained: the operating-point search only; no mend needed
   * - M1
     - Gating only the clock generator's input inverter leaves the recharge NOR on the raw clk pin,
       so phi2 and its chain toggle at 40 MHz in power-down (about 6 to 7 uA).
     - serious
     - clk gated in one place, a NAND of clk and the complement of pd, then an inverter that feeds
       the recharge NOR; the raw pin reaches no other gate.
     - benches/pd.sp, row pd_current at every corner, with a count of the clock generator's nodes
       that toggle in power-down; the clockgen bench at the crossings
     - fixed: ip/nsh_clockgen.sp gates clk in one NAND (xib) and feeds the recharge NOR from the
       inverted NAND output; no node of the clock generator crosses vdd/2 in power-down at any
       corner or crossing, and pd_current is 0.44 uA at ff_hot, its worst corner (design notes,
       "Power-down and power-up")
   * - M2
     - The CI budget does not close. The trim benches alone take about 90 CPU-minutes on the faster
       machine and 200 on the slower, and a 2-core machine would pass CI's limit.
     - serious
     - A budget line by line, measured side by side on one machine; the trim readings made cheaper
       or fewer without changing a row, corner, sample count or population.
     - CPU of each trim bench and of the whole .ci/run before and after, and of every bench from the
       final CI run, in the design notes ("Cost of the trim readings", "Time of CI", "Cost of CI
       with merged fingers")
     - built: readings in one record a part, fewer readings in trim_worst's ranking, and the
       extracted core's fingers merged per schematic instance. .ci/run took 53.5 against 110.6
       CPU-min and 10.1 against 22.4 minutes on 8 cores (CI runs of 82692fa and ffb96b2 side by
       side), about 30 % of 324395f's CPU by the ratio measured before, and model_check 2.3
       CPU-min; ci_time and model_check_cpu have left signoff/pending (design notes, "Cost of CI
       with merged fingers")
   * - M3
     - The wires between blocks have no place to go: ip/noshold.sp is the macro's LVS source, the
       benches place the blocks at their own top level, and macro_sfdr's deck would find no cell.
     - serious
     - Estimates in benches/macro_wires.sp, included by tb_noshold.sp; benches/macro_sfdr.sp
       instantiates noshold with the flat net names.
     - signoff/noshold_macro.toml whole; the bench-structure test
     - fixed: ip/noshold.sp holds instances only and is the macro's LVS source; tb_noshold.sp and
       core_sfdr.sp include benches/macro_wires.sp (30 fF a phase line, 20 fF an output, 30 fF on
       vb), and tests/test_bench_structure.py holds the include and its capacitors;
       benches/macro_sfdr.sp, the one listed exception, runs the macro extracted flat through its
       flat net names, and signoff/noshold_macro.toml passes DRC, LVS, the LEF and macro_sfdr.
       The drawn wires are 0.7 to 0.9 fF a phase line, 19.9 fF an output and 7.3 fF on vb
       (design notes, "The whole macro drawn")
   * - M4
     - Without mismatch the output does not depend on vb, and at code 16 the DAC's correction is
       under the criterion, so a DAC that never wakes passes the wake-up row.
     - minor
     - The wake-up row is read at code 0, where the correction is largest.
     - wake bench at ss_cold and ff_hot; pytest of the wake post
     - fixed: benches/wake.sp runs at code 0; wake_cycles is 15 at ss_cold and 17 at ff_hot
       (limit 40), and tests/test_wake.py reads a record that settles at a known cycle, fails one
       that never settles and one with no pd edge (design notes, "Power-down and power-up")
   * - M5
     - A bias wake-up limit of 0.5 us to 1 mV has no margin at ss_cold (0.49 to 0.66 us).
     - minor
     - vb within 5 mV and the DAC diode's current within 2 %, at most 0.75 us.
     - signoff/nsh_bias.toml, row bias_wake at three corners
     - fixed: bias_wake on the drawn bias is 0.47, 0.46 and 0.48 us at tt, ss_cold and ff_hot
       (limit 0.75 us), set by the DAC diode's current; no bypass of the filter resistor was
       needed (design notes, "The whole macro drawn")
   * - M6
     - Figures "unchanged within run-to-run noise" cannot be judged, since ngspice repeats a run to
       the last digit.
     - minor
     - Tolerances at tt: SFDR within 0.5 dB and the function residual within 0.02 LSB; the
       clk-to-hold-edge delay printed before and after.
     - function and sfdr at tt before and after the pd pin, in the design notes
     - fixed: at tt the function residual moved from 0.047933 to 0.045726 LSB, SFDR from 78.170 to
       78.164 dB, and the clk-to-hold-edge delay from 0.509 to 0.535 ns (design notes, "Power-down
       and power-up")
   * - B1
     - In hold each hold capacitor keeps vin - vcmi, so the variant's OTA inputs sit at
       vcmi + vocm - vin_cm, past a PMOS pair's range; each hold edge also drops the output common
       mode, so the worst side slews 0.25 V.
     - serious
     - Hold common mode stated as vcmi + vocm - vin_cm and vcmi chosen from it; slew budget
       0.25 V; the common-mode loop restores the step within the hold.
     - the OTA's operating point in hold at ss_cold with VDS - VDSsat of each device; the settle
       bench prints the output common mode at 10 ns
     - built: vcmi 0.05 V and vocm 0.45 V put the PMOS pair's inputs at 0.30 V in hold; row
       bp_hold_headroom reads 50.0 mV at ss_cold (benches/bp_ota_op.sp, the booster pair the least),
       and the settle bench's output common mode at 10 ns 0.439 V at tt (design notes, "The whole
       variant at its four corners")
   * - B2
     - At ss_cold and 1.08 V no transmission gate serves the variant's feedback switch S3 over
       vocm +- 0.2 V, and an NMOS reset at the outputs is off too, leaving the OTA open loop in
       track.
     - serious
     - S3 bootstrapped on the top plate with its own phases; the OTA reset in track at an inner node
       with overdrive, outputs within 10 mV at the end of track.
     - R_S3 over the output range at the five crossings; bp_oxide over S3's boost; the settle bench
       prints the outputs' difference at the end of track
     - built: S3 is bootstrapped on the top plate at k near 0.7 (nsh_bp_s3); R_S3 reads at most
       30.3 ohm over 0.25 to 0.65 V at the four corners and the five crossings; bp_oxide 1.536 V at
       ff_hot. The reset is noshold's bootstrapped switch across the outputs on phi1, since the
       first inner-node reset left the outputs apart; bp_reset reads 0.081 mV at tt (design notes)
   * - B3
     - The variant's noise budget left out terms: the OTA's sampled noise, kT/C with the bottom
       plate's parasitic and S3 inside the loop come to at least 89 uV against 70.
     - serious
     - Noise budget with every term (total 69 uV), output capacitors sized by it, R_S3 at most
       40 ohm, the power row re-budgeted at most 4.5 mW.
     - the variant's noise bench prints each part at ss_hot and ff_hot; the power bench
     - built at tt: bp_noise 64.0 uV at tt and 68.9 uV at ss_hot, each part printed, after three
       attempts (CH went to 8 pF, CL is 9 pF); 77.7 uV at ff_hot stands in signoff/pending;
       bp_power 4.32 mW at tt (design notes, "Noise: three attempts")
   * - B4
     - Once a cell's ``extracted`` key is set, ``signoff extract`` on that configuration copies the
       project's netlist instead of running Magic: a clean clone has no file, later an old merged
       netlist comes back, and neither planted fault is caught.
     - serious
     - ``make merged`` extracts through a configuration of its own under build/extract/ with no such
       key, moves Magic's netlist to build/magic/, merges into build/merged/ (written only there)
       and deletes the merged file when the match or the merge fails. The layout fault's build
       remakes the GDS only; the switch-gate fault's build is ``make merged``.
     - .ci/run on a clean clone; both planted faults of the drawn core caught; a wider routing
       track moved the merged netlist's capacitance (design notes, "Extracted netlists with
       merged fingers")
     - built
   * - B5
     - The kit's mismatch model also draws w and l per instance with a fixed absolute sigma, so
       fingers merged on four shared nets would carry one length draw where they carried many, and
       would merge the trim DAC's units of one bit.
     - serious
     - layout/merge_fingers.py merges only the fingers of one schematic instance, as many devices as
       the schematic has on those nets and l, and never two instances; the merged core carries the
       schematic's draws.
     - pytest on typed-in netlists (two instances on the same nets stay two); the spread of
       trim_worst's 40 offsets before trim on the schematic, per finger and merged at tt (design
       notes); the trimdac bench's DNL on the three once the DAC is drawn
     - built: the drawn DAC's 31 units merge into 31 devices, the 29 shorted dummies dropped.
       The trimdac bench's DNL sigma over 10 samples at tt is 0.0725 LSB on the schematic, 0.0572
       per finger and 0.0669 merged; 10 samples can't resolve 10 % (design notes, "DNL of the
       DAC on the schematic, per finger and merged")
   * - m1
     - -84 and -82 dBc add to -76.9 dBc, not -77; the variant's extracted line leaves no margin.
     - minor
     - Switch at most -86, OTA at most -84, sum at most -79 dBc on the schematic, -77 extracted.
     - the variant's sfdr bench prints HD2, HD3 and HD5
     - built: HD3 sets bp_sfdr at every corner, -87.8 dBc at tt on the schematic; ss_hot's -72.3 dBc
       (the OTA's slower settling) stands in signoff/pending
   * - m2
     - The plan took the per-finger and merged netlists to be the same circuit without mismatch,
       so a difference between their converged figures needed a cause.
     - minor
     - The difference explained before the merge is adopted.
     - sfdr at ss_cold and tt per finger and merged at reltol 1e-4, 1e-5 and 1e-6, settle and
       function at ss_cold, noise at ff_hot, one offset reading at tt (design notes)
     - explained: the kit's model cards write the outer fringe (cfrw/ng) and a gate-current term
       per instance, so ng single-finger devices carry 26.5 fF more fringe on each follower's gate;
       with that fringe restored as capacitors, the merged core reads within 0.007 dB of the
       per-finger one at 1e-6 (design notes, "The two netlists are not the same circuit in the
       kit's model"). The merged netlist is adopted as the kit's model of the drawn device
   * - m3
     - The CI budget left out the variant's 30 CPU-minutes.
     - minor
     - The merge's saving booked in the plan's cost of CI, with the variant.
     - CPU-minutes of every bench from the CI run after the merge (design notes) and after the
       variant
     - built: .ci/run 53.5 CPU-min after the merge; the variant's configuration 34.0 CPU-min on
       this machine, inside the plan's 30 scaled to it (about 35 to 38, design notes)
   * - m4
     - The variant's text opened its OTA reset on one phase and its diagram on another.
     - minor
     - The OTA reset follows phi1 throughout.
     - the variant's clock bench prints each gap
     - built: the reset switch runs on phi1 and phi1b, S1's phases; benches/bp_clockgen.sp prints
       the three gaps, at least 0.203 ns at the four corners
   * - m5
     - The variant's offset readings, if they start from the DC point in hold, find the OTA open
       loop with its outputs near a rail.
     - minor
     - The variant's offset readings start from the DC point in track.
     - the variant's trim bench at tt
     - built for the code sweep: benches/bp_trim.sp starts each code from the DC point in track and
       reads the first hold, 0.540 mV a step at tt; the trim rows with mismatch wait in
       signoff/pending (bp_offset_trimmed_27c, bp_offset_trimmed, bp_trim_yield)
