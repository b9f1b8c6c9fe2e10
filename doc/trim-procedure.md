# noshold offset trim: the tester's procedure

noshold trims its offset with a 5-bit current DAC, nsh_trimdac, whose units sink current from one
follower or the other. This is the production test step that sets the trim code of one part. The
search and its checks are `trim()` in `noshold/trim.py`, and your tester program calls it with its
own `measure(code)`. Since no instrument is attached here, `python3 -m noshold.trim tester --out
FILE` runs the same procedure on a simulated part (the kit's models, see the last section).

## Conditions

| item | setting |
|---|---|
| temperature | 27 C |
| supply vdd | 1.2 V |
| bias | 10 uA drawn out of `ibias` to vss |
| clock `clk` | 40 MHz, 0 / vdd (high = track) |
| inputs | `inp` and `inn` shorted together to a 0.2 V source (the input common mode), each through 50 ohm as in the benches; for the one gain reading, +2 mV on `inp` and -2 mV on `inn` |
| outputs | each loaded as the ADC loads it (1 pF) |
| trim pins | `trim4` (MSB) .. `trim0`, static at 0 / vdd, set before each reading |

## One reading

Set a code on the trim pins, then average the held differential output `outp - outn` over the
last 2 ns of the hold phase, ending just before the switches close again (where the ADC samples).
Average the output common mode `(outp + outn) / 2` over the same window. In simulation a part's
first reading is one track and one hold from the circuit's DC state in hold, and each later
reading is the next clock period, with its code on the trim pins from the start of its track. On
a tester you may take any number of clock periods after you set the code, averaged the same way.

- Gain, once, at code 16, is the reading with the +4 mV differential input minus the reading with
  the inputs shorted, divided by 4 mV. It is about 0.99 in the simulated runs of the trim benches
  (schematic), 0.987 at tt, 27 C, 1.2 V in trim_worst with seed 1001 and the PMOS followers'
  wells on their sources.
- Offset at a code is the reading with the inputs shorted, divided by the gain, in mV at the
  input.

## Checks and search

1. Every reading must be a number. The output common mode of every reading must lie within
   0.50 to 0.75 V, and the gain within 0.90 to 1.05. With the bias missing the common mode is
   about 0.23 V, with the bias present 0.54 to 0.70 V over the kit's process corners, -40 to
   85 C and 1.08 to 1.32 V (simulated, the table below).
2. Read the offset at code 0 and at code 31. A higher code lowers the offset, since a bit at 1
   steers its units to outp. They sink current from outp's follower, so its VSG falls and outp
   falls. Simulated at tt, 27 C, 1.2 V with mismatch sample 1, the output offset was +7.68 mV at
   code 0 and -9.08 mV at code 31. The part passes only with offset(0) > 0 > offset(31), and
   fails in each other case. With both at or below 0 the offset lies below the trim range,
   with both at or above 0 it lies above it, and with offset(0) < 0 < offset(31) the DAC is
   reversed.
3. Search from code 0, most significant bit first. For trim4 down to trim0, set the bit, read the
   offset, and keep the bit if the offset is still above 0.
4. Compare the final code and its neighbours (within 0..31), and choose the one with the smallest
   absolute offset.
5. The part passes when that offset is within +-0.6 mV and the code is neither 0 nor 31. A code at
   either end means that the offset may lie beyond the range.

The search takes at most nine readings. These are the gain pair, codes 0 and 31, four more codes
of the search (code 16 is the gain pair's first) and up to two neighbours.

Output common mode in simulation (trials through `noshold/ngspice.py` on the schematic, mismatch
sample 1, codes 0 and 31). The window 0.50 to 0.75 V keeps about 40 mV from every working case
and refuses a missing bias.

| condition | output common mode |
|---|---|
| 27 C, 1.08 to 1.32 V | 0.58 V (ff), 0.62 V (tt), 0.67 V (ss) |
| -40 to 85 C | 0.54 V (ff, 85 C) to 0.70 V (ss, -40 C) |
| ibias -20 % / +20 % | moves by -13 / +11 mV |
| no bias current (the followers starve) | 0.22 to 0.24 V |
| 10 % of the bias current | 0.47 V (ff) to 0.57 V (ss) |

## Results and exit codes of `python3 -m noshold.trim tester --out FILE`

| exit | meaning | FILE |
|---|---|---|
| 0 | PASS: every check passed | the code as a decimal number and a newline (e.g. `19`), written whole (a temporary file renamed) |
| 1 | FAIL: a check failed; the reason is printed on stderr | none: a FILE left by an earlier run is removed at the start |
| 2 | the command line is wrong | untouched |
| 3 | a measurement failed (here: a simulation) | none |

Write the code to the part's trim register or fuses as trim4..trim0 = its five bits.

## The simulated run

`python3 -m noshold.trim tester --out FILE [--process tt|ss|ff] [--seed N] [--dir FOLDER]`
simulates the part with the kit's models at the process corner that you give (default tt), at
27 C and 1.2 V. With a seed N it draws the kit's mismatch models by that seed. It runs
`benches/offset.sp` through `noshold/ngspice.py` in one ngspice process and keeps its working
files in FOLDER (default `build/trim_tester`). With `--seed 1` at tt it read code 16 and
+0.131 mV in 9 readings and 5.3 s of CPU, the deck's load included (2026-12-25, schematic).

The signoff rows use the same search.

| row | command | what it trims and reads |
|---|---|---|
| `trim_yield` | `python3 -m noshold.trim bench yield` | each of 40 mismatch samples, trimmed at ss, 1.08 V, 27 C, printing `trimmed_ok` (0 or 1) |
| `offset_trimmed*` | `python3 -m noshold.trim bench worst` | for each signoff sample, the three of 40 seeds (1000 x sample + 1..40) with the largest offset before trim (the mean of the readings at codes 15 and 16, ranked at the output, since the gains differ by about 0.03 %), trimmed at 27 C and 1.2 V and read there and at the corner |
