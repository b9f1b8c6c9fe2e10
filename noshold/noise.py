"""Sampled noise of noshold, an estimate from .noise."""

from __future__ import annotations

import math
import os
import sys
from typing import NamedTuple

from . import oxide
from .waveform import MeasurementError

K_B = 1.380649e-23        # J/K
T_ZERO_C = 273.15         # K

LIMIT_SPREAD = 0.03       # noise_uv moves less than this share between a third and three times the limit

# parts by block, the same in the schematic core and the flat extracted one (devices X0, X1, ...):
# a block at the top of the bench (benches/tb_noshold.sp) by its instance, any other 'other'
BLOCKS = {"xbias": "bias", "xdac": "dac"}
CORE = "xcore"
# a device of the core by the nets it touches: the follower's on an output (msf, mcs, the output
# capacitor), else the switch's on an input or an inner net other than the hold nodes (m1, mb,
# mbp on vin, every other switch device on g, ct, cb, m, p, pn or x), else 'other' (the hold
# capacitors, from a hold node to vss)
FOLLOWER_PORTS = ("outp", "outn")
SWITCH_PORTS = ("inp", "inn")
HOLD_NETS = ("hp", "hn")

# noise_op.txt: operating points, the transient's boosted gate level, the hold nodes' admittance,
# the follower gain, the series-resistance corner and the track limit, the rppd check
OP_KEYS = (
    "vdd", "gate_rise_p_s", "gate_fall_p_s", "gate_rise_n_s", "gate_fall_n_s",
    "gate_track_p_v", "gate_track_n_v", "gate_min_track_p_v", "gate_min_track_n_v",
    "hold_leak_p_a", "hold_leak_n_a", "hold_hp_v", "hold_hn_v", "hold_gate_p_v", "hold_gate_n_v",
    "hold_inp_v", "hold_inn_v", "hold_outp_v", "hold_outn_v",
    "hold_g_p_s", "hold_c_p_f", "hold_g_n_s", "hold_c_n_f", "hold_noise_from_hz",
    "track_hp_v", "track_hn_v", "track_gate_p_v", "track_gate_n_v", "track_clk_v",
    "track_outp_v", "track_outn_v", "track_follower_gain", "track_node_over_input", "track_bw_hz",
    "track_series_corner_p_hz", "track_series_corner_n_hz", "track_noise_to_hz",
    "rppd_ohm", "rppd_noise_v_rthz",
)


class NoiseError(ValueError):
    """An input that is missing or garbled, or a run in which the estimate does not hold."""


def _float(text: str, where: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise NoiseError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise NoiseError(f"{where}: '{text}' is not finite")
    return x


def read_op(path: str) -> dict[str, float]:
    """The deck's 'name value' file: every key of OP_KEYS once, numbers only, ending 'end 1'."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="strict") as f:
        lines = [ln.strip() for ln in f.read().splitlines() if ln.strip()]
    if not lines or lines[-1].split() != ["end", "1"]:
        raise NoiseError(f"{path}: does not end with 'end 1' (the deck stopped early)")
    out: dict[str, float] = {}
    for n, line in enumerate(lines[:-1], 1):
        tok = line.split()
        if len(tok) != 2:
            raise NoiseError(f"{path}:{n}: expected 'name value', read '{line}'")
        name, value = tok
        if name in out:
            raise NoiseError(f"{path}:{n}: '{name}' given twice")
        out[name] = _float(value, f"{path}:{n} ({name})")
    missing = [k for k in OP_KEYS if k not in out]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return out


def read_raw(path: str) -> list[tuple[str, float]]:
    """An ngspice ASCII raw file of one point (integrated noise) as [(name, value), ...], names
    without their v( ) wrapper. Header, variable count and values must agree, values finite."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="strict") as f:
        lines = f.read().splitlines()
    head: dict[str, str] = {}
    i = 0
    while i < len(lines) and lines[i].strip() != "Variables:":
        key, sep, val = lines[i].partition(":")
        if not sep:
            raise NoiseError(f"{path}:{i + 1}: unparsed header line '{lines[i]}'")
        head[key.strip()] = val.strip()
        i += 1
    if i == len(lines):
        raise NoiseError(f"{path}: no 'Variables:' line")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in head:
            raise NoiseError(f"{path}: header has no '{key}'")
    if head["Plotname"] != "Integrated Noise":
        raise NoiseError(f"{path}: plot is '{head['Plotname']}', expected 'Integrated Noise'")
    if head["Flags"] != "real":
        raise NoiseError(f"{path}: flags '{head['Flags']}', expected 'real'")
    try:
        nvar = int(head["No. Variables"])
        npts = int(head["No. Points"])
    except ValueError:
        raise NoiseError(f"{path}: unparsed variable or point count") from None
    if npts != 1 or nvar < 1:
        raise NoiseError(f"{path}: {nvar} variables and {npts} points, expected one point")
    names = []
    for k in range(nvar):
        j = i + 1 + k
        if j >= len(lines):
            raise NoiseError(f"{path}: variable list ends after {k} of {nvar}")
        # '<tab>index<tab>name<tab>type'; a name may hold spaces ('..._body 1/f noise')
        tok = lines[j].strip("\t").split("\t")
        if len(tok) != 3 or tok[0].strip() != str(k) or not tok[1].strip():
            raise NoiseError(f"{path}:{j + 1}: unparsed variable line '{lines[j]}'")
        name = tok[1].strip()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    j = i + 1 + nvar
    if j >= len(lines) or lines[j].strip() != "Values:":
        raise NoiseError(f"{path}: no 'Values:' line after the variables")
    vals = [ln.split() for ln in lines[j + 1:] if ln.strip()]
    if len(vals) != nvar:
        raise NoiseError(f"{path}: {len(vals)} values for {nvar} variables")
    if len(vals[0]) != 2 or vals[0][0] != "0":
        raise NoiseError(f"{path}: first value line '{' '.join(vals[0])}' is not 'index value'")
    vals[0] = vals[0][1:]
    out = []
    for name, tok in zip(names, vals):
        if len(tok) != 1:
            raise NoiseError(f"{path}: unparsed value line '{' '.join(tok)}'")
        out.append((name, _float(tok[0], f"{path} ({name})")))
    return out


GROUPS = ("follower", "switch", "bias", "dac", "other")


def devices(run_dir: str) -> dict[str, str]:
    """{instance path: block} of every kit device of the run (run.sp with its cells), from the
    instances at the top of the bench down; a device of the core goes by the nets it touches."""
    lines = oxide.read_netlist(os.path.join(run_dir, "run.sp"))
    defs = oxide.subckts(lines)
    top = oxide.top_instances(lines)
    if CORE not in top:
        raise NoiseError(f"run.sp has no instance {CORE} at its top")
    core_nodes = [t for t in top[CORE][1:] if "=" not in t]
    cell = core_nodes.pop()
    if cell not in defs or len(defs[cell][0]) != len(core_nodes):
        raise NoiseError(f"{CORE}: no subcircuit {cell} with {len(core_nodes)} ports in run.sp")
    port = dict(zip(defs[cell][0], core_nodes))
    outputs = {port[n] for n in FOLLOWER_PORTS}
    inputs = {port[n] for n in SWITCH_PORTS}
    hold = {f"{CORE}.{n}" for n in HOLD_NETS}
    found: list = []
    for inst in top.values():
        oxide.walk(defs, inst, "", {}, found)
    blocks = {}
    for path, _, nodes in found:
        head = path.partition(".")[0]
        if head != CORE:
            blocks[path] = BLOCKS.get(head, "other")
        elif outputs & set(nodes):
            blocks[path] = "follower"
        elif inputs & set(nodes) or any(n.startswith(CORE + ".") and n not in hold for n in nodes):
            blocks[path] = "switch"
        else:
            blocks[path] = "other"
    if not {"follower", "switch"} <= set(blocks.values()):
        raise NoiseError("run.sp: no follower or no switch device found in the core")
    return blocks


def holder(path: str, blocks: dict[str, str]) -> str:
    """The longest device path of blocks under which path lies, or '' if none."""
    best = ""
    for inst in blocks:
        if path.startswith(inst + ".") and len(inst) > len(best):
            best = inst
    return best


def block_of(source: str, blocks: dict[str, str]) -> str:
    """The block of a noise source <device letter>.<instance path>.<device and noise source>
    (a bench element has no path: 'other'). A source inside the core that is no known device
    raises NoiseError: its part can't be known."""
    path = source.partition(".")[2]
    best = holder(path, blocks)
    if best:
        return blocks[best]
    if path.startswith(CORE + "."):
        raise NoiseError(f"noise source {source}: no device of the core holds it")
    return BLOCKS.get(path.partition(".")[0], "other")


def total(path: str) -> float:
    """The total integrated output noise (V rms) of a raw file."""
    totals = [v for n, v in read_raw(path) if n == "onoise_total"]
    if len(totals) != 1:
        raise NoiseError(f"{path}: {len(totals)} 'onoise_total' values, expected one")
    if totals[0] <= 0:
        raise NoiseError(f"{path}: onoise_total = {totals[0]}, expected a positive rms voltage")
    return totals[0]


def integrated(path: str, blocks: dict[str, str], groups=GROUPS,
               block_of=block_of) -> tuple[float, dict[str, float]]:
    """Total integrated output noise (V rms) and its power by block (V^2), from a raw file."""
    entries = read_raw(path)
    total_v = total(path)
    power = {name: 0.0 for name in groups}
    parts = 0
    # every name that stands before an '_' of another name: the devices that list sources
    listed = set()
    for name, _ in entries:
        for k, ch in enumerate(name):
            if ch == "_":
                listed.add(name[:k])
    for name, v in entries:
        if not name.startswith("onoise_total_"):
            continue
        # A compiled (OSDI) device lists its sources as <device>_<source> and also a line for
        # <device> alone, whose value is no sum of theirs: only the sources are added.
        if name in listed:
            continue
        parts += 1
        power[block_of(name[len("onoise_total_"):], blocks)] += v * v
    if parts == 0:
        raise NoiseError(f"{path}: no per-source parts (run .noise with points per summary)")

    # parts add up to the total within 1 %: none lost in the grouping
    summed = sum(power.values())
    if abs(summed - total_v * total_v) > 0.01 * total_v * total_v:
        raise NoiseError(f"{path}: the parts add to {math.sqrt(summed):.4g} V, "
                         f"onoise_total is {total_v:.4g} V")
    return total_v, power


class Noise(NamedTuple):
    """Integrated noise of a run: totals in V rms, parts by block in V^2."""
    hold_v: float
    hold_parts: dict[str, float]
    track_node_v: float
    track_parts: dict[str, float]
    third_v: float
    three_v: float


class Estimate(NamedTuple):
    """The sampled noise and what it rests on, in V rms."""
    ktc_v: float
    ktc_ratio: float
    track_v: float
    total_v: float
    total_third_v: float
    total_three_v: float


def check_transient(op: dict[str, float], vdd: float) -> None:
    """Supply and boosted gates of the transient."""
    if abs(op["vdd"] - vdd) > 1e-3:
        raise NoiseError(f"the deck ran at vdd = {op['vdd']} V, the corner is {vdd} V")

    # the boosted gate level in track, read from the simulated gates
    for s in ("p", "n"):
        t_on = op[f"gate_fall_{s}_s"] - op[f"gate_rise_{s}_s"]
        if not 8e-9 < t_on < 14e-9:
            raise NoiseError(f"gate {s}: track lasts {t_on * 1e9:.2f} ns in the transient, "
                             "expected about 12.5 ns")
        if op[f"gate_min_track_{s}_v"] < op[f"hold_in{s}_v"] + 0.5 * vdd:
            raise NoiseError(f"gate {s}: {op[f'gate_min_track_{s}_v']:.3f} V in track, not "
                             "boosted above the input by half of vdd")


def check_hold(op: dict[str, float], vdd: float) -> float:
    """Hold point: the switches off, the leakage corner (Hz)."""
    # DC point with the hold nodes at the sampled (input) level
    for s in ("p", "n"):
        if abs(op[f"hold_h{s}_v"] - op[f"hold_in{s}_v"]) > 2e-3:
            raise NoiseError(f"hold node {s} sits at {op[f'hold_h{s}_v']:.4f} V in hold, "
                             f"the input at {op[f'hold_in{s}_v']:.4f} V")
        if op[f"hold_gate_{s}_v"] > 0.1 * vdd:
            raise NoiseError(f"gate {s} at {op[f'hold_gate_{s}_v']:.3f} V in hold: switch not off")
        if op[f"hold_g_{s}_s"] <= 0 or op[f"hold_c_{s}_f"] <= 0:
            raise NoiseError(f"hold node {s}: G = {op[f'hold_g_{s}_s']} S, "
                             f"C = {op[f'hold_c_{s}_f']} F; expected both positive")

    # hold noise from ten times the larger side's G / (2 pi C)
    corners = [op[f"hold_g_{s}_s"] / (2 * math.pi * op[f"hold_c_{s}_f"]) for s in ("p", "n")]
    leak_corner = max(corners)
    if abs(op["hold_noise_from_hz"] - 10 * leak_corner) > 1e-3 * 10 * leak_corner:
        raise NoiseError(f"hold noise integrated from {op['hold_noise_from_hz']} Hz, "
                         f"not ten times the leakage corner {leak_corner:.4g} Hz")
    if op["hold_noise_from_hz"] > 1e6:
        raise NoiseError(f"leakage corner {leak_corner:.4g} Hz: integrating hold noise from "
                         "ten times it would leave out the followers' band; estimate not valid")
    return leak_corner


def check_track(op: dict[str, float], vdd: float) -> float:
    """Track point: the switches on, the follower gain."""
    # the gate sources reach the switch gates, the switches conduct
    for s in ("p", "n"):
        if abs(op[f"track_gate_{s}_v"] - op[f"gate_track_{s}_v"]) > 1e-3:
            raise NoiseError(f"gate {s} at {op[f'track_gate_{s}_v']:.4f} V in the track DC point, "
                             f"the bench source at {op[f'gate_track_{s}_v']:.4f} V: not connected")
        if abs(op[f"track_h{s}_v"] - op[f"hold_in{s}_v"]) > 2e-3:
            raise NoiseError(f"hold node {s} at {op[f'track_h{s}_v']:.4f} V in track, "
                             f"the input at {op[f'hold_in{s}_v']:.4f} V: switch not conducting")
    if op["track_clk_v"] < 0.9 * vdd:
        raise NoiseError(f"clk at {op['track_clk_v']:.3f} V in the track DC point")
    if not 0.99 < op["track_node_over_input"] < 1.01:
        raise NoiseError(f"hold nodes over input at 1 kHz in track: {op['track_node_over_input']}")
    if op["track_bw_hz"] < 40e6:
        raise NoiseError(f"hold nodes' bandwidth in track {op['track_bw_hz']:.4g} Hz, below the "
                         "clock rate: the switches are not on")

    gain = op["track_follower_gain"]
    if not 0.5 < gain < 1.05:
        raise NoiseError(f"follower gain {gain} outside 0.5 to 1.05")
    return gain


def check_rppd(op: dict[str, float], kt: float) -> float:
    """Poly resistor noise: .noise over sqrt(4kTR)."""
    ratio = op["rppd_noise_v_rthz"] / math.sqrt(4 * kt * op["rppd_ohm"])
    if not 0.9 < ratio < 1.5:
        raise NoiseError(f"rppd .noise is {ratio:.3f} of sqrt(4kTR): poly resistors do not "
                         "make their noise here, so the bias noise is not counted")
    return ratio


def check_track_limit(op: dict[str, float]) -> tuple[float, float]:
    """Track limit: the series-resistance corner and a decade below it (Hz)."""
    # the lower side's corner
    series = [op[f"track_series_corner_{s}_hz"] for s in ("p", "n")]
    if min(series) <= 0:
        raise NoiseError(f"series-resistance corners {series} Hz: expected both positive")
    limit = min(series) / 10
    if abs(op["track_noise_to_hz"] - limit) > 1e-3 * limit:
        raise NoiseError(f"track noise integrated to {op['track_noise_to_hz']} Hz, not a tenth of "
                         f"the series-resistance corner {min(series):.4g} Hz")
    if limit < 10 * op["track_bw_hz"]:
        raise NoiseError(f"track limit {limit:.4g} Hz is under ten times the track bandwidth "
                         f"{op['track_bw_hz']:.4g} Hz: the sample's noise would be cut off")
    return min(series), limit


def read_noise(run_dir: str) -> Noise:
    """Hold and track noise of the run's raw files."""
    # hold: noise_hold.raw, v(outp, outn) from ten times the leakage corner to 100 GHz; track:
    # noise_track.raw, v(hp, hn) with the gates at their boosted level, from 1 Hz to the limit
    # (above it the hold capacitors' series resistance adds noise that the hold does not keep)
    try:
        blocks = devices(run_dir)
    except (OSError, MeasurementError) as e:
        raise NoiseError(f"netlist of the run: {e}") from None
    hold_v, hold_p = integrated(os.path.join(run_dir, "noise_hold.raw"), blocks)
    track_node_v, track_p = integrated(os.path.join(run_dir, "noise_track.raw"), blocks)
    if track_node_v == hold_v:
        raise NoiseError("noise_hold.raw and noise_track.raw hold the same total: one .noise "
                         "did not run and 'write' saved an older plot")

    # the track total to a third and three times the limit
    third_v = total(os.path.join(run_dir, "noise_track_third.raw"))
    three_v = total(os.path.join(run_dir, "noise_track_three.raw"))
    if not third_v < track_node_v < three_v:
        raise NoiseError(f"track totals {third_v:.4g}, {track_node_v:.4g}, {three_v:.4g} V to a "
                         "third, one and three times the limit do not rise with it: a .noise did "
                         "not run and 'write' saved another plot")
    return Noise(hold_v, hold_p, track_node_v, track_p, third_v, three_v)


def check_estimate(op: dict[str, float], kt: float, noise: Noise, gain: float,
                   limit: float) -> Estimate:
    """Estimate checks: kT/C and the spread with the track limit."""
    # kT/C, the least a sampler can have
    cp, cn = op["hold_c_p_f"], op["hold_c_n_f"]
    ktc_v = math.sqrt(kt / cp + kt / cn)
    ratio = noise.track_node_v / ktc_v
    if ratio < 0.9:
        raise NoiseError(f"track noise of the hold nodes is {ratio:.3f} of kT/C: a noise source "
                         "is silent in .noise (kT/C is the least a sampler can have)")

    # the frozen sample at the outputs, then the row's figure
    track_v = gain * noise.track_node_v
    total_v = math.sqrt(noise.hold_v ** 2 + track_v ** 2)

    # the figure with the limit a third and three times as high
    spread = {}
    for name, node_v, words in (("third", noise.third_v, "a third of"),
                                ("three", noise.three_v, "three times")):
        spread[name] = math.sqrt(noise.hold_v ** 2 + (gain * node_v) ** 2)
        if abs(spread[name] - total_v) > LIMIT_SPREAD * total_v:
            raise NoiseError(f"noise {spread[name] * 1e6:.2f} uV with the track part integrated to "
                             f"{words} the limit, {total_v * 1e6:.2f} uV to {limit:.4g} Hz: the "
                             f"figure depends on the limit by more than {LIMIT_SPREAD:.0%}")
    return Estimate(ktc_v, ratio, track_v, total_v, spread["third"], spread["three"])


def named_figures(op: dict[str, float], leak_corner: float, gain: float, rppd_ratio: float,
                  series_corner: float, limit: float, noise: Noise,
                  estimate: Estimate) -> dict[str, float]:
    """Figures by name, in the printed order."""
    hold_p, track_p = noise.hold_parts, noise.track_parts
    cp, cn = op["hold_c_p_f"], op["hold_c_n_f"]

    # uV rms differential unless the name says otherwise
    uv = 1e6
    return {
        # hold: the outputs' noise and its parts by block, G / (2 pi C) of the larger side
        "leak_corner_hz": leak_corner,
        "hold_uv": noise.hold_v * uv,
        "hold_follower_uv": math.sqrt(hold_p["follower"]) * uv,
        "hold_bias_dac_uv": math.sqrt(hold_p["bias"] + hold_p["dac"]) * uv,
        "hold_switch_uv": math.sqrt(hold_p["switch"]) * uv,
        "hold_other_uv": math.sqrt(hold_p["other"]) * uv,
        # hold node capacitance in hold (mean of both sides) and its kT/C
        "ch_pf": 0.5 * (cp + cn) * 1e12,
        "ktc_uv": estimate.ktc_v * uv,
        # track: the hold nodes' sample, frozen at the hold edge, and its parts by block (other:
        # the 50 ohm sources, the hold capacitors, bias and DAC), to the limit and either side
        "series_corner_hz": series_corner,
        "track_limit_hz": limit,
        "track_node_uv": noise.track_node_v * uv,
        "track_node_switch_uv": math.sqrt(track_p["switch"]) * uv,
        "track_node_follower_uv": math.sqrt(track_p["follower"]) * uv,
        "track_node_other_uv": math.sqrt(track_p["other"] + track_p["bias"] + track_p["dac"]) * uv,
        "track_node_third_uv": noise.third_v * uv,
        "track_node_three_uv": noise.three_v * uv,
        # the track sample over kT/C
        "ktc_ratio": estimate.ktc_ratio,
        # v(outp, outn) / v(hp, hn) at 1 kHz in track, the sample at the outputs, the row's
        # figure and the same with the limit a third and three times as high
        "follower_gain": gain,
        "track_uv": estimate.track_v * uv,
        "noise_uv": estimate.total_v * uv,
        "noise_third_uv": estimate.total_third_v * uv,
        "noise_three_uv": estimate.total_three_v * uv,
        # a stand-alone rppd's .noise over sqrt(4kTR)
        "rppd_noise_ratio": rppd_ratio,
    }


def evaluate(run_dir: str, vdd: float, temp_c: float) -> dict[str, float]:
    """All figures of one run, or NoiseError."""
    op = read_op(os.path.join(run_dir, "noise_op.txt"))
    kt = K_B * (temp_c + T_ZERO_C)
    check_transient(op, vdd)
    leak_corner = check_hold(op, vdd)
    gain = check_track(op, vdd)
    rppd_ratio = check_rppd(op, kt)
    series_corner, limit = check_track_limit(op)
    noise = read_noise(run_dir)
    estimate = check_estimate(op, kt, noise, gain, limit)
    return named_figures(op, leak_corner, gain, rppd_ratio, series_corner, limit, noise, estimate)


def _env_float(name: str) -> float:
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise NoiseError(f"environment variable {name} is not set")
    return _float(text, name)


def main() -> int:
    # anything missing, unparsed or outside what makes the estimate valid: reason, no figure
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise NoiseError("environment variable SIGNOFF_DIR is not set")
        figures = evaluate(run_dir, _env_float("SIGNOFF_VDD"), _env_float("SIGNOFF_TEMP"))
    except (NoiseError, OSError, UnicodeDecodeError) as e:
        print(f"noise post: {e}", file=sys.stderr)
        return 1
    print("# noise: an estimate from .noise in track and hold (no periodic noise analysis)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
