"""The ngspice backend of the offset readings (noshold/ngspice.py): strict parsing of its output
(tests/cases/trim/ngspice_reading.txt and variants of it made here), the deck it builds, and one
short run of the real thing at tt (two mismatch seeds, a few readings)."""

import os
import shutil
from pathlib import Path

import pytest

from noshold import ngspice as ng
from noshold import trim

CASE = Path(__file__).parent / "cases" / "trim" / "ngspice_reading.txt"


def reading_text():
    return "".join(CASE.read_text().splitlines(keepends=True)[2:])


def test_good_reading_parses():
    text = reading_text()
    assert ng.errors(text) == []
    v = ng.parse_values(text, ng.VALUES)
    assert v["vos"] == pytest.approx(0.00321251)
    assert v["vcm"] == pytest.approx(0.671565)
    assert v["tfp"] == pytest.approx(1.50579e-08)
    ng.check_reading(v, 1.08)


@pytest.mark.parametrize("old,new", [
    ("@@val vos 0.00321251\n", ""),                              # missing
    ("@@val vcm 0.671565\n", "@@val vcm\n"),                     # no value ($&vcm undefined)
    ("@@val vos 0.00321251", "@@val vos 0.0032x251"),            # garbled number
    ("@@val vos 0.00321251", "@@val vos nan"),                   # not finite
    ("@@val vos 0.00321251", "@@val vos 0.00321251 V"),          # extra word
    ("@@val tre 2.80805E-08\n", "@@val tre 2.80805E-08\n@@val tre 2.9E-08\n"),   # printed twice
], ids=["missing", "empty", "garbled", "nan", "extra", "twice"])
def test_bad_values_fail(old, new):
    text = reading_text()
    assert old in text
    with pytest.raises(ng.NgspiceError):
        ng.parse_values(text.replace(old, new), ng.VALUES)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"inp\"",
    "tran simulation(s) aborted",
    "Note: Transient op started",
    "Error: The operating point could not be simulated successfully.",
    "Error: measure  vos  avg(TRIG) : no such vector as 'vd'",
    "Error: &vos: no such variable.",
    "Error: no such vector as v(vdd).",
    "Error: Could not find include file benches/drivers.sp",
    "meas tran vos avg vd from=1 to=2 failed!",
])
def test_error_lines_void_a_reading(line):
    assert ng.errors(reading_text() + line + "\n")


def test_ladder_notes_are_not_errors():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: Starting source stepping\n"
            "Note: Source stepping completed\n")
    assert ng.errors(text) == []


@pytest.mark.parametrize("name,value,words", [
    ("tfp", 2.5e-9, "hold edge"),            # an edge at the start of track: wrong polarity
    ("tfn", 1.55e-08, "apart"),              # gates 0.45 ns apart
    ("tre", 2.0e-08, "hold of"),             # next rise too soon
    ("gpmax", 0.3, "gate reaches"),          # the switch is not off in the window
    ("vpp", 1e-4, "not held"),               # the output moves in the window
    ("vddsim", 1.2, "supply"),               # alterparam vdd did not act
])
def test_reading_checks(name, value, words):
    v = ng.parse_values(reading_text(), ng.VALUES)
    v[name] = value
    with pytest.raises(ng.NgspiceError, match=words):
        ng.check_reading(v, 1.08)


def test_deck_puts_the_seed_first(tmp_path):
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text(".option seed=1\n")
    cells.write_text("")
    text = ng.deck(header, [cells], seed=2017)
    lines = text.splitlines()
    assert lines[1] == ".option seed=2017"
    assert lines[2] == f'.include "{header}"'
    assert lines[-1] == ".end"
    assert not any(line.lower().startswith(".include benches/") for line in lines), "an include left unexpanded"
    assert any("nsh_core" in line for line in lines)
    with pytest.raises(ng.NgspiceError):
        ng.deck(header, [cells], seed=0)


def test_expand_missing_include_fails(tmp_path):
    (tmp_path / "a.sp").write_text(".include nothere.sp\n")
    with pytest.raises(ng.NgspiceError, match="no such file"):
        ng.expand(tmp_path / "a.sp", tmp_path)


# --- the real thing ----------------------------------------------------------------------

def _have_kit():
    return shutil.which("ngspice") and Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2").is_dir()


def test_session_at_tt(tmp_path):
    """Two seeds differ; a reading repeats exactly after other readings in the same process
    (alterparam and reset keep the sample's mismatch); the trim code moves the offset down; a
    failed measure fails. About 10 s of CPU. The kit and ngspice must be there: this fails, not
    skips, without them."""
    assert _have_kit(), "ngspice or the kit ($PDK_ROOT/ihp-sg13g2) is missing"
    vos = {}
    for seed in (1001, 1002):
        header, cells = trim._own_header(tmp_path / str(seed), "tt", seed)
        with ng.Session(ng.deck(header, [cells], seed=None), tmp_path / str(seed)) as s:
            first = s.reading(16, 0.0, 1.2, 27.0)
            low = s.reading(0, 0.0, 1.2, 27.0)
            again = s.reading(16, 0.0, 1.2, 27.0)
            assert again.vos == first.vos and again.vcm == first.vcm
            assert low.vos > first.vos + 5e-3
            assert trim.CM_WINDOW[0] < first.vcm < trim.CM_WINDOW[1]
            assert 14e-9 < first.hold_edge < 16e-9
            assert 0 < first.cpu < 10
            vos[seed] = first.vos
            if seed == 1002:
                with pytest.raises(ng.NgspiceError):
                    s.exchange(["meas tran nope when v(outp)=5 rise=1", "echo @@val nope $&nope"])
    assert vos[1001] != vos[1002], "two seeds drew the same mismatch"
