# noshold design notes

Each design failure met while building the macro, with its cause and its fix, and the decisions
that the plan asked to record. Figures name the run that made them; all are from the schematic
(ip/*.sp with junction areas and estimated wire loads) unless a note says otherwise.

## Follower current source out of saturation at ss_cold (R1)

- Seen: `signoff sim signoff/noshold.toml headroom --corner ss_cold` (ibias +20 %, input swept
  0.05 to 0.35 V) printed margin_mv = 24.8, under the 30 mV that R1 asks for.
- Cause: the first-cut current source mcs was 15 fingers of 5 um x 1 um at 180 uA (2.4 uA/um,
  gm/ID about 8 at ss, -40 C in tables/gmid_pmos.csv): VSD_sat near 0.19 V.
- Fix: mcs doubled to 30 fingers (1.2 uA/um, gm/ID about 12), the bias diode and the DAC mirror to
  two fingers each, so the ratio stays 15 and the follower current 150 uA. The same run then
  printed margin_mv = 65.2 (VSG of the follower at most 519 mV). Power at tt went from 0.436 to
  0.467 mW (`signoff sim ... power --corner tt`).

## Non-overlap gap short at ff_hot (R11)

- Seen: `signoff sim signoff/noshold.toml clockgen --corner ff_hot` printed gap_ns = 0.096 (switch
  gate below vin + VT to the first of phi2 rising through VT of mcb or phi2b falling through
  vdd - abs(VT) of mct), under the 0.1 ns of R11; tt gave 0.162, ss_cold 0.290.
- Cause: the non-overlap chains of nsh_clockgen were three unit inverters (about 25 ps each at ff).
- Fix: five inverters in each chain. The same bench then printed 0.217 ns (tt), 0.136 ns
  (ff_hot) and 0.134 ns at ff, 1.32 V, -40 C (`--corner ff_hot --at temp=-40`, the R11 crossing);
  phi1 stays high 12.2 to 12.3 ns (>= 11 ns).
