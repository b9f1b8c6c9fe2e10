"""ngspice backend of the offset readings."""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAF_CELLS = ("nsh_bootstrap", "nsh_follower", "nsh_clockgen", "nsh_trimdac", "nsh_bias")
OFFSET_BODY = "benches/offset.sp"

# one reading of benches/offset.sp is one track and one hold. The first of a record starts from the
# DC point in hold: the bench's clock source falls at 2 ns (track), the switch gates fall about
# 12.9 ns later (the hold edge, near 14.9 ns at tt) and rise again at the next track, near 27.7 ns.
# Each later reading of the record is the next clock period at its own code and input. The run
# pauses where the gate rises, which ends the hold, and the window is the last 2 ns of that hold,
# GUARD before the rise.
TPER = 25e-9              # s: the bench's clock period
TSTEP = 2e-9              # s: output step only, ngspice takes its own steps
PERIODS = 64              # readings in one record before it starts again from the DC point
RECORD = (PERIODS + 2) * TPER   # s: the transient's end, never reached by a whole record
PAUSE = 20e-9             # s: after the last pause, the gate's next rise ends the next hold
WINDOW = 2.0e-9
GUARD = 0.2e-9
EDGE = 100e-12            # s: rise and fall of a trim pin or input step between readings

# the bench's sources that a reading sets between periods: trim4..trim0 of tb_noshold.sp, and the
# differential step in series with each input
TRIM_SOURCES = ("vt4", "vt3", "vt2", "vt1", "vt0")
STEP_SOURCES = ("vsp", "vsn")

# switch gates of instance xcore in each view of nsh_core: the schematic with its instances xswp
# and xswn, or the flat extracted core with xswp.g written xswp_g
GATES = {
    "hierarchical": ("v(xcore.xswp.g)", "v(xcore.xswn.g)"),
    "flat": ("v(xcore.xswp_g)", "v(xcore.xswn_g)"),
}
CORE = "nsh_core"

# each reading's time base, measured, not nominal
HOLD_EDGE = (12e-9, 18e-9)     # s: the first period's hold edge lies here (nominal 14.5 ns + clock path)
MIN_HOLD = 10e-9               # s: the gate stays low at least this long after the hold edge
MAX_SKEW = 0.2e-9              # s: the two gates fall together
GATE_OFF = 0.1                 # V: both gates below this over the whole window (switches off)
FLAT = 30e-6                   # V: outp - outn moves less than this over the window (held, settled)
TEMP_TOL = 1e-6                # C: the temperature that ngspice reports
VDD_TOL = 1e-9                 # V: the simulated supply

_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such vector|no such command|is not a valid|^undefined parameter|"
    r"unable to open|unable to find|could not find|transient op|operating point could not|"
    r"singular|failed!|is out of range|^too (few|many) parameters",
    re.I | re.M)
_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM", re.M)
_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)\s*$", re.I)


class NgspiceError(RuntimeError):
    """A simulation that failed or whose output can't be read: the bench exits non-zero."""


class SetupError(RuntimeError):
    """A missing input (environment, file, kit): nothing can be measured; exits 3."""


def signoff_value(name: str) -> str:
    """One of the values that signoff gives a command bench in its environment."""
    value = os.environ.get(name)
    if not value:
        raise SetupError(f"{name} is not set (run by signoff)")
    return value


def signoff_inputs() -> tuple[Path, Path, Path, float, float]:
    """Header, netlist, run folder, supply and temperature of a command bench's run."""
    header = Path(signoff_value("SIGNOFF_HEADER"))
    netlist = Path(signoff_value("SIGNOFF_NETLIST"))
    folder = Path(signoff_value("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise SetupError(f"{path}: no such file")
    numbers = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        text = signoff_value(name)
        try:
            numbers.append(float(text))
        except ValueError:
            raise SetupError(f"{name}={text!r} is not a number") from None
    return header, netlist, folder, numbers[0], numbers[1]


def errors(text: str) -> list[str]:
    """The lines of ngspice's output that void a reading."""
    return [line.strip()[:200] for line in text.splitlines() if _ERROR.search(line)]


def parse_values(text: str, names) -> dict[str, float]:
    """Values printed as '@@val NAME NUMBER' lines, one for each name, strictly."""
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["@@val"]:
            if len(words) != 3:
                raise NgspiceError(f"garbled value line: {line.strip()!r}")
            found.setdefault(words[1], []).append(words[2])
    values = {}
    for name in names:
        got = found.get(name, [])
        if len(got) != 1:
            raise NgspiceError(f"value {name}: printed {len(got)} times, expected once")
        try:
            value = float(got[0])
        except ValueError:
            raise NgspiceError(f"value {name}: {got[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise NgspiceError(f"value {name}: {got[0]} is not finite")
        values[name] = value
    return values


def expand(path: Path, root: Path = ROOT, depth: int = 0) -> list[str]:
    """The lines of a deck file with its .include lines of project files written out (relative
    to the project's root, as the decks write them); other lines as they are."""
    if depth > 8:
        raise NgspiceError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise NgspiceError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        m = _INCLUDE.match(line)
        if m and not os.path.isabs(m.group(1).strip("\"'")):
            lines += [f"* {line.strip()}"] + expand(root / m.group(1).strip("\"'"), root, depth + 1)
        else:
            lines.append(line)
    return lines


def _joined(lines: list[str]) -> list[str]:
    """Lines with '+' continuations joined to the line before."""
    out: list[str] = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?")


def value(text: str) -> float:
    """A SPICE number with its scale suffix (10u, 1meg, 3e-14), or ValueError."""
    m = VALUE.fullmatch(text.strip().lower())
    if not m:
        raise ValueError(f"'{text}' is not a SPICE value")
    return float(m[1]) * SCALE.get(m[2] or "", 1.0)


def subcircuits(lines: list[str]) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (ports, element lines as lower-case token lists)} of every .subckt in lines (the
    first definition of a name, as ngspice keeps it)."""
    defs: dict[str, tuple[list[str], list[list[str]]]] = {}
    name, ports, body = None, [], []
    for line in _joined(lines):
        tok = line.lower().split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0] == ".subckt" and len(tok) > 1:
            name, ports, body = tok[1], [t for t in tok[2:] if "=" not in t], []
        elif tok[0] == ".ends" and name is not None:
            defs.setdefault(name, (ports, body))
            name = None
        elif name is not None:
            body.append(tok)
    return defs


def core_view(lines: list[str]) -> str:
    """'hierarchical' or 'flat': the view of nsh_core that lines (netlist first) define.
    Hierarchical: its body has the instances xswp and xswn. Flat: neither, and its devices touch
    the nets xswp_g and xswn_g. Anything else raises NgspiceError."""
    found = subcircuits(lines).get(CORE)
    if found is None:
        raise NgspiceError(f"the deck defines no subcircuit {CORE}")
    body = found[1]
    names = {tok[0] for tok in body}
    if {"xswp", "xswn"} <= names:
        return "hierarchical"
    nets = {t for tok in body for t in tok[1:] if "=" not in t}
    if not names & {"xswp", "xswn"} and {"xswp_g", "xswn_g"} <= nets:
        return "flat"
    raise NgspiceError(f"{CORE} has neither the instances xswp and xswn (schematic) nor the nets "
                       "xswp_g and xswn_g (flat extracted core): the switch gates can't be probed")


def _without(lines: list[str], names: set[str]) -> list[str]:
    """lines less the .subckt ... .ends blocks of the given names."""
    out, skip = [], False
    for line in lines:
        tok = line.lower().split()
        if tok[:1] == [".subckt"] and len(tok) > 1 and tok[1] in names:
            skip = True
        elif not skip:
            out.append(line)
        elif tok[:1] == [".ends"]:
            skip = False
    return out


def flattened(lines: list[str]) -> list[str]:
    """lines with each path into the core's subcircuits written as the flat core names it, as
    signoff does for plain decks: xcore.xswp.ct becomes xcore.xswp_ct."""
    inner = re.compile(r"(?i)(?<![\w.])(xcore\.)((?:x[\w\[\]]*\.)+)")
    return [inner.sub(lambda match: match[1] + match[2].replace(".", "_"), line) for line in lines]


@dataclass(frozen=True)
class Deck:
    """A whole deck and the switch gates' probes in the view of nsh_core that it simulates."""
    text: str
    gates: tuple[str, str]
    view: str


def body_lines(cells: list[str], body: str, extra: tuple[str, ...] = ()) -> tuple[list[str], str]:
    """A deck body and its extra files with their includes written out, for the netlist's cells,
    and the view of nsh_core that they make."""
    rest = expand(ROOT / body)
    for name in extra:
        rest += expand(ROOT / name)

    # the netlist's cells count: the body's copies of them are left out, as signoff leaves out a
    # deck's copy of a listed cell
    rest = _without(rest, set(subcircuits(cells)))

    # paths into a flat core written flat here, since signoff does not rewrite these decks
    view = core_view(cells + rest)
    return (flattened(rest) if view == "flat" else rest), view


def deck(header: Path, netlist: list[Path], seed: int | None, body: str = OFFSET_BODY,
         extra: tuple[str, ...] = ()) -> Deck:
    """The whole deck of one sample: seed line, header, cells, body and extra body files, the
    .save line."""
    lines = ["* noshold offset readings (noshold/ngspice.py)"]

    # seed line first: ngspice uses a deck's first .option seed, and the header holds one too
    if seed is not None:
        if seed < 1:
            raise NgspiceError(f"seed {seed}: must be 1 or more")
        lines.append(f".option seed={int(seed)}")
    lines.append(f'.include "{header}"')
    lines += [f'.include "{p}"' for p in netlist]

    cells: list[str] = []
    for p in netlist:
        if not Path(p).is_file():
            raise NgspiceError(f"{p}: no such file")
        cells += Path(p).read_text().splitlines()
    rest, view = body_lines(cells, body, extra)
    gate_p, gate_n = GATES[view]

    # the sources that a reading sets between periods
    defined = {tok[0] for tok in (line.lower().split() for line in _without(rest, set(subcircuits(rest))))
               if tok}
    missing = [name for name in TRIM_SOURCES + STEP_SOURCES if name not in defined]
    if missing:
        raise NgspiceError(f"{body}: the deck defines no source {', '.join(missing)} "
                           "(benches/tb_noshold.sp)")

    lines += rest
    lines.append(f".save v(outp) v(outn) {gate_p} {gate_n} v(vdd)")
    lines.append(".end")
    return Deck("\n".join(lines) + "\n", (gate_p, gate_n), view)


def spice_environment(folder: Path) -> dict[str, str]:
    """The environment for ngspice: signoff's start-up folder if it set one, else our own
    .spiceinit in folder (the kit's OSDI models, one thread)."""
    env = dict(os.environ)
    if env.get("SPICE_USERINIT_DIR") and Path(env["SPICE_USERINIT_DIR"], ".spiceinit").is_file():
        return env
    osdi = sorted(Path(env.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise NgspiceError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    init = folder / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        + [f"osdi {p}" for p in osdi]) + "\n")
    env["SPICE_USERINIT_DIR"] = str(init)
    return env


@dataclass(frozen=True)
class Reading:
    """One reading: held outputs over the window, and its time base."""
    vos: float        # V: mean of outp - outn over the window
    vcm: float        # V: mean of (outp + outn)/2 over the window
    hold_edge: float  # s: switch gate p falls through vdd/2, from the record's start
    hold_end: float   # s: its next rise through vdd/2
    cpu: float        # s: ngspice's CPU time for this reading


@dataclass
class Record:
    """The transient that a session runs at one supply and temperature."""
    vdd: float
    temp: float
    vid: float             # V: the differential input that the deck's sources hold
    code: int              # the code on the trim pins now
    step: float            # V: the differential step now on the input step sources
    periods: int = 0       # readings made so far
    now: float = 0.0       # s: where the run is paused


def bits(code: int, vdd: float) -> list[float]:
    """Voltages of trim4..trim0 for a code."""
    return [vdd * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]


def measure_commands(gates: tuple[str, str], vdd: float) -> list[str]:
    """Read the hold that ended where the run paused: its edges, the window and the supply."""
    gate_p, gate_n = gates
    half = vdd / 2
    return [
        f"meas tran tfp when {gate_p}={half!r} fall=last",
        f"meas tran tfn when {gate_n}={half!r} fall=last",
        f"meas tran tre when {gate_p}={half!r} rise=last",
        f"let tw1 = tre - {WINDOW + GUARD!r}",
        f"let tw2 = tre - {GUARD!r}",
        "let vd = v(outp) - v(outn)",
        "let vc = (v(outp) + v(outn)) / 2",
        "meas tran vos avg vd from=$&tw1 to=$&tw2",
        "meas tran vcm avg vc from=$&tw1 to=$&tw2",
        "meas tran vpp pp vd from=$&tw1 to=$&tw2",
        f"meas tran gpmax max {gate_p} from=$&tw1 to=$&tw2",
        f"meas tran gnmax max {gate_n} from=$&tw1 to=$&tw2",
        "meas tran vddsim find v(vdd) at=$&tw2",
        "let now = time[length(time) - 1]",
    ] + [f"echo @@val {n} $&{n}" for n in VALUES]


VALUES = ("tfp", "tfn", "tre", "vos", "vcm", "vpp", "gpmax", "gnmax", "vddsim", "now")


def start_commands(code: int, vid: float, vdd: float, temp: float, gates: tuple[str, str],
                   reset: bool = True) -> list[str]:
    """Start a record at this code, input, supply and temperature, and run its first period.
    reset parses the deck again with the new parameters and keeps the sample's mismatch, but
    restores the deck's .temp, so option temp comes after it. A deck just loaded with these
    parameters needs no reset."""
    parameters = [f"alterparam code={code}", f"alterparam vid={vid!r}", f"alterparam vdd={vdd!r}", "reset"]
    return ["destroy all", "delete all"] + (parameters if reset else []) + [
        f"option temp={temp!r}",
        f"stop when time > {PAUSE!r} when {gates[0]} > {vdd / 2!r}",
        f"tran {TSTEP!r} {RECORD!r}",
    ] + measure_commands(gates, vdd)


def next_commands(record: Record, code: int, vid: float, gates: tuple[str, str]) -> list[str]:
    """Run the record's next period at this code and input. The trim pins and the input step
    change with 100 ps edges from where the run paused, at the start of the track."""
    commands = []
    now = f"{record.now:.12g}"
    for name, old, new in zip(TRIM_SOURCES, bits(record.code, record.vdd), bits(code, record.vdd)):
        if old != new:
            commands.append(f"alter @{name}[pulse] = [ {old!r} {new!r} {now} {EDGE!r} {EDGE!r} 1 2 ]")
    step = vid - record.vid
    if step != record.step:
        for name, sign in zip(STEP_SOURCES, (0.5, -0.5)):
            commands.append(f"alter @{name}[pulse] = [ {sign * record.step!r} {sign * step!r} {now} "
                            f"{EDGE!r} {EDGE!r} 1 2 ]")
    return commands + [
        "delete all",
        f"stop when time > {record.now + PAUSE!r} when {gates[0]} > {record.vdd / 2!r}",
        "resume",
    ] + measure_commands(gates, record.vdd)


def check_reading(v: dict[str, float], vdd: float, period: int = 0) -> None:
    """The reading's time base and window, from the simulated gates (never nominal times), for
    the record's period 0, 1, ..."""
    start = period * TPER
    if not HOLD_EDGE[0] <= v["tfp"] - start <= HOLD_EDGE[1]:
        raise NgspiceError(f"hold edge at {v['tfp'] * 1e9:.3f} ns, outside "
                           f"{(HOLD_EDGE[0] + start) * 1e9:g}..{(HOLD_EDGE[1] + start) * 1e9:g} ns")
    if abs(v["tfn"] - v["tfp"]) > MAX_SKEW:
        raise NgspiceError(f"gates fall {abs(v['tfn'] - v['tfp']) * 1e9:.3f} ns apart")
    if v["tre"] - v["tfp"] < MIN_HOLD:
        raise NgspiceError(f"hold of {(v['tre'] - v['tfp']) * 1e9:.3f} ns, under {MIN_HOLD * 1e9:g} ns")
    if not v["tre"] <= v["now"] < v["tre"] + TPER / 2:
        raise NgspiceError(f"run paused at {v['now'] * 1e9:.3f} ns, not at the hold's end "
                           f"({v['tre'] * 1e9:.3f} ns)")
    if max(v["gpmax"], v["gnmax"]) > GATE_OFF:
        raise NgspiceError(f"a switch gate reaches {max(v['gpmax'], v['gnmax']):.3f} V in the window")
    if v["vpp"] > FLAT:
        raise NgspiceError(f"outp - outn moves {v['vpp'] * 1e6:.1f} uV over the window: not held")
    if abs(v["vddsim"] - vdd) > VDD_TOL:
        raise NgspiceError(f"simulated supply {v['vddsim']} V, asked {vdd} V")


class Session:
    """One ngspice process, one mismatch sample, driven through a pipe (`ngspice -p`). The deck
    is loaded at the first reading, with that reading's code, input and supply as its last
    parameters, so that the first record needs no reset."""

    def __init__(self, deck: Deck, folder: Path, name: str = "offset"):
        if not deck.text.endswith("\n.end\n"):
            raise NgspiceError("a deck must end with its .end line")
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.gates = deck.gates
        self.text = deck.text
        self.deck = self.folder / f"{name}.sp"
        self.log = open(self.folder / f"{name}.log", "w")
        self._tag = 0
        self.readings = 0
        self.loaded = False
        self.record: Record | None = None
        self.proc = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, env=spice_environment(self.folder),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.exchange(["set noaskquit"])

    def load(self, code: int, vid: float, vdd: float) -> None:
        """Write the deck with these parameters last and load it."""
        body = self.text[:-len(".end\n")]
        self.deck.write_text(f"{body}.param code={code} vid={vid!r} vdd={vdd!r}\n.end\n")
        self.exchange([f"source {self.deck}"])
        self.loaded = True

    def exchange(self, commands: list[str]) -> str:
        """Send commands, return ngspice's output up to a marker; errors raise."""
        self._tag += 1
        mark = f"@@end {self._tag}"
        try:
            for c in commands:
                self.proc.stdin.write(c + "\n")
            self.proc.stdin.write(f"echo {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise NgspiceError(f"ngspice ended (log {self.log.name})") from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.write("".join(out))
                self.log.flush()
                raise NgspiceError(f"ngspice ended with {self.proc.wait()} (log {self.log.name})")
            if line.strip() == mark:
                break
            out.append(line)
        text = "".join(out)
        self.log.write(text)
        self.log.flush()
        bad = errors(text)
        if bad:
            raise NgspiceError(f"ngspice: {bad[0]} (log {self.log.name})")
        return text

    def cpu_seconds(self) -> float:
        """CPU time (user + system) of the ngspice process so far."""
        fields = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def reading(self, code: int, vid: float, vdd: float, temp: float) -> Reading:
        """One track and one hold at this code, input, supply and temperature: the next period
        of the running record, or the first of a new one from the DC point in hold when the
        supply or the temperature changes. The temperature that ngspice reports and the supply
        that it simulated are checked."""
        if not (isinstance(code, int) and 0 <= code <= 31):
            raise ValueError(f"code {code!r}: must be an integer 0..31")
        before = self.cpu_seconds()
        record = self.record
        if record is None or (record.vdd, record.temp) != (vdd, temp) or record.periods >= PERIODS:
            record = Record(vdd, temp, vid, code, 0.0)
            self.record = None
            reset = self.loaded
            if not self.loaded:
                self.load(code, vid, vdd)
            text = self.exchange(start_commands(code, vid, vdd, temp, self.gates, reset))
            temps = [float(t) for t in _TEMP.findall(text)]
            if not temps or any(abs(t - temp) > TEMP_TOL for t in temps):
                raise NgspiceError(f"ngspice simulated at {temps} C, asked {temp} C")
        else:
            self.record = None
            text = self.exchange(next_commands(record, code, vid, self.gates))
            record.code, record.step = code, vid - record.vid
        v = parse_values(text, VALUES)
        check_reading(v, vdd, record.periods)
        record.periods += 1
        record.now = v["now"]
        self.record = record
        self.readings += 1
        return Reading(v["vos"], v["vcm"], v["tfp"], v["tre"], self.cpu_seconds() - before)

    def close(self) -> float:
        """Quit ngspice; returns its whole CPU time. A non-zero exit raises."""
        cpu = self.cpu_seconds()
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.proc.stdout.read()
        self.log.write(rest)
        self.log.close()
        rc = self.proc.wait()
        if rc != 0:
            raise NgspiceError(f"ngspice exited with {rc} (log {self.log.name})")
        return cpu

    def __enter__(self):
        return self

    def kill(self) -> None:
        """End ngspice at once, after a failure."""
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        self.log.close()

    def __exit__(self, *exc):
        if self.proc.poll() is None:
            if exc[0] is None:
                self.close()
            else:
                self.kill()
        return False
