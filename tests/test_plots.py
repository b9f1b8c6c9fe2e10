"""tools/plots.py on synthetic run folders, without matplotlib or a simulation."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

import synth
from test_wake import PD_FALL, T_END, pd_column, settling_record
from noshold import post, wake
from noshold.waveform import read_table

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ("* The cells of bench {bench}\n* nsh_core, extracted by Magic\n"
             ".subckt nsh_core a b\n.ends\n")
SCHEMATIC = "* The cells of bench {bench}\n* nsh_bias\n.subckt nsh_bias a b\n.ends\n"


def load():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "tools/plots.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["plots"] = module         # its dataclasses look their module up by name
    spec.loader.exec_module(module)
    return module


plots = load()


POSTS = {"sfdr": post.sfdr, "settle": post.settle_bench, "wake": wake.wake}
COLUMNS = {"wake": synth.COLUMNS + ("pd",)}


def write_corner(run, bench, corner, rec, cells=EXTRACTED):
    """A corner folder as signoff leaves it: record, post.log, run.sp and cells.spice."""
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    synth.write_dat(folder / f"{bench}.dat", rec, COLUMNS.get(bench, synth.COLUMNS))
    figures = POSTS[bench](read_table(folder / f"{bench}.dat"), synth.VDD)
    (folder / "post.log").write_text("".join(f"{n} = {v:.6g}\n" for n, v in figures))
    (folder / "run.sp").write_text(f"* run at tt, {synth.VDD} V, 27 C\n.param vdd={synth.VDD}\n"
                                   f".include cells.spice\n.param vdd={synth.VDD}\n")
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return dict(figures)


def write_report(run, **rows):
    figures = {f"spec.{name}": value for name, value in rows.items()}
    (run / "report.json").write_text(json.dumps({"figures": figures}))


@pytest.fixture(scope="module")
def sfdr_run(tmp_path_factory):
    """Two corners of bench sfdr: a 65 dB third harmonic at 'slow', 80 dB at 'typical'."""
    run = tmp_path_factory.mktemp("run")
    f = post.SFDR_FIN
    worst = {}
    for corner, level in (("typical", 80.0), ("slow", 65.0)):
        h = 0.98 * 0.3 * 10 ** (-level / 20)
        rec = synth.sine_record(1678e-9, f, harmonics=[(3, h, 0.0)], dt=50e-12)
        worst[corner] = write_corner(run, "sfdr", corner, rec)
    write_report(run, sfdr=worst["slow"]["sfdr_db"])
    return run


def test_spectrum_reads_the_worst_corner(sfdr_run):
    print("sfdr run with corners typical (80 dB) and slow (65 dB)")
    corner, s = plots.spectrum_data(plots.Run.open(sfdr_run))
    assert corner.name == "slow"
    assert corner.view == "core extracted"
    assert corner.condition == "tt, 1.2 V, 27 C"
    assert s.sfdr_db == pytest.approx(65.0, abs=0.01)
    assert s.spur_harmonic == 3


def test_spectrum_refuses_a_record_that_is_not_the_posted_one(sfdr_run, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "report.json").write_text((sfdr_run / "report.json").read_text())
    for corner in ("typical", "slow"):
        source, folder = sfdr_run / "spec/sfdr" / corner, run / "spec/sfdr" / corner
        folder.mkdir(parents=True)
        for name in ("sfdr.dat", "post.log", "run.sp", "cells.spice"):
            (folder / name).write_bytes((source / name).read_bytes())
    log = run / "spec/sfdr/slow/post.log"
    log.write_text(log.read_text().replace("sndr_db = ", "sndr_db = 1"))
    with pytest.raises(plots.PlotError, match="not the one posted"):
        plots.spectrum_data(plots.Run.open(run))


def test_spectrum_refuses_folders_that_the_report_did_not_judge(sfdr_run, tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec/sfdr").symlink_to(sfdr_run / "spec/sfdr")
    write_report(run, sfdr=70.0)
    with pytest.raises(plots.PlotError, match="not this report's"):
        plots.spectrum_data(plots.Run.open(run))


def test_settling_reads_the_corner_with_the_largest_error(tmp_path):
    for corner, e0 in (("fast", 2e-3), ("slow", 8e-3)):
        write_corner(tmp_path, "settle", corner, synth.step_record(e0=e0, tau=2e-9))
    errors = plots.read_figures(tmp_path / "spec/settle/slow/post.log")
    write_report(tmp_path, settling=errors["settle_error_mv"])
    corner, record, s = plots.settling_data(plots.Run.open(tmp_path))
    assert corner.name == "slow"
    assert s.error * 1e3 == pytest.approx(errors["settle_error_mv"], rel=1e-5)
    assert s.hold.edge == pytest.approx(synth.STEP_EDGE, abs=1e-12)


def test_wake_reads_the_corner_that_settles_last(tmp_path):
    for corner, settles in (("fast", 5), ("slow", 12)):
        rec = settling_record(PD_FALL, T_END, settles)
        rec["pd"] = pd_column(rec["time"], PD_FALL)
        write_corner(tmp_path, "wake", corner, rec)
    write_report(tmp_path, wake_cycles=12)
    corner, record, s = plots.wake_data(plots.Run.open(tmp_path))
    assert corner.name == "slow" and s.settled_cycles == 12


def test_a_corner_without_its_post_fails(tmp_path):
    write_corner(tmp_path, "settle", "fast", synth.step_record())
    (tmp_path / "spec/settle/slow").mkdir(parents=True)
    write_report(tmp_path, settling=1.0)
    with pytest.raises(plots.PlotError, match="post.log: no such file"):
        plots.settling_data(plots.Run.open(tmp_path))


def test_a_corner_without_its_record_fails(tmp_path):
    figures = write_corner(tmp_path, "settle", "fast", synth.step_record())
    (tmp_path / "spec/settle/fast/settle.dat").unlink()
    write_report(tmp_path, settling=figures["settle_error_mv"])
    with pytest.raises(plots.MeasurementError, match="no such file"):
        plots.settling_data(plots.Run.open(tmp_path))


@pytest.mark.parametrize("text, reason", [
    ("", "no figure"),
    ("sfdr_db = 70\nsfdr_db = 71\n", "not a new"),
    ("sfdr_db 70\n", "not a new"),
    ("sfdr_db = seventy\n", "not a number"),
    ("sfdr_db = nan\n", "nan"),
])
def test_post_log_is_read_strictly(tmp_path, text, reason):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_figures(tmp_path / "post.log")


def test_view_from_the_cell_headers(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED.format(bench="sfdr"))
    assert plots.read_view(tmp_path) == "core extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC.format(bench="trimdac"))
    assert plots.read_view(tmp_path) == "schematic"


def test_two_supplies_in_one_deck_fail(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.param vdd=1.2\n.param vdd=1.08\n")
    with pytest.raises(plots.PlotError, match="'.param vdd'"):
        plots.read_deck(tmp_path)


def test_a_folder_without_its_report_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="report.json: no such file"):
        plots.Run.open(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(plots.PlotError, match="not readable"):
        plots.Run.open(tmp_path)


def test_the_command_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(tmp_path / "nothing"), "--out", str(out)]) == 1
    assert "no such run folder" in capsys.readouterr().err
    write_report(tmp_path, sfdr=70.0)
    assert plots.main([str(tmp_path), "--out", str(out), "--only", "spectrum"]) == 1
    assert "no such bench folder" in capsys.readouterr().err
    assert list(out.iterdir()) == []
