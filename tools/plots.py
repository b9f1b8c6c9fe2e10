"""Datasheet curves from a sign-off run."""

from __future__ import annotations

import argparse
import datetime
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from noshold import model, post, settle, spectrum, trim, wake        # noqa: E402
from noshold import ngspice as ng                                      # noqa: E402
from noshold import timebase as tb                                     # noqa: E402
from noshold.waveform import REQUIRED, MeasurementError, read_table    # noqa: E402

RUN = "build/signoff/noshold"
OUTPUT = "doc"
WORK = "build/plots"
SIZE = (6.4, 4.0)          # inches
DPI = 100
SAMPLING = 1.0 / post.PERIOD
SETTLING_LIMIT_MV = 0.3    # row settling
TRIM_SEED = 1              # mismatch sample of the trim curve


class PlotError(RuntimeError):
    """A run folder, record or reading that can't be drawn from."""


# --- the run folder -----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    """One corner folder of a bench in the run."""
    name: str
    folder: Path
    figures: dict[str, float]
    vdd: float
    condition: str         # 'ss, 1.08 V, -40 C' from the deck's first line
    view: str              # 'core extracted' or 'schematic'


def shown(path: Path) -> str:
    """A path as the caption names it, relative to the project's root when inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_figures(path: Path) -> dict[str, float]:
    """The 'name = number' lines of a post.log, strictly: each line one figure, each name once."""
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    out: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or name in out:
            raise PlotError(f"{shown(path)}: line {number} is not a new 'name = number': {line!r}")
        try:
            out[name] = float(value)
        except ValueError:
            raise PlotError(f"{shown(path)}: line {number}: {value!r} is not a number") from None
        if not math.isfinite(out[name]):
            raise PlotError(f"{shown(path)}: line {number}: {name} is {value}")
    if not out:
        raise PlotError(f"{shown(path)}: no figure")
    return out


def read_deck(folder: Path) -> tuple[float, str]:
    """The supply (.param vdd) and the condition line that signoff writes first in run.sp."""
    path = folder / "run.sp"
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    lines = path.read_text().splitlines()
    first = re.match(r"^\*\s*run at\s+(.+)$", lines[0]) if lines else None
    if not first:
        raise PlotError(f"{shown(path)}: first line is not signoff's '* run at ...'")
    supply = re.compile(r"(?i)^\.param\s+vdd\s*=\s*(\S+)\s*$")
    supplies = {float(m[1]) for m in map(supply.match, lines) if m}
    if len(supplies) != 1:
        raise PlotError(f"{shown(path)}: {len(supplies)} different '.param vdd' values, "
                        "expected one")
    condition = ", ".join(part.strip() for part in first[1].split(",")[:3])
    return supplies.pop(), condition


def read_view(folder: Path) -> str:
    """The view that the corner simulated, from the cell headers of signoff's cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    extracted = re.findall(r"(?m)^\*\s*(\S+), extracted\b", path.read_text())
    if not extracted:
        return "schematic"
    if extracted == ["nsh_core"]:
        return "core extracted"
    return "extracted " + ", ".join(extracted)


@dataclass(frozen=True)
class Run:
    """A named sign-off run: its folder, report and the time the report was written."""
    folder: Path
    report: dict
    written: datetime.datetime

    @classmethod
    def open(cls, folder: Path) -> "Run":
        folder = Path(folder)
        if not folder.is_dir():
            raise PlotError(f"{shown(folder)}: no such run folder")
        path = folder / "report.json"
        if not path.is_file():
            raise PlotError(f"{shown(path)}: no such file (not a whole `signoff run`)")
        try:
            report = json.loads(path.read_text())
        except (OSError, ValueError) as e:
            raise PlotError(f"{shown(path)}: not readable as JSON ({e})") from None
        if not isinstance(report.get("figures"), dict):
            raise PlotError(f"{shown(path)}: no figures")
        # report.json holds no date of its own, so the run's date is the time it was written
        written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
        return cls(folder, report, written)

    def label(self) -> str:
        return f"run {shown(self.folder)} of {self.written:%Y-%m-%d %H:%M} UTC"

    def row(self, name: str) -> float:
        value = self.report["figures"].get(f"spec.{name}")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"{shown(self.folder / 'report.json')}: no figure for row {name}")
        return float(value)

    def corners(self, bench: str, figure: str) -> list[Corner]:
        """Every corner folder of the bench, each with its post's figures; any gap fails."""
        base = self.folder / "spec" / bench
        if not base.is_dir():
            raise PlotError(f"{shown(base)}: no such bench folder in the run")
        out = []
        for folder in sorted(p for p in base.iterdir() if p.is_dir()):
            figures = read_figures(folder / "post.log")
            if figure not in figures:
                raise PlotError(f"{shown(folder / 'post.log')}: no {figure}")
            vdd, condition = read_deck(folder)
            out.append(Corner(folder.name, folder, figures, vdd, condition, read_view(folder)))
        if not out:
            raise PlotError(f"{shown(base)}: no corner folder")
        return out


def agree(corner: Corner, figures) -> None:
    """The figures computed again from the corner's record are its post.log's, to the six digits
    that the post prints."""
    for name, value in figures:
        if name in corner.figures and abs(value - corner.figures[name]) > 1e-5 * abs(value):
            raise PlotError(f"{shown(corner.folder)}: {name} computed from the record is "
                            f"{value:.6g}, post.log has {corner.figures[name]:.6g}: the record is "
                            "not the one posted")


def agree_report(run: Run, row: str, value: float) -> None:
    """The worst corner's figure is the one that the report judged for the row."""
    judged = run.row(row)
    if abs(judged - value) > 1e-5 * max(abs(judged), abs(value)):
        raise PlotError(f"row {row}: the report judged {judged:.6g}, the corner folders' worst is "
                        f"{value:.6g}: the folders are not this report's")


def caption(run: Run, bench: str, corner: Corner) -> str:
    return f"{run.label()}, bench {bench}, {corner.name} ({corner.condition}), {corner.view}"


# --- figures ----------------------------------------------------------------------------

def figure(title: str, note: str, rows: int = 1, columns: int = 1, **kw):
    """A new figure of the datasheet's size with its title and caption line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **kw)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, note, fontsize=6.5, ha="left", va="bottom", wrap=True)
    return fig, axes


def worst_record(run: Run, bench: str, figure: str, row: str, lowest: bool, reading):
    """The corner of a bench whose figure is worst, its record, checked against the report's
    row and read again by the bench's post (`reading`)."""
    corners = run.corners(bench, figure)
    choose = min if lowest else max
    worst = choose(corners, key=lambda c: c.figures[figure])
    print(f"plots: {bench}: at {worst.name}, the {'lowest' if lowest else 'largest'} {figure} "
          f"({worst.figures[figure]:g}) of {len(corners)} corners", flush=True)
    agree_report(run, row, worst.figures[figure])
    record = read_table(worst.folder / f"{bench}.dat", REQUIRED)
    agree(worst, reading(record, worst.vdd))
    return worst, record


def spectrum_data(run: Run):
    """The worst corner of bench sfdr and its spectrum, read as noshold.post's sfdr() reads it."""
    worst, record = worst_record(run, "sfdr", "sfdr_db", "sfdr", True, post.sfdr)
    holds = tb.measure_holds(record, worst.vdd, post.SFDR_N)
    return worst, spectrum.analyse([h.sample for h in holds], post.SFDR_CYCLES, post.SFDR_N)


def spectrum_figure(run: Run, options):
    corner, analysis = spectrum_data(run)
    bins = np.arange(analysis.n // 2 + 1)
    frequency = bins * SAMPLING / analysis.n / 1e6
    with np.errstate(divide="ignore"):
        dbc = 10.0 * np.log10(analysis.power / analysis.fundamental_power)
    floor = math.floor((np.min(dbc[np.isfinite(dbc)]) - 10.0) / 10.0) * 10.0
    dbc = np.maximum(dbc, floor)

    fig, ax = figure(f"Output spectrum, {post.SFDR_FIN / 1e6:g} MHz full scale, "
                     f"{analysis.n} held samples at {SAMPLING / 1e6:g} MS/s",
                     caption(run, "sfdr", corner)
                     + f"; bins 0 to {analysis.n // 2}, no window, DC not counted in the SFDR")
    fig.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.17)
    ax.vlines(frequency, floor, dbc, color="tab:blue", linewidth=1.2)
    ax.plot(frequency, dbc, "o", color="tab:blue", markersize=2.5)

    # fundamental, harmonics and the spur
    fundamental = frequency[analysis.fundamental_bin]
    ax.annotate(f"fundamental, {fundamental:g} MHz", (fundamental, 0.0), xytext=(-4, 3),
                textcoords="offset points", ha="right", va="bottom", fontsize=7)
    ax.annotate("DC", (frequency[0], dbc[0]), xytext=(4, 0), textcoords="offset points",
                ha="left", va="center", fontsize=7)
    for k in (2, 3, 5):
        place, level = analysis.harmonics[k]
        ax.plot([frequency[place]], [level], "o", color="tab:orange", markersize=4)
        side = "left" if frequency[place] < frequency[-1] / 2 else "right"
        ax.annotate(f"HD{k}\n{level:.1f} dBc", (frequency[place], level),
                    xytext=(5 if side == "left" else -5, 4), textcoords="offset points", ha=side,
                    va="bottom", fontsize=7)
    spur = frequency[analysis.spur_bin]
    ax.hlines(analysis.spur_dbc, frequency[0], frequency[-1], color="tab:red", linestyle="--",
              linewidth=0.8)
    arrow = spur + 0.3
    right = arrow < frequency[-1] / 2
    ax.annotate("", (arrow, analysis.spur_dbc), xytext=(arrow, 0.0),
                arrowprops=dict(arrowstyle="<->", color="tab:red", linewidth=0.8))
    ax.text(arrow + (0.2 if right else -0.2), analysis.spur_dbc / 2,
            f"SFDR\n{analysis.sfdr_db:.2f} dB", color="tab:red", fontsize=8,
            ha="left" if right else "right", va="center")

    ax.set_xlim(-0.5, frequency[-1] + 0.5)
    ax.set_ylim(floor, 12.0)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power relative to the fundamental (dBc)")
    ax.grid(True, linewidth=0.3)
    return fig


def settling_data(run: Run):
    """The corner of bench settle with the largest error, and its reading by noshold.settle."""
    worst, record = worst_record(run, "settle", "settle_error_mv", "settling", False, post.settle_bench)
    return worst, record, settle.settling(record, worst.vdd)


def settling_figure(run: Run, options):
    corner, record, result = settling_data(run)
    edge = result.hold.edge
    t = (record["time"] - edge) * 1e9
    v = record["outp"] - record["outn"]
    reading_ns = settle.READ_AFTER * 1e9
    window = [(w - edge) * 1e9 for w in result.hold.window]
    end = (result.hold.interval.end - edge) * 1e9
    start = (result.step_time - edge) * 1e9 - 1.0

    note = (caption(run, "settle", corner) + f"; the step at {(result.step_time - edge) * 1e9:.2f} "
            "ns, the final value is the mean over the reading window")
    fig, (whole, zoom) = figure(f"Settling of a {settle.FULL_SCALE:g} V differential step", note,
                                1, 2)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.2, wspace=0.38)

    # the whole track and hold
    shown_span = (t >= start) & (t <= end + 0.5)
    whole.plot(t[shown_span], v[shown_span], color="tab:blue", linewidth=1)
    whole.axvline(0.0, color="grey", linestyle=":", linewidth=0.8)
    whole.axvspan(*window, color="tab:green", alpha=0.25, linewidth=0)
    whole.plot([reading_ns], [result.early], "o", color="tab:red", markersize=4)
    across = whole.get_xaxis_transform()
    whole.text(0.4, 0.5, "hold edge", transform=across, fontsize=7, color="grey", rotation=90,
               va="center")
    whole.annotate(f"reading\n{reading_ns:g} ns", (reading_ns, result.early), xytext=(0, -8),
                   textcoords="offset points", fontsize=7, color="tab:red", ha="center", va="top")
    whole.text(window[1], 0.5, "reading\nwindow", transform=across, fontsize=7, color="tab:green",
               ha="right", va="center")
    whole.set_xlim(start, end + 0.5)
    whole.set_xlabel("time from the hold edge (ns)")
    whole.set_ylabel("outp - outn (V)")
    whole.grid(True, linewidth=0.3)

    # the end of the hold against the final value
    last = window[1]
    near = (t >= reading_ns - 3.0) & (t <= last)
    error = (v - result.final) * 1e3
    zoom.axhspan(-SETTLING_LIMIT_MV, SETTLING_LIMIT_MV, color="tab:orange", alpha=0.15, linewidth=0)
    zoom.axhline(0.0, color="grey", linewidth=0.6)
    zoom.plot(t[near], error[near], color="tab:blue", linewidth=1)
    zoom.axvspan(*window, color="tab:green", alpha=0.25, linewidth=0)
    early = (result.early - result.final) * 1e3
    zoom.plot([reading_ns], [early], "o", color="tab:red", markersize=4)
    zoom.annotate(f"{reading_ns:g} ns: {result.error * 1e3:.4f} mV", (reading_ns, early),
                  xytext=(6, 10), textcoords="offset points", fontsize=7, color="tab:red")
    zoom.text(reading_ns - 2.9, SETTLING_LIMIT_MV * 0.85,
              f"+-{SETTLING_LIMIT_MV:g} mV (row settling)", fontsize=7, va="top",
              color="tab:orange")
    zoom.text(window[0], -SETTLING_LIMIT_MV * 1.45, "reading\nwindow", fontsize=7, va="bottom",
              color="tab:green")
    zoom.set_xlim(reading_ns - 3.0, last + 0.2)
    zoom.set_ylim(-SETTLING_LIMIT_MV * 1.5, SETTLING_LIMIT_MV * 1.5)
    zoom.set_xlabel("time from the hold edge (ns)")
    zoom.set_ylabel("outp - outn less its final value (mV)")
    zoom.grid(True, linewidth=0.3)
    return fig


@dataclass(frozen=True)
class TrimCurve:
    offsets: list[float]     # mV at the input, codes 0..31
    gain: float
    readings: int
    cpu: float               # s of ngspice CPU, loading included
    folder: Path
    view: str
    when: datetime.datetime


def trim_data(folder: Path) -> TrimCurve:
    """Input-referred offset at every code of one simulated part, read as the trim tester reads
    it (noshold.trim tester: schematic, tt, 27 C, 1.2 V, mismatch sample TRIM_SEED)."""
    folder = Path(folder).resolve()
    when = datetime.datetime.now(datetime.timezone.utc)
    print(f"plots: trim: 32 codes of one simulated part in {shown(folder)}", flush=True)
    header, cells = trim._own_header(folder, "tt", TRIM_SEED)
    deck = ng.deck(header, [cells], seed=None, extra=trim.schematic_wireloads())
    with ng.Session(deck, folder, "plots") as session:
        part = trim.SimulatedPart(session)
        measure = part.measure_at(trim.TRIM_VDD, trim.TRIM_TEMP)
        readings = []
        for code in range(trim.CODE_MIN, trim.CODE_MAX + 1):
            readings.append(measure(code))
            print(f"plots: trim code {code:2d}: {readings[-1].offset_mv:+.4f} mV, common mode "
                  f"{readings[-1].cm_v:.4f} V", flush=True)
        cpu = session.cpu_seconds()
        count = session.readings
    for code, value in enumerate(readings):
        if not (math.isfinite(value.offset_mv)
                and trim.GAIN_WINDOW[0] <= value.gain <= trim.GAIN_WINDOW[1]
                and trim.CM_WINDOW[0] <= value.cm_v <= trim.CM_WINDOW[1]):
            raise PlotError(f"trim code {code}: offset {value.offset_mv} mV, gain {value.gain}, "
                            f"common mode {value.cm_v} V: outside the tester's windows")
    view = "schematic" if deck.view == "hierarchical" else f"{deck.view} core"
    return TrimCurve([value.offset_mv for value in readings], readings[0].gain, count, cpu, folder,
                     view, when)


def trim_figure(run: Run, options):
    curve = trim_data(Path(options.work) / "trim")
    print(f"plots: trim: {curve.readings} readings, ngspice CPU {curve.cpu:.1f} s", flush=True)
    codes = np.arange(trim.CODE_MIN, trim.CODE_MAX + 1)
    offsets = np.array(curve.offsets)
    step = (offsets[0] - offsets[-1]) / (len(codes) - 1)
    middle = 0.5 * (offsets[trim.MID[0]] + offsets[trim.MID[1]])

    note = (f"run {shown(curve.folder)} of {curve.when:%Y-%m-%d %H:%M} UTC by tools/plots.py, "
            f"{curve.view} with the core's wire estimates, tt, {trim.TRIM_VDD:g} V, "
            f"{trim.TRIM_TEMP:g} C, mismatch sample {TRIM_SEED}, each code read as the trim tester "
            f"reads it (noshold/ngspice.py), gain {curve.gain:.4f}. Step here {step:.3f} mV, "
            f"middle of codes 15 and 16 {middle:+.3f} mV. Row trim_lsb asks a step "
            "(offset(0) - offset(31))/31 of 0.45 to 0.6 mV and row trim_range at least 6.75 mV "
            "each side of that middle, at 27 C at every corner, on bench trimdac, not on this "
            "curve.")
    fig, ax = figure("Input-referred offset against trim code", note)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.27)
    ax.axhline(0.0, color="grey", linewidth=0.6)
    ax.plot(codes, offsets, "o-", color="tab:blue", markersize=3, linewidth=1)
    ax.set_xlim(-0.5, 31.5)
    ax.set_xticks(range(0, 32, 4))
    ax.set_xlabel("trim code (trim4..trim0)")
    ax.set_ylabel("input-referred offset (mV)")
    ax.grid(True, linewidth=0.3)
    return fig


# model records of the SFDR curve: odd cycle counts in 256 samples, up to 19.8 MHz
CURVE_COUNT = 256
CURVE_CYCLES = (7, 19, 31, 45, 57, 71, 83, 95, 109, 121, 127)


def model_corners(run: Run) -> list[tuple[str, model.Parameters]]:
    """Each corner's parameters, as the run's model bench wrote and printed them."""
    base = run.folder / "spec" / "model"
    if not base.is_dir():
        raise PlotError(f"{shown(base)}: no model bench in the run")
    out = []
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        path = folder / "model_parameters.json"
        if not path.is_file():
            raise PlotError(f"{shown(path)}: no such file")
        log = folder / "command.log"
        if not log.is_file():
            raise PlotError(f"{shown(log)}: no such file")
        figures = [line for line in log.read_text().splitlines() if re.match(r"sndr_db = \S+$", line)]
        if len(figures) != 1:
            raise PlotError(f"{shown(folder / 'command.log')}: no sndr_db")
        out.append((folder.name, model.Parameters.from_json(path.read_text())))
    if not out:
        raise PlotError(f"{shown(base)}: no corner folder")
    return out


def sfdr_against_frequency_figure(run: Run, options):
    corners = model_corners(run)
    transistors = {c.name: c.figures["sfdr_db"] for c in run.corners("sfdr", "sfdr_db")}
    fig, ax = figure("SFDR against input frequency, model, full scale, noise-free",
                     f"{run.label()}, bench model (parameters from block runs at each corner, core "
                     f"extracted); {CURVE_COUNT}-sample coherent records; squares: bench sfdr on "
                     "transistors, 19.375 MHz, core extracted")
    fig.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.17)
    for name, parameters in corners:
        print(f"plots: sfdr against frequency: model at {name}", flush=True)
        frequency, sfdr = [], []
        for cycles in CURVE_CYCLES:
            s = model.sndr(parameters, post.FULL_SCALE_AMP / 2, cycles, CURVE_COUNT, 0.2, noise=False)
            frequency.append(cycles / CURVE_COUNT * SAMPLING / 1e6)
            sfdr.append(s.sfdr_db)
        line, = ax.plot(frequency, sfdr, "-o", markersize=3, label=name)
        if name in transistors:
            ax.plot([post.SFDR_FIN / 1e6], [transistors[name]], "s", color=line.get_color(),
                    markersize=5)
    ax.axhline(57.0, color="tab:red", linestyle="--", linewidth=0.8)
    ax.text(0.5, 57.5, "row sfdr, 57 dB", color="tab:red", fontsize=7)
    ax.set_xlabel("input frequency (MHz)")
    ax.set_ylabel("SFDR (dB)")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7)
    return fig


def wake_data(run: Run):
    """The corner of bench wake that settles last, and its reading by noshold.wake."""
    worst, record = worst_record(run, "wake", "wake_cycles", "wake_cycles", False, wake.wake)
    return worst, record, wake.settling(record, worst.vdd, wake.pd_fall(record, worst.vdd))


def wake_figure(run: Run, options):
    corner, record, result = wake_data(run)
    cycles = result.cycles
    held = np.isfinite(result.samples)
    tolerance = wake.TOLERANCE * 1e3
    settled = result.settled_cycles

    note = (caption(run, "wake", corner) + f"; code 0, pd falls at {result.event * 1e9:.1f} ns, "
            f"the sine fitted to the last {wake.FIT_SAMPLES} held samples; crosses: holds that "
            "fail a hold check (output not flat or gates not off in the reading window)")
    fig, (whole, error) = figure("Wake-up from power-down, held samples against clock cycles",
                                 note, 1, 2)
    fig.subplots_adjust(left=0.12, right=0.98, top=0.88, bottom=0.25, wspace=0.38)

    # held samples and the fit
    w = 2.0 * math.pi * wake.WAKE_FIN
    fine = np.linspace(result.edges[0], result.edges[-1], 600)
    fitted = result.fit.amplitude * np.sin(w * fine + result.fit.phase) + result.fit.c
    phase = cycles[0] + (fine - result.edges[0]) / post.PERIOD
    whole.plot(phase, fitted * 1e3, color="grey", linewidth=0.8, label="fit")
    whole.plot(cycles[held], result.samples[held] * 1e3, "o", color="tab:blue", markersize=3,
               label="held sample")
    whole.plot(cycles[~held], np.zeros(np.count_nonzero(~held)), "x", color="tab:red",
               markersize=4, label="not held")
    whole.set_xlabel("clock cycles after pd falls")
    whole.set_ylabel("outp - outn (mV)")
    whole.grid(True, linewidth=0.3)
    peak = float(np.max(np.abs(fitted))) * 1e3
    whole.set_ylim(-1.2 * peak, 1.65 * peak)
    whole.legend(fontsize=6.5, loc="upper left", ncol=3, handletextpad=0.3, columnspacing=0.8)

    # distance from the fit
    limit = 4.0 * tolerance
    distance = np.clip(result.residuals * 1e3, -limit, limit)
    error.axhspan(-tolerance, tolerance, color="tab:orange", alpha=0.15, linewidth=0)
    error.plot(cycles[held], distance[held], "o-", color="tab:blue", markersize=3, linewidth=0.8)
    error.plot(cycles[~held], np.zeros(np.count_nonzero(~held)), "x", color="tab:red", markersize=4)
    error.axvline(settled, color="tab:green", linestyle="--", linewidth=0.8)
    error.text(settled + 0.5, -limit * 0.9, f"settled from cycle {settled}", fontsize=7,
               color="tab:green")
    error.axvline(40, color="tab:red", linestyle=":", linewidth=0.8)
    error.text(39.5, limit * 0.9, "row wake_cycles, 40", fontsize=7, color="tab:red", ha="right",
               va="top")
    error.text(cycles[-1], tolerance * 1.1, f"+-{tolerance:.2f} mV, 0.5 LSB", fontsize=7,
               color="tab:orange", ha="right", va="bottom")
    error.set_ylim(-limit * 1.05, limit * 1.05)
    error.set_xlabel("clock cycles after pd falls")
    error.set_ylabel("sample less the fit (mV, clipped)")
    error.grid(True, linewidth=0.3)
    return fig


# the datasheet's figures in order: name, file under the output folder, drawing function
FIGURES = [
    ("spectrum", "spectrum.png", spectrum_figure),
    ("settling", "settling.png", settling_figure),
    ("trim", "trim.png", trim_figure),
    ("sfdr_frequency", "sfdr_frequency.png", sfdr_against_frequency_figure),
    ("wake", "wake.png", wake_figure),
]


# --- command line -----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 tools/plots.py", description=__doc__)
    parser.add_argument("run", nargs="?", default=RUN,
                        help=f"the run folder of `signoff run` (default {RUN})")
    parser.add_argument("--out", default=OUTPUT,
                        help=f"folder for the PNG files (default {OUTPUT})")
    parser.add_argument("--work", default=WORK,
                        help=f"working folder of the trim readings (default {WORK})")
    parser.add_argument("--only", nargs="+", choices=[name for name, _, _ in FIGURES],
                   help="draw only these figures")
    options = parser.parse_args(argv)

    chosen = [f for f in FIGURES if not options.only or f[0] in options.only]
    try:
        run = Run.open(Path(options.run))
        out = Path(options.out)
        if not out.is_dir():
            raise PlotError(f"{out}: no such output folder")

        # every figure drawn before any file is written, so a failure leaves the old files
        drawn = []
        for name, file, draw in chosen:
            print(f"plots: {name}: {out / file}", flush=True)
            drawn.append((out / file, draw(run, options)))
        for path, fig in drawn:
            temporary = path.with_name(path.stem + ".tmp.png")
            try:
                fig.savefig(temporary, dpi=DPI, metadata={"Software": "tools/plots.py (noshold)"})
                temporary.replace(path)
            finally:
                temporary.unlink(missing_ok=True)
            print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)
    except (PlotError, MeasurementError, ng.NgspiceError, trim.SetupError, OSError,
            ValueError) as error:
        print(f"plots: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
