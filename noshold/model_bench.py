"""Parameter runs and benches of the model."""

from __future__ import annotations

import argparse
import math
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import model, post
from . import ngspice
from .waveform import MeasurementError, read_table

ROOT = ngspice.ROOT
SWITCH_BODY = "benches/model_switch.sp"
FOLLOWER_BODY = "benches/model_follower.sp"
SFDR_BODY = "benches/sfdr.sp"

COMMON_MODE = 0.2                    # V: vcm of benches/tb_noshold.sp

# input levels of the switch tables, both sides at once: the full-scale range 0.05 to 0.35 V
SWITCH_LEVELS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35)
# follower sweep, wider than the held range
FOLLOWER_SWEEP = (0.0, 0.40, 0.01)
FOLLOWER_STEP = 5e-3                 # V a side, benches/model_follower.sp
# output offsets of the restoring current, dense within 0.1 V where the hold edge finds it
FOLLOWER_OFFSETS = (-0.4, -0.3, -0.2, -0.1, -0.06, -0.04, -0.02, -0.01, 0.0,
                    0.01, 0.02, 0.04, 0.06, 0.1, 0.2, 0.3, 0.4)
KICK = 2e-3                          # A for 10 ps into each output, opposite signs
BALANCE = 1e-6                       # A: the restoring current at zero offset
NOISE_FROM, NOISE_TO = 1e3, 100e9    # Hz

# the record of row sndr_model and its noise seed
SNDR_CYCLES, SNDR_COUNT = 509, 1024
SEED = 1

# switch run times, benches/model_switch.sp
SWITCH_STOP = 39.5e-9
PROBE_LOW, PROBE_HIGH = 34.45e-9, 39.25e-9     # s: read 50 ps before each level ends
PROBE_FROM = 29.8e-9                            # s: the probe starts
PROBE_CURRENT = 100e-6                          # A: between the two levels
WINDOW, GUARD = 2.0e-9, 0.1e-9                  # s: reading window at the end of hold
TRACK_MARGIN = 0.5e-9                           # s: tracked level read this far before the edge
IN_TRACK = 0.3                                  # share of vdd: gate above its input in track

TIME_STEP = "10p"
TIME_MAX = "40p"


class BenchError(RuntimeError):
    """A run that failed or can't be read: the bench exits non-zero."""


def say(text: str) -> None:
    print(f"model: {text}", file=sys.stderr, flush=True)


# --- decks ----------------------------------------------------------------------------------

def whole_deck(header: Path, netlist: Path, body: str, extra: list[str], control: list[str]) -> tuple[str, str]:
    """Header, cells, the body, extra lines and the .control part, every path into the core
    written for the core's view. Returns the text and the view."""
    cells = Path(netlist).read_text().splitlines()
    rest, view = ngspice.body_lines(cells, body)
    if view == "flat":
        control = ngspice.flattened(control)
    lines = [f"* {body}, run by noshold/model_bench.py", f'.include "{header}"', f'.include "{netlist}"']
    lines += rest + extra
    if control:
        lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n", view


def run(folder: Path, name: str, text: str) -> str:
    """Run one deck with ngspice in batch; its standard output, or BenchError on any failure.
    The two streams are read apart: ngspice's notes on the error stream would otherwise land
    inside the value lines."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    say(f"run {name} ({deck})")
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=ngspice.spice_environment(folder),
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (folder / f"{name}.log").write_text(done.stdout + "\n--- error stream ---\n" + done.stderr)
    bad = failures(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {done.returncode}"
                         + (f", {bad[0]}" if bad else "") + f" (log {folder / name}.log)")
    say(f"{name} done in {time.monotonic() - started:.1f} s")
    return done.stdout


def failures(text: str) -> list[str]:
    """ngspice's error lines, less a singular matrix met inside a gmin stepping that then
    completed (an intermediate step of an operating point that was found)."""
    lines = text.splitlines()
    out = []
    for i, line in enumerate(lines):
        if not ngspice.errors(line):
            continue
        if "singular matrix" in line:
            after = [x for x in lines[i + 1:i + 6] if x.strip()]
            if after and "gmin stepping completed" in after[0]:
                continue
        out.append(line.strip()[:200])
    return out


def values(text: str, names) -> dict[str, float]:
    try:
        return ngspice.parse_values(text, names)
    except ngspice.NgspiceError as e:
        raise BenchError(str(e)) from None


def _tag(level: float) -> str:
    return f"{round(level * 1000):03d}"


# --- switch: Ron, k, pedestal, timing ----------------------------------------------------------

def switch_control(vdd: float, gates: tuple[str, str]) -> tuple[list[str], list[str]]:
    half, low = vdd / 2, vdd / 10
    commands, names = [], []
    for level in SWITCH_LEVELS:
        tag = _tag(level)
        commands += [
            f"alterparam vcm={level!r}", "reset",
            f"tran {TIME_STEP} {SWITCH_STOP!r} 0 {TIME_MAX}",
        ]
        for side, gate, node, pin, out in (("p", gates[0], "v(xcore.hp)", "v(inp)", "v(outp)"),
                                           ("n", gates[1], "v(xcore.hn)", "v(inn)", "v(outn)")):
            t = f"{side}{tag}"
            commands += [
                f"meas tran rise1_{t} when {gate}={half!r} rise=1",
                f"meas tran fall1_{t} when {gate}={half!r} fall=1",
                f"meas tran end1_{t} when {gate}={low!r} rise=2",
                f"meas tran rise2_{t} when {gate}={half!r} rise=2",
                f"let w0_{t} = end1_{t} - {WINDOW + GUARD!r}",
                f"let w1_{t} = end1_{t} - {GUARD!r}",
                f"let s0_{t} = fall1_{t} - {WINDOW!r}",
                f"let s1_{t} = fall1_{t} - {TRACK_MARGIN!r}",
                f"let k0_{t} = rise1_{t} + 3n",
                f"let k1_{t} = fall1_{t} - 1n",
                f"meas tran held_{t} avg {node} from=$&w0_{t} to=$&w1_{t}",
                f"meas tran tracked_{t} avg {node} from=$&s0_{t} to=$&s1_{t}",
                f"meas tran output_{t} avg {out} from=$&w0_{t} to=$&w1_{t}",
                f"meas tran gate_{t} avg {gate} from=$&k0_{t} to=$&k1_{t}",
                f"meas tran input_{t} avg {pin} from=$&k0_{t} to=$&k1_{t}",
                f"meas tran gatemin_{t} min {gate} from={PROBE_FROM!r} to={PROBE_HIGH!r}",
                f"let drop_{t} = {node} - {pin}",
                f"meas tran low_{t} find drop_{t} at={PROBE_LOW!r}",
                f"meas tran high_{t} find drop_{t} at={PROBE_HIGH!r}",
                f"meas tran supply_{t} find v(vdd) at=1n",
            ]
            keys = ("rise1", "fall1", "end1", "rise2", "held", "tracked", "output", "gate", "input",
                    "gatemin", "low", "high", "supply")
            commands += [f"echo @@val {k}_{t} $&{k}_{t}" for k in keys]
            names += [f"{k}_{t}" for k in keys]
        commands.append("destroy all")
    return commands, names


def switch_parameters(v: dict[str, float], vdd: float) -> dict:
    """Tables per side from the switch runs, and the time base; BenchError where a run is not
    what it must be (a gate not in track over the probe window, a supply that is not vdd)."""
    out = {"on_resistance_p": [], "on_resistance_n": [], "pedestal_p": [], "pedestal_n": [],
           "boost_ratio_p": [], "boost_ratio_n": [], "track_time": [], "reading_start": [],
           "reading_end": []}
    for level in SWITCH_LEVELS:
        for side in ("p", "n"):
            t = f"{side}{_tag(level)}"
            get = lambda k: v[f"{k}_{t}"]
            if abs(get("supply") - vdd) > 1e-6:
                raise BenchError(f"{t}: supply {get('supply')} V, the corner's is {vdd} V")
            if not get("rise1") < get("fall1") < get("end1") < PROBE_FROM - 0.2e-9:
                raise BenchError(f"{t}: gate edges at {get('rise1'):.3e}, {get('fall1'):.3e}, "
                                 f"{get('end1'):.3e} s are not one track and one hold before the probe")
            if not (get("rise2") < PROBE_FROM and get("gatemin") - level > IN_TRACK * vdd):
                raise BenchError(f"{t}: the gate is not in track over the probe window "
                                 f"(rise {get('rise2'):.3e} s, least {get('gatemin'):.4f} V)")
            out[f"on_resistance_{side}"].append((get("high") - get("low")) / PROBE_CURRENT)
            out[f"pedestal_{side}"].append(get("held") - get("tracked"))
            out[f"boost_ratio_{side}"].append((get("gate") - get("input")) / vdd)
            out["track_time"].append(get("fall1") - get("rise1"))
            out["reading_start"].append(get("end1") - WINDOW - GUARD - get("fall1"))
            out["reading_end"].append(get("end1") - GUARD - get("fall1"))
    return out


# --- follower: g(v), tau, noise; hold capacitors ---------------------------------------------------

_CMIM = re.compile(r"(?i)\bcap_cmim\b")


def hold_capacitors(netlist: Path) -> dict[str, tuple[str, str]]:
    """w and l of the cap_cmim on each hold node of nsh_core in the netlist (either view)."""
    core = ngspice.subcircuits(Path(netlist).read_text().splitlines()).get(ngspice.CORE)
    if core is None:
        raise BenchError(f"{netlist}: no subcircuit {ngspice.CORE}")
    found: dict[str, tuple[str, str]] = {}
    for tok in core[1]:
        if not any(_CMIM.fullmatch(t) for t in tok):
            continue
        nodes = [t for t in tok[1:] if "=" not in t and not _CMIM.fullmatch(t)]
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        for node in ("hp", "hn"):
            if node in nodes:
                if node in found:
                    raise BenchError(f"{netlist}: more than one cap_cmim on {node}")
                if "w" not in params or "l" not in params:
                    raise BenchError(f"{netlist}: the cap_cmim on {node} has no w or l")
                found[node] = (params["w"], params["l"])
    for node in ("hp", "hn"):
        if node not in found:
            raise BenchError(f"{netlist}: no cap_cmim on {node} in {ngspice.CORE}")
    return found


def source_resistance() -> float:
    """The bench driver's resistor a side, rsp and rsn of benches/tb_noshold.sp, equal."""
    lines = ngspice.expand(ROOT / "benches/tb_noshold.sp")
    found = {}
    for line in lines:
        tok = line.lower().split()
        if tok[:1] in (["rsp"], ["rsn"]) and len(tok) >= 4:
            found[tok[0]] = _value(tok[3])
    if set(found) != {"rsp", "rsn"} or found["rsp"] != found["rsn"]:
        raise BenchError(f"benches/tb_noshold.sp: source resistors rsp and rsn not found or unequal ({found})")
    return found["rsp"]


def _value(text: str) -> float:
    try:
        return ngspice.value(text)
    except ValueError as error:
        raise BenchError(str(error))


def follower_extra(capacitors: dict[str, tuple[str, str]]) -> list[str]:
    (wp, lp), (wn, ln) = capacitors["hp"], capacitors["hn"]
    return ["* copies of the hold capacitors, sizes from the netlist",
            f"xcopyp chkp 0 cap_cmim w={wp} l={lp}",
            f"xcopyn chkn 0 cap_cmim w={wn} l={ln}"]


def follower_control(vdd: float) -> tuple[list[str], list[str]]:
    commands, names = [], []

    # transfer, both hold nodes at each level
    # One operating point a level: ngspice's dc sweep fails its first point at ss_cold where an
    # operating point at the same level converges.
    for i, level in enumerate(follower_levels()):
        commands += [f"alter vhp dc = {level!r}", f"alter vhn dc = {level!r}", "op",
                     f"let gp{i} = v(outp)", f"let gn{i} = v(outn)",
                     f"echo @@val gp{i} $&gp{i}", f"echo @@val gn{i} $&gn{i}"]
        names += [f"gp{i}", f"gn{i}"]
        if level == COMMON_MODE:
            # a variable outlives the operating point's plot, a vector does not
            commands += [f"set gpmiddle = $&gp{i}", f"set gnmiddle = $&gn{i}"]
    commands += [f"alter vhp dc = {COMMON_MODE!r}", f"alter vhn dc = {COMMON_MODE!r}"]

    # restoring current at the common-mode level, outputs forced off balance
    commands += ["alter rfp = 1e-3", "alter rfn = 1e-3"]
    for j, offset in enumerate(FOLLOWER_OFFSETS):
        commands += [f"let fp = $gpmiddle + ({offset!r})", f"let fn = $gnmiddle + ({offset!r})",
                     "alter vfp dc = $&fp", "alter vfn dc = $&fn", "op",
                     f"let ip{j} = i(vfp)", f"let in{j} = i(vfn)",
                     f"echo @@val ip{j} $&ip{j}", f"echo @@val in{j} $&in{j}"]
        names += [f"ip{j}", f"in{j}"]
    commands += ["alter rfp = 1e15", "alter rfn = 1e15"]
    commands += [
        # hold capacitors
        "alter @icp[acmag] = 1", "alter @icn[acmag] = 1",
        "ac lin 1 1meg 1meg",
        "let cap_p = 1/(2*pi*1e6*abs(imag(v(chkp))))",
        "let cap_n = 1/(2*pi*1e6*abs(imag(v(chkn))))",
        "echo @@val hold_capacitance_p $&cap_p", "echo @@val hold_capacitance_n $&cap_n",
        "alter @icp[acmag] = 0", "alter @icn[acmag] = 0",
        # output noise in hold
        "alter @vip[acmag] = 1",
        f"noise v(outp,outn) vip dec 20 {NOISE_FROM!r} {NOISE_TO!r} 1",
        "let noise_total = onoise_total",
        "echo @@val follower_noise $&noise_total",
        "alter @vip[acmag] = 0",
        # a small differential step, the clock held in hold
        f"alter @vck[pulse] = [ {vdd!r} {vdd!r} 2n 100p 100p 12.4n 25n ]",
        f"tran {TIME_STEP} 30n 0 {TIME_MAX}",
        "let d = v(outp) - v(outn)",
        "meas tran before find d at=3.9n",
        "meas tran after find d at=29n",
        "meas tran supply find v(vdd) at=1n",
        "let one = before + (after - before)*(1 - exp(-1))",
        "let three = before + (after - before)*(1 - exp(-3))",
        "meas tran t_one when d=$&one cross=1",
        "meas tran t_three when d=$&three cross=1",
        "meas tran late avg d from=24n to=29n",
        "meas tran jump find d at=4.02n",
    ]
    step_keys = ("before", "after", "supply", "t_one", "t_three", "late", "jump")
    commands += [f"echo @@val {k} $&{k}" for k in step_keys]
    commands += [
        # a kick of the outputs, the hold nodes floating from their .ic
        f"alter @vhp[pulse] = [ {COMMON_MODE!r} {COMMON_MODE!r} 4n 10p 10p 1 2 ]",
        f"alter @vhn[pulse] = [ {COMMON_MODE!r} {COMMON_MODE!r} 4n 10p 10p 1 2 ]",
        "alter rhp = 1e15", "alter rhn = 1e15",
        f"alter @ikp[pulse] = [ 0 {KICK!r} 4n 5p 5p 10p 1 2 ]",
        f"alter @ikn[pulse] = [ 0 {-KICK!r} 4n 5p 5p 10p 1 2 ]",
        f"tran 2p 5n 0 {TIME_MAX}",
        "let od = v(outp) - v(outn)",
        "let hd = v(xcore.hp) - v(xcore.hn)",
        "meas tran kick_out0 find od at=3.95n",
        "meas tran kick_out1 find od at=4.03n",
        "meas tran kick_hold0 find hd at=3.95n",
        "meas tran kick_hold1 find hd at=4.03n",
    ]
    kick_keys = ("kick_out0", "kick_out1", "kick_hold0", "kick_hold1")
    commands += [f"echo @@val {k} $&{k}" for k in kick_keys]
    return commands, names + ["hold_capacitance_p", "hold_capacitance_n", "follower_noise",
                              *step_keys, *kick_keys]


def follower_levels() -> list[float]:
    start, stop, step = FOLLOWER_SWEEP
    return [round(start + i * step, 6) for i in range(round((stop - start) / step) + 1)]


def follower_parameters(v: dict[str, float], vdd: float) -> dict:
    if abs(v["supply"] - vdd) > 1e-6:
        raise BenchError(f"follower step: supply {v['supply']} V, the corner's is {vdd} V")
    if abs(v["late"] - v["after"]) > 1e-3 * abs(v["after"] - v["before"]):
        raise BenchError("follower step: the output still moves 20 ns after the step")
    if not 4e-9 < v["t_one"] < v["t_three"]:
        raise BenchError(f"follower step: crossings at {v['t_one']:.3e}, {v['t_three']:.3e} s")
    levels = follower_levels()
    current_p = [v[f"ip{j}"] for j in range(len(FOLLOWER_OFFSETS))]
    current_n = [v[f"in{j}"] for j in range(len(FOLLOWER_OFFSETS))]
    middle = FOLLOWER_OFFSETS.index(0.0)
    for current in (current_p, current_n):
        if abs(current[middle]) > BALANCE:
            raise BenchError(f"restoring current {current[middle]:.3e} A at zero offset: the forced "
                             "output is not the transfer's")
    kicked = v["kick_out1"] - v["kick_out0"]
    if not abs(kicked) > 1e-3:
        raise BenchError(f"the output kick moved the outputs by {kicked * 1e3:.3f} mV only")
    step = v["after"] - v["before"]
    if not 0.5 < step / (2 * FOLLOWER_STEP) < 1.5:
        raise BenchError(f"follower step: the outputs moved {step * 1e3:.3f} mV for "
                         f"{2 * FOLLOWER_STEP * 1e3:g} mV at the gates")
    return {"follower_levels": levels,
            "follower_offsets": list(FOLLOWER_OFFSETS),
            "follower_current": [(a + b) / 2 for a, b in zip(current_p, current_n)],
            "follower_feedforward": (v["jump"] - v["before"]) / (2 * FOLLOWER_STEP),
            "hold_coupling": (v["kick_hold1"] - v["kick_hold0"]) / kicked,
            "follower_restoring_mismatch": max(abs(a - b) for a, b in zip(current_p, current_n)),
            "follower_output_p": [v[f"gp{i}"] for i in range(len(levels))],
            "follower_output_n": [v[f"gn{i}"] for i in range(len(levels))],
            "follower_time_constant": (v["t_three"] - v["t_one"]) / 2,
            "follower_step_gain": step / (2 * FOLLOWER_STEP),
            "hold_capacitance_p": v["hold_capacitance_p"], "hold_capacitance_n": v["hold_capacitance_n"],
            "follower_noise": v["follower_noise"]}


# --- parameters of one corner ------------------------------------------------------------------

def parameters(header: Path, netlist: Path, folder: Path, corner: str, vdd: float, temp: float):
    """Run the switch and follower decks at this corner; the model's parameters and the figures
    that only describe them (boost ratio, step gain)."""
    capacitors = hold_capacitors(netlist)
    rs = source_resistance()

    control, names = switch_control(vdd, ngspice.GATES["hierarchical"])
    text, view = whole_deck(header, netlist, SWITCH_BODY, [], control)
    switch = switch_parameters(values(run(folder, "model_switch", text), names), vdd)

    control, names = follower_control(vdd)
    text, _ = whole_deck(header, netlist, FOLLOWER_BODY, follower_extra(capacitors), control)
    follower = follower_parameters(values(run(folder, "model_follower", text), names), vdd)

    p = model.Parameters(
        corner=corner, temperature=temp, period=post.PERIOD,
        track_time=float(np.mean(switch["track_time"])),
        reading_start=float(np.mean(switch["reading_start"])),
        reading_end=float(np.mean(switch["reading_end"])),
        source_resistance=rs, switch_levels=SWITCH_LEVELS,
        on_resistance_p=tuple(switch["on_resistance_p"]), on_resistance_n=tuple(switch["on_resistance_n"]),
        pedestal_p=tuple(switch["pedestal_p"]), pedestal_n=tuple(switch["pedestal_n"]),
        follower_levels=tuple(follower["follower_levels"]),
        follower_output_p=tuple(follower["follower_output_p"]),
        follower_output_n=tuple(follower["follower_output_n"]),
        follower_time_constant=follower["follower_time_constant"],
        follower_offsets=tuple(follower["follower_offsets"]),
        follower_current=tuple(follower["follower_current"]),
        follower_feedforward=follower["follower_feedforward"],
        hold_coupling=follower["hold_coupling"],
        hold_capacitance_p=follower["hold_capacitance_p"], hold_capacitance_n=follower["hold_capacitance_n"],
        follower_noise=follower["follower_noise"])
    described = {"boost_ratio_min": min(switch["boost_ratio_p"] + switch["boost_ratio_n"]),
                 "boost_ratio_max": max(switch["boost_ratio_p"] + switch["boost_ratio_n"]),
                 "follower_step_gain": follower["follower_step_gain"], "view": view,
                 "restoring_mismatch": follower["follower_restoring_mismatch"]}
    return p, described


def parameter_figures(p: model.Parameters, described: dict) -> list[tuple[str, float]]:
    """Each parameter as a figure, in the units a designer reads."""
    out = [("ch_p_pf", p.hold_capacitance_p * 1e12), ("ch_n_pf", p.hold_capacitance_n * 1e12),
           ("source_ohm", p.source_resistance), ("track_ns", p.track_time * 1e9),
           ("reading_start_ns", p.reading_start * 1e9), ("reading_end_ns", p.reading_end * 1e9),
           ("tau_ns", p.follower_time_constant * 1e9),
           ("follower_noise_uv", p.follower_noise * 1e6),
           ("k_min", described["boost_ratio_min"]), ("k_max", described["boost_ratio_max"]),
           ("follower_step_gain", described["follower_step_gain"]),
           ("feedforward", p.follower_feedforward), ("hold_coupling", p.hold_coupling),
           ("restoring_mismatch_ua", described["restoring_mismatch"] * 1e6)]
    for i, level in enumerate(p.switch_levels):
        tag = _tag(level)
        out += [(f"ron_p_{tag}_ohm", p.on_resistance_p[i]), (f"ron_n_{tag}_ohm", p.on_resistance_n[i]),
                (f"pedestal_p_{tag}_mv", p.pedestal_p[i] * 1e3),
                (f"pedestal_n_{tag}_mv", p.pedestal_n[i] * 1e3)]
    side_p, side_n = model.sides(p)
    for level in (0.05, 0.20, 0.35):
        tag = _tag(level)
        out += [(f"g_p_{tag}_v", float(side_p.follower(level))), (f"g_n_{tag}_v", float(side_n.follower(level)))]
    out += [("g_fit_residual_uv", max(side_p.follower.residual, side_n.follower.residual) * 1e6),
            ("restoring_ms", -side_p.restoring.slope * 1e3),
            ("restoring_fit_residual_na", side_p.restoring.residual * 1e9)]
    for offset in (-0.1, -0.04, 0.04, 0.1):
        out.append((f"restoring_{'minus' if offset < 0 else 'plus'}_{abs(round(offset * 1000)):03d}_ua",
                    float(np.interp(offset, p.follower_offsets, p.follower_current)) * 1e6))
    return out


# --- transistors on the sfdr record --------------------------------------------------------------

def transistor_sfdr(header: Path, netlist: Path, folder: Path, vdd: float) -> dict[str, float]:
    """benches/sfdr.sp, the sfdr row's deck, run here on the same cells, read by its own post."""
    text, _ = whole_deck(header, netlist, SFDR_BODY, [], [])
    run(folder, "sfdr", text)
    try:
        rec = read_table(folder / "sfdr.dat")
        figures = dict(post.sfdr(rec, vdd))
    except (MeasurementError, ValueError) as e:
        raise BenchError(f"transistor record: {e}") from None
    return figures


# --- benches ------------------------------------------------------------------------------------

def _print(name: str, value: float) -> None:
    if not math.isfinite(value):
        raise BenchError(f"{name} = {value}: no finite figure")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench(kind: str) -> int:
    header, netlist, folder, vdd, temp = ngspice.signoff_inputs()
    corner = ngspice.signoff_value("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)
    say(f"{kind} at {corner}, {vdd} V, {temp} C")

    p, described = parameters(header, netlist, folder, corner, vdd, temp)
    (folder / "model_parameters.json").write_text(p.to_json())
    say(f"parameters written to {folder / 'model_parameters.json'}")
    for name, value in parameter_figures(p, described):
        _print(name, value)

    amplitude, common_mode = post.FULL_SCALE_AMP / 2, COMMON_MODE
    if kind == "model":
        say(f"record of {SNDR_COUNT} samples, {SNDR_CYCLES} cycles, noise seed {SEED}")
        s = model.sndr(p, amplitude, SNDR_CYCLES, SNDR_COUNT, common_mode, seed=SEED)
        quiet = model.sndr(p, amplitude, SNDR_CYCLES, SNDR_COUNT, common_mode, noise=False)
        for name, value in (("sndr_db", s.sndr_db), ("sfdr_db", s.sfdr_db), ("hd2_dbc", s.hd_dbc(2)),
                            ("hd3_dbc", s.hd_dbc(3)), ("hd5_dbc", s.hd_dbc(5)),
                            ("sndr_noise_free_db", quiet.sndr_db), ("hd3_noise_free_dbc", quiet.hd_dbc(3))):
            _print(name, value)
    else:
        say(f"model on the sfdr record, noise-free: {post.SFDR_N} samples, {post.SFDR_CYCLES} cycles")
        m = model.sndr(p, amplitude, post.SFDR_CYCLES, post.SFDR_N, common_mode, noise=False)
        t = transistor_sfdr(header, netlist, folder, vdd)
        for name, value in (("model_sfdr_db", m.sfdr_db), ("model_hd2_dbc", m.hd_dbc(2)),
                            ("model_hd3_dbc", m.hd_dbc(3)), ("model_hd5_dbc", m.hd_dbc(5)),
                            ("transistor_sfdr_db", t["sfdr_db"]), ("transistor_hd2_dbc", t["hd2_dbc"]),
                            ("transistor_hd3_dbc", t["hd3_dbc"]), ("transistor_hd5_dbc", t["hd5_dbc"]),
                            ("transistor_fs2_dbc", t["fs2_dbc"]),
                            ("sfdr_delta_db", abs(m.sfdr_db - t["sfdr_db"]))):
            _print(name, value)
    _print("cpu_min", cpu_seconds() / 60)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m noshold.model_bench")
    parser.add_argument("kind", choices=("model", "model_check"))
    args = parser.parse_args(argv)
    try:
        return bench(args.kind)
    except (BenchError, model.ModelError, ngspice.NgspiceError, ngspice.SetupError, OSError) as e:
        print(f"noshold.model_bench {args.kind}: {e}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
