"""ngspice backend of the offset readings."""

import os
import shutil
from pathlib import Path

import pytest

from noshold import ngspice as ng
from noshold import trim

# a reading as ngspice prints it; the tests below make its variants
CASE = Path(__file__).parent / "cases" / "trim" / "ngspice_reading.txt"


def reading_text():
    return "".join(CASE.read_text().splitlines(keepends=True)[2:])


def test_good_reading_parses():
    text = reading_text()
    assert ng.errors(text) == []
    v = ng.parse_values(text, ng.VALUES)
    assert v["vos"] == pytest.approx(0.0036074)
    assert v["vcm"] == pytest.approx(0.671656)
    assert v["tfp"] == pytest.approx(1.5393e-08)
    assert v["now"] == pytest.approx(2.86591e-08)
    ng.check_reading(v, 1.08)


@pytest.mark.parametrize("old,new", [
    ("@@val vos 0.0036074\n", ""),                              # missing
    ("@@val vcm 0.671656\n", "@@val vcm\n"),                     # no value ($&vcm undefined)
    ("@@val vos 0.0036074", "@@val vos 0.0036x074"),            # garbled number
    ("@@val vos 0.0036074", "@@val vos nan"),                   # not finite
    ("@@val vos 0.0036074", "@@val vos 0.0036074 V"),          # extra word
    ("@@val tre 2.85897E-08\n", "@@val tre 2.85897E-08\n@@val tre 2.9E-08\n"),   # printed twice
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
    ("tfn", 1.585e-08, "apart"),             # gates 0.46 ns apart
    ("tre", 2.0e-08, "hold of"),             # next rise too soon
    ("gpmax", 0.3, "gate reaches"),          # the switch is not off in the window
    ("vpp", 1e-4, "not held"),               # the output moves in the window
    ("vddsim", 1.2, "supply"),               # alterparam vdd did not act
    ("now", 4.5e-08, "paused"),              # the run went on past the hold's end
])
def test_reading_checks(name, value, words):
    v = ng.parse_values(reading_text(), ng.VALUES)
    v[name] = value
    with pytest.raises(ng.NgspiceError, match=words):
        ng.check_reading(v, 1.08)


def test_later_period_is_timed_from_its_own_start():
    """A reading of the record's period k has its hold edge k clock periods later."""
    v = ng.parse_values(reading_text(), ng.VALUES)
    shifted = {**v, **{name: v[name] + 3 * ng.TPER for name in ("tfp", "tfn", "tre", "now")}}
    ng.check_reading(shifted, 1.08, period=3)
    for period in (0, 2, 4):
        with pytest.raises(ng.NgspiceError, match="hold edge"):
            ng.check_reading(shifted, 1.08, period=period)


def test_next_period_sets_only_what_changes():
    record = ng.Record(1.2, 27.0, 0.0, 16, 0.0, periods=2, now=52.96e-9)
    gates = ("v(g1)", "v(g2)")
    commands = ng.next_commands(record, 15, 0.0, gates)
    alters = [c for c in commands if c.startswith("alter")]
    # 16 = 10000 to 15 = 01111: every pin, from the old level to the new one at the pause
    assert alters[0] == "alter @vt4[pulse] = [ 1.2 0.0 5.296e-08 1e-10 1e-10 1 2 ]"
    assert [a.split()[1] for a in alters] == [f"@{n}[pulse]" for n in ng.TRIM_SOURCES]
    assert "stop when time > 7.296e-08 when v(g1) > 0.6" in commands
    assert commands.index("resume") > commands.index("delete all")

    # one pin and the input step
    record.code = 15
    alters = [c for c in ng.next_commands(record, 14, 4e-3, gates) if c.startswith("alter")]
    assert alters == ["alter @vt0[pulse] = [ 1.2 0.0 5.296e-08 1e-10 1e-10 1 2 ]",
                      "alter @vsp[pulse] = [ 0.0 0.002 5.296e-08 1e-10 1e-10 1 2 ]",
                      "alter @vsn[pulse] = [ -0.0 -0.002 5.296e-08 1e-10 1e-10 1 2 ]"]

    # back from a step
    record.code, record.step = 14, 4e-3
    alters = [c for c in ng.next_commands(record, 14, 0.0, gates) if c.startswith("alter")]
    assert alters == ["alter @vsp[pulse] = [ 0.002 0.0 5.296e-08 1e-10 1e-10 1 2 ]",
                      "alter @vsn[pulse] = [ -0.002 -0.0 5.296e-08 1e-10 1e-10 1 2 ]"]


def test_deck_without_the_sources_fails(tmp_path):
    header, cells, body = tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "body.sp"
    header.write_text("")
    cells.write_text("")
    body.write_text("".join(line for line in (ng.ROOT / "benches/tb_noshold.sp").read_text().splitlines(True)
                            if not line.startswith("vt2 ")))
    with pytest.raises(ng.NgspiceError, match="vt2"):
        ng.deck(header, [cells], seed=None, body=str(body))


def test_deck_puts_the_seed_first(tmp_path):
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text(".option seed=1\n")
    cells.write_text("")
    text = ng.deck(header, [cells], seed=2017).text
    lines = text.splitlines()
    assert lines[1] == ".option seed=2017"
    assert lines[2] == f'.include "{header}"'
    assert lines[-1] == ".end"
    assert not any(line.lower().startswith(".include benches/") for line in lines), "an include left unexpanded"
    assert any("nsh_core" in line for line in lines)
    with pytest.raises(ng.NgspiceError):
        ng.deck(header, [cells], seed=0)


# --- the switch gates in each view of nsh_core ------------------------------------------------

PORTS = "inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss"
HIERARCHICAL = f"""* nsh_core, schematic with its subcircuits
.subckt nsh_core {PORTS}
xswp inp hp phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xswn inn hn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
.ends nsh_core
"""
FLAT = f"""* nsh_core, extracted by Magic
.subckt nsh_core {PORTS}
X0 hp xswp_g inp vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u
X1 xswn_g vdd xswn_x vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u
+ w=3u l=0.13u pre_layout=0
Cw0 xswp_g vss 4.1e-15
.ends nsh_core
"""


def _deck_with(tmp_path, cells_text):
    header, cells = tmp_path / "h.spice", tmp_path / "c.spice"
    header.write_text("")
    cells.write_text(cells_text)
    return ng.deck(header, [cells], seed=None)


def test_gates_of_the_schematic_body(tmp_path):
    """The netlist holds no nsh_core (the leaf cells): the body's ip/nsh_core.sp, hierarchical."""
    d = _deck_with(tmp_path, "")
    print(d.view, d.gates)
    assert d.view == "hierarchical"
    assert d.gates == ("v(xcore.xswp.g)", "v(xcore.xswn.g)")
    assert ".save v(outp) v(outn) v(xcore.xswp.g) v(xcore.xswn.g) v(vdd)" in d.text.splitlines()


def test_gates_of_a_hierarchical_netlist(tmp_path):
    d = _deck_with(tmp_path, HIERARCHICAL)
    assert d.view == "hierarchical" and d.gates == ("v(xcore.xswp.g)", "v(xcore.xswn.g)")


def test_gates_of_a_flat_netlist(tmp_path):
    """The extracted core: the netlist's nsh_core counts and the body's copy is left out."""
    d = _deck_with(tmp_path, FLAT)
    print(d.view, d.gates)
    assert d.view == "flat"
    assert d.gates == ("v(xcore.xswp_g)", "v(xcore.xswn_g)")
    body = d.text.splitlines()
    assert not any(line.lower().startswith(".subckt nsh_core") for line in body), \
        "the body's own nsh_core was kept beside the netlist's"
    assert any(line.lower().startswith("xcore ") for line in body), "the bench's core instance is gone"
    assert ".save v(outp) v(outn) v(xcore.xswp_g) v(xcore.xswn_g) v(vdd)" in body
    record = ng.Record(1.2, 27.0, 0.0, 16, 0.0, periods=1, now=28e-9)
    for commands in (ng.start_commands(16, 0.0, 1.2, 27.0, d.gates),
                     ng.next_commands(record, 15, 0.0, d.gates)):
        assert all("xswp.g" not in c for c in commands)


def test_paths_into_a_flat_core_are_flattened(tmp_path):
    """The body's bench elements on the core's inner nets (the boost wells) follow the flat names."""
    flat, hierarchical = _deck_with(tmp_path, FLAT), _deck_with(tmp_path, HIERARCHICAL)
    print([line for line in flat.text.splitlines() if line.startswith("xwell")])
    assert "xwellp xcore.xswp_ct vss" in flat.text and "xcore.xswp.ct" not in flat.text
    assert "xwellp xcore.xswp.ct vss" in hierarchical.text
    assert ".ic v(xcore.hp)" in flat.text


def test_flattened_leaves_other_paths_alone():
    lines = ["r1 xcore.hp xdut.xcore.xswp.g 1", "x1 xcore.xswn.xm1.d vss diode", "v1 xcorex.xa.b 0 1"]
    assert ng.flattened(lines) == ["r1 xcore.hp xdut.xcore.xswp.g 1", "x1 xcore.xswn_xm1_d vss diode",
                                   "v1 xcorex.xa.b 0 1"]


@pytest.mark.parametrize("text", [
    FLAT.replace("xswn_g", "xswn_q"),                                  # one side's gate missing
    HIERARCHICAL.replace("xswn inn", "xswq inn"),                      # one instance missing
    HIERARCHICAL.replace("xswn inn hn", "X9 xswp_g xswn_g hn"),          # a mixture
], ids=["flat-one-side", "hierarchical-one-side", "mixed"])
def test_a_core_with_neither_view_is_refused(tmp_path, text):
    with pytest.raises(ng.NgspiceError, match="neither"):
        _deck_with(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("")
    with pytest.raises(ng.NgspiceError, match="no such file"):
        ng.deck(header, [tmp_path / "none.spice"], seed=None)


def test_expand_missing_include_fails(tmp_path):
    (tmp_path / "a.sp").write_text(".include nothere.sp\n")
    with pytest.raises(ng.NgspiceError, match="no such file"):
        ng.expand(tmp_path / "a.sp", tmp_path)


# --- one short run at tt -----------------------------------------------------------------

def _have_kit():
    return shutil.which("ngspice") and Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2").is_dir()


def test_session_at_tt(tmp_path):
    """Two seeds differ; the trim code moves the offset down; a record's later period at the
    same code reads what its first read, within 2 uV; a new record after a change of supply
    repeats the first reading exactly (reset keeps the sample's mismatch); a failed measure
    fails. About 10 s of CPU. The kit and ngspice must be there: this fails, not skips, without
    them."""
    assert _have_kit(), "ngspice or the kit ($PDK_ROOT/ihp-sg13g2) is missing"
    vos = {}
    for seed in (1001, 1002):
        header, cells = trim._own_header(tmp_path / str(seed), "tt", seed)
        with ng.Session(ng.deck(header, [cells], seed=None), tmp_path / str(seed)) as s:
            first = s.reading(16, 0.0, 1.2, 27.0)
            low = s.reading(0, 0.0, 1.2, 27.0)
            again = s.reading(16, 0.0, 1.2, 27.0)
            assert low.hold_edge - first.hold_edge == pytest.approx(ng.TPER, abs=1e-11)
            assert abs(again.vos - first.vos) < 2e-6
            assert low.vos > first.vos + 5e-3
            assert trim.CM_WINDOW[0] < first.vcm < trim.CM_WINDOW[1]
            assert 14e-9 < first.hold_edge < 16e-9
            assert 0 < first.cpu < 10
            vos[seed] = first.vos
            if seed == 1002:
                other = s.reading(16, 0.0, 1.08, 27.0)
                assert other.hold_edge < 16e-9 and other.vos != first.vos
                assert s.reading(16, 0.0, 1.2, 27.0).vos == first.vos
                with pytest.raises(ng.NgspiceError):
                    s.exchange(["meas tran nope when v(outp)=5 rise=1", "echo @@val nope $&nope"])
    assert vos[1001] != vos[1002], "two seeds drew the same mismatch"


# --- a command bench's inputs from signoff -------------------------------------------------------

def test_signoff_inputs_read(signoff_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    header, netlist, folder, vdd, temp = ng.signoff_inputs()
    assert (header.name, netlist.name, folder) == ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", signoff_environment)
    assert (vdd, temp) == (1.08, -40.0)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_NETLIST", None, "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "no such file"),
    ("SIGNOFF_VDD", "1.08V", "not a number"),
    ("SIGNOFF_TEMP", "", "SIGNOFF_TEMP is not set"),
])
def test_signoff_inputs_missing_or_garbled_fail(signoff_environment, monkeypatch, name, value, message):
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(ng.SetupError, match=message):
        ng.signoff_inputs()


# SPICE values with their scale suffixes, and what is no value
@pytest.mark.parametrize("text, expected", [
    ("10u", 10e-6), ("1meg", 1e6), ("1M", 1e-3), ("3e-14", 3e-14), ("2.5p", 2.5e-12),
    ("-.5n", -0.5e-9), ("465.5f", 465.5e-15), ("7", 7.0)])
def test_spice_values(text, expected):
    assert ng.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["0.1pp", "u", "", "1e", "{w}"])
def test_what_is_no_spice_value_fails(text):
    with pytest.raises(ValueError):
        ng.value(text)
