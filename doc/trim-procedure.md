# noshold offset trim: the tester's procedure

This is the production test step that sets the 5-bit offset trim code of one noshold part. The
search and its checks are `trim()` in `noshold/trim.py`; a tester program calls it with its own
`measure(code)`. `python3 -m noshold.trim tester --out FILE` runs the same procedure on a simulated
part (the kit's models, see the last section), since no instrument is attached here.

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

With a code on the trim pins, the held differential output `outp - outn` is averaged over the
last 2 ns of the hold phase, ending just before the switches close again (where the ADC samples),
and so is the output common mode `(outp + outn) / 2`. In simulation a reading is one track and
one hold from the circuit's DC state in hold; on a tester it is any number of clock periods after
the code is set, averaged the same way.

- Gain, once, at code 16: the reading with the +4 mV differential input minus the reading with the
  inputs shorted, divided by 4 mV (about 0.99 in the simulated runs of the trim benches, schematic).
- Offset at a code: the reading with the inputs shorted, divided by the gain, in mV at the input.

## Checks and search

1. Every reading must be a number. The output common mode of every reading must lie within
   0.50 to 0.75 V: with the bias missing it is about 0.23 V, with the bias present 0.54 to 0.70 V
   over the kit's process corners, -40 to 85 C and 1.08 to 1.32 V (simulated; `CM_WINDOW` in
   `noshold/trim.py` gives the figures). The gain must lie within 0.90 to 1.05.
2. Offset at code 0 and at code 31. A higher code lowers the offset (bit = 1 sinks current from
   outp's follower), so the part passes only with offset(0) > 0 > offset(31). Both at or below 0:
   the offset lies below the trim range; both at or above 0: above it; offset(0) < 0 < offset(31):
   the DAC is reversed. Each of these fails the part.
3. Binary search, most significant bit first: starting from code 0, for trim4 down to trim0 the
   bit is set, the offset read, and the bit kept if the offset is still above 0.
4. The final code and its neighbours (within 0..31) are compared; the one with the smallest
   absolute offset is chosen.
5. The part passes when that offset is within +-0.6 mV and the code is neither 0 nor 31 (a code at
   either end means the offset may lie beyond the range).

At most nine readings: the gain pair, codes 0 and 31, four more codes of the search (code 16 is the
gain pair's first) and up to two neighbours.

## Results and exit codes of `python3 -m noshold.trim tester --out FILE`

| exit | meaning | FILE |
|---|---|---|
| 0 | PASS: every check passed | the code as a decimal number and a newline (e.g. `19`), written whole (a temporary file renamed) |
| 1 | FAIL: a check failed; the reason is printed on stderr | none: a FILE left by an earlier run is removed at the start |
| 2 | the command line is wrong | untouched |
| 3 | a measurement failed (here: a simulation) | none |

The code goes to the part's trim register or fuses as trim4..trim0 = its five bits.

## The simulated run

`python3 -m noshold.trim tester --out FILE [--process tt|ss|ff] [--seed N] [--dir FOLDER]`
simulates the part with the kit's models at the process corner given (default tt), with the
kit's mismatch models drawn by seed N when one is given, at 27 C and 1.2 V, through
`benches/offset.sp` and `noshold/ngspice.py` (one ngspice process; about 1 s of CPU a reading).
Its working files go to FOLDER (default `build/trim_tester`).

The signoff rows use the same search: `trim_yield` (`python3 -m noshold.trim bench yield`) trims
each of 40 mismatch samples at ss, 1.08 V, 27 C and prints `trimmed_ok` (0 or 1); the
`offset_trimmed*` rows (`python3 -m noshold.trim bench worst`) trim, for each signoff sample, the
three of 40 seeds (1000 x sample + 1..40) with the largest offset before trim (the mean of the
readings at codes 15 and 16) at 27 C and 1.2 V, and read them there and at the corner.
