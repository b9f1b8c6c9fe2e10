"""Posts of the bottom-plate variant's transient benches."""

from __future__ import annotations

import os
import sys

import numpy as np

from . import sinefit, spectrum
from . import timebase as tb
from .post import PERIOD, FUNCTION_FIN, FUNCTION_HOLDS, SFDR_CYCLES, SFDR_N, SFDR_FIN, EDGE_TOL
from .post import check_input, finite, print_figures, run_inputs
from .settle import FULL_SCALE, STEP_TOL, step_time
from .waveform import REQUIRED, MeasurementError, read_table

# A record's gp and gn columns are the hold signal of benches/tb_noshold_bp.sp, phi1e + vdd - phih:
# low while S2 is open and S3 closed, so a hold runs from S3 closing to S3 opening and the reading
# window ends before S3 opens. The s2 column is phi1e, S2's gate, whose fall is the sampling
# instant.
LSB12 = 0.6 / 4096        # V: 12 bits over 0.6 Vpp differential
WINDOW = 0.5e-9           # s: reading window at the end of hold, where the ADC samples
FLAT_LSB = 0.25           # window flatness, in LSB of 12 bits
READ_AFTER = 10.0e-9      # s: settling reading after the sampling instant

HOLD_KW = dict(window=WINDOW, lsb=LSB12, flat_lsb=FLAT_LSB)
SETTLE_REQUIRED = REQUIRED + ("s2",)


def _holds(rec, vdd, count, **kw):
    return tb.measure_holds(rec, vdd, count, **HOLD_KW, **kw)


def function(rec, vdd):
    """Sine fit of the held samples, in LSB of 12 bits."""
    holds = _holds(rec, vdd, FUNCTION_HOLDS, clk_strict=False)
    check_input(rec, holds, FUNCTION_FIN)
    fit = sinefit.function_fit([h.edge for h in holds], [h.sample for h in holds], rec["time"],
                               rec["inp"] - rec["inn"], FUNCTION_FIN, lsb=LSB12)
    return [("hold_error_lsb", fit.worst_lsb), ("gain", fit.gain), ("delay_ns", fit.delay * 1e9),
            ("offset_mv", fit.offset * 1e3),
            ("clk_to_hold_ns", max(h.clk_delay for h in holds) * 1e9)]


def sfdr(rec, vdd):
    """SFDR of the last SFDR_N held samples, with HD2, HD3 and HD5 apart."""
    holds = _holds(rec, vdd, SFDR_N)
    tb.check_spacing([h.edge for h in holds], PERIOD, EDGE_TOL)
    check_input(rec, holds, SFDR_FIN)
    s = spectrum.analyse([h.sample for h in holds], SFDR_CYCLES, SFDR_N)
    return [("sfdr_db", s.sfdr_db), ("sndr_db", s.sndr_db), ("hd2_dbc", s.hd_dbc(2)),
            ("hd3_dbc", s.hd_dbc(3)), ("hd5_dbc", s.hd_dbc(5)), ("fs2_dbc", s.fs2_dbc)]


def settle(rec, vdd):
    """Settling error READ_AFTER the first sampling instant after the input's one step, against
    the end of that hold, the output common mode then, and outp - outn at the sampling instant,
    where the OTA's reset still holds the outputs together."""
    t = rec["time"]
    ts = step_time(t, rec["inp"] - rec["inn"], FULL_SCALE, STEP_TOL)

    # first sampling instant after it, and the hold that follows
    level = 0.5 * vdd
    s2_falls = tb.falling_edges(t, rec["s2"], level)
    s2_falls = s2_falls[s2_falls > ts]
    if not len(s2_falls):
        raise tb.NotHeldError(f"S2 does not open after the input step at {ts * 1e9:.3f} ns")
    t_sample = float(s2_falls[0])
    after = [iv for iv in tb.pair_intervals(rec, level) if iv.fall_p > t_sample]
    if not after or after[0].fall_p > t_sample + PERIOD / 2:
        raise tb.NotHeldError(f"no complete hold after the sampling instant at "
                              f"{t_sample * 1e9:.3f} ns")
    hold = tb.assert_held(rec, [after[0]], vdd, input_static=True, **HOLD_KW)[0]
    if t_sample + READ_AFTER >= hold.window[0]:
        raise tb.NotHeldError(f"the reading {READ_AFTER * 1e9:g} ns after the sampling instant "
                              f"is not before the final window at {hold.window[0] * 1e9:.3f} ns")

    # readings
    vout = rec["outp"] - rec["outn"]
    early = float(np.interp(t_sample + READ_AFTER, t, vout))
    cm = 0.5 * float(np.interp(t_sample + READ_AFTER, t, rec["outp"] + rec["outn"]))
    track_diff = float(np.interp(t_sample, t, vout))
    return [("settle_error_mv", abs(early - hold.sample) * 1e3), ("out_cm_10ns_v", cm),
            ("track_diff_mv", track_diff * 1e3), ("held_mv", hold.sample * 1e3),
            ("hold_start_ns", (after[0].fall_p - t_sample) * 1e9)]


BENCHES = {"bp_function": (function, REQUIRED), "bp_sfdr": (sfdr, REQUIRED),
           "bp_settle": (settle, SETTLE_REQUIRED)}


def figures(bench: str, env=os.environ) -> list[tuple[str, float]]:
    """The bench's figures from $SIGNOFF_DIR/BENCH.dat; MeasurementError if any can't be read."""
    run, required = BENCHES[bench]
    folder, vdd = run_inputs(env)
    return finite(run(read_table(os.path.join(folder, f"{bench}.dat"), required), vdd))


def main(argv=None) -> int:
    return print_figures("noshold.bp_post", BENCHES, figures,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
