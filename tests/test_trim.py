"""Trim search, simulated part and tester run."""

import json
import math
import os
import statistics

import pytest

from noshold import trim
from noshold import ngspice as ng

# cases of the search on a fake part, typed in
CASES = os.path.join(os.path.dirname(__file__), "cases", "trim", "search.json")


def load_cases():
    with open(CASES) as f:
        data = json.load(f)
    return [{**data["defaults"], **case} for case in data["cases"]]


def _number(x):
    return float(x) if isinstance(x, (int, float)) or x in ("nan", "inf", "-inf") else x


class FakePart:
    """offset(code) = sign * (native - lsb * (code - 15.5)) + step (codes above step_after)."""

    def __init__(self, native_mv=0.0, lsb_mv=0.55, sign=1, cm_v=0.624, gain=0.986,
                 step_after=None, step_mv=0.0, bad=None, **_):
        self.native, self.lsb, self.sign = native_mv, lsb_mv, sign
        self.cm, self.gain, self.step_after, self.step = cm_v, gain, step_after, step_mv
        self.bad = bad
        self.calls = []

    def offset(self, code):
        o = self.sign * (self.native - self.lsb * (code - 15.5))
        if self.step_after is not None and code > self.step_after:
            o += self.step
        return o

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 31, code
        self.calls.append(code)
        r = trim.Reading(self.offset(code), self.cm, self.gain)
        if self.bad and self.bad["code"] == code:
            if "garbled" in self.bad:
                return self.bad["garbled"]
            fields = {k: _number(v) for k, v in self.bad.items() if k in ("offset_mv", "cm_v", "gain")}
            r = trim.Reading(**{**r.__dict__, **fields})
        return r


@pytest.mark.parametrize("case", load_cases(), ids=lambda c: c["name"])
def test_case(case):
    part = FakePart(**case)
    result = trim.trim(part)
    expect = case["expect"]
    assert result.ok == expect["ok"], result.reason
    if expect["ok"]:
        assert result.reason == ""
        assert result.code == expect["code"]
        assert result.offset_mv == pytest.approx(expect["offset_mv"], abs=1e-9)
        assert result.code not in (0, 31) and abs(result.offset_mv) <= trim.LIMIT_MV
    else:
        assert expect["reason"] in result.reason
    assert len(set(part.calls)) == len(part.calls), "a code was read twice"
    assert len(part.calls) <= 10, "more readings than the CPU budget allows"


def test_sweep_against_brute_force():
    """Every native offset across the range, in 0.01 mV steps: the search finds the code of least
    abs(offset) that a reading of all 32 codes would, or refuses exactly where that one fails."""
    for i in range(-900, 901):
        part = FakePart(native_mv=i / 100)
        result = trim.trim(part)
        offsets = {c: part.offset(c) for c in range(32)}
        if offsets[0] > 0 > offsets[31]:
            best = min(range(32), key=lambda c: (abs(offsets[c]), c))
            assert result.code == best, (i, result)
            assert result.ok == (best not in (0, 31) and abs(offsets[best]) <= trim.LIMIT_MV), (i, result)
        else:
            assert not result.ok and result.code is None, (i, result)


@pytest.mark.parametrize("lsb", [0.45, 0.6])
def test_sweep_lsb_ends(lsb):
    """At both ends of the LSB budget (0.45 to 0.6 mV) every offset within +-6.7 mV (the range asked
    is +-6.75 mV) trims to half an LSB."""
    for i in range(-670, 671, 5):
        result = trim.trim(FakePart(native_mv=i / 100, lsb_mv=lsb))
        assert result.ok, (i, result.reason)
        assert abs(result.offset_mv) <= lsb / 2 + 1e-12


def test_failed_simulation_passes_through():
    def measure(code):
        raise ng.NgspiceError("timestep too small")
    with pytest.raises(ng.NgspiceError):
        trim.trim(measure)


def test_offset_before_is_the_middle():
    part = FakePart(native_mv=1.234)
    assert trim.offset_before(part) == pytest.approx(1.234)


# --- the simulated part and the tester run, on a fake ngspice session ---------------------

class FakeSession:
    """Stands in for noshold.ngspice.Session: raw readings of a FakePart through a gain."""
    made = []

    def __init__(self, part, fail_at=None, gain=0.986, cm=0.624):
        self.part, self.fail_at, self.gain, self.cm = part, fail_at, gain, cm
        self.readings = 0
        self.asked = []
        self.closed = self.killed = False

    def reading(self, code, vid, vdd, temp):
        self.asked.append((code, vid, vdd, temp))
        if code == self.fail_at:
            raise ng.NgspiceError("simulation failed")
        self.readings += 1
        vos = self.gain * (self.part.offset(code) * 1e-3 + vid)
        return ng.Reading(vos, self.cm, 14.9e-9, 27.7e-9, 1.0)

    def cpu_seconds(self):
        return float(self.readings)

    def close(self):
        self.closed = True
        return self.cpu_seconds()

    def kill(self):
        self.killed = True

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


def test_simulated_part_refers_to_the_input():
    s = FakeSession(FakePart(native_mv=2.0), gain=0.9)
    part = trim.SimulatedPart(s)
    m = part.measure_at(1.2, 27.0)
    r = m(19)
    assert r.gain == pytest.approx(0.9)
    assert r.offset_mv == pytest.approx(0.075)
    m(19)
    assert s.asked.count((19, 0.0, 1.2, 27.0)) == 1, "a cached reading was simulated again"
    assert (16, trim.VID_GAIN, 1.2, 27.0) in s.asked


def _run_tester(tmp_path, monkeypatch, session, old=None):
    out = tmp_path / "code.txt"
    if old is not None:
        out.write_text(old)
    monkeypatch.setattr(trim, "_own_header", lambda folder, process, seed: (tmp_path / "h", tmp_path / "c"))
    monkeypatch.setattr(ng, "deck", lambda *a, **k: "")
    monkeypatch.setattr(ng, "Session", lambda *a, **k: session)
    rc = trim.tester(out, "tt", None, tmp_path)
    return rc, out


def test_tester_writes_the_code(tmp_path, monkeypatch):
    rc, out = _run_tester(tmp_path, monkeypatch, FakeSession(FakePart(native_mv=2.0)))
    assert rc == 0
    assert out.read_text() == "19\n"


@pytest.mark.parametrize("part,session_kw", [
    (FakePart(native_mv=9.0), {}),                  # beyond the range
    (FakePart(native_mv=2.0, sign=-1), {}),         # reversed DAC
    (FakePart(native_mv=8.4), {}),                  # final code 31
    (FakePart(native_mv=1.0), {"cm": 0.227}),       # no bias
], ids=["range", "reversed", "code31", "nobias"])
def test_tester_check_fails_writes_nothing(tmp_path, monkeypatch, part, session_kw):
    rc, out = _run_tester(tmp_path, monkeypatch, FakeSession(part, **session_kw), old="7\n")
    assert rc == 1
    assert not out.exists(), "an old code survived a failed trim"


def test_tester_simulation_fails_writes_nothing(tmp_path, monkeypatch):
    rc, out = _run_tester(tmp_path, monkeypatch, FakeSession(FakePart(native_mv=2.0), fail_at=24))
    assert rc == 3
    assert not out.exists()


def test_bench_yield_prints_failed_trim(signoff_environment, monkeypatch, capsys):
    """A failed check prints trimmed_ok = 0 and exits 0; only a failed simulation exits non-zero."""
    monkeypatch.setattr(ng, "deck", lambda *a, **k: "")
    monkeypatch.setattr(ng, "Session", lambda *a, **k: FakeSession(FakePart(native_mv=9.0)))
    assert trim.main(["bench", "yield"]) == 0
    out = capsys.readouterr().out
    assert "trimmed_ok = 0" in out and "above the trim range" in out
    assert "\ncode = " not in out
    monkeypatch.setattr(ng, "Session", lambda *a, **k: FakeSession(FakePart(native_mv=2.0), fail_at=24))
    assert trim.main(["bench", "yield"]) == 3
    assert "trimmed_ok" not in capsys.readouterr().out


# offsets before trim of a population of 40, mV: the three largest in size have both signs
POPULATION = {**{i: 0.01 * i * (-1) ** i for i in range(1, 41)}, 7: -1.1, 23: 0.9, 31: -0.7, 12: 0.69}


def _run_worst(monkeypatch, fail_at=None):
    """bench_worst on fake sessions: the deck stands for its seed, and each session's part has
    that seed's offset."""
    sessions = {}

    def session(seed, folder, name):
        sessions[seed] = FakeSession(FakePart(native_mv=POPULATION[seed % 1000]),
                                     fail_at=fail_at if seed % 1000 == 7 else None,
                                     gain=0.986 + 1e-4 * (seed % 3))
        open_now = [s for s in sessions.values() if not (s.closed or s.killed)]
        assert len(open_now) <= trim.WORST_TRIMMED + 1, "more sessions open than the ranking needs"
        return sessions[seed]

    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setattr(ng, "deck", lambda header, netlist, seed: seed)
    monkeypatch.setattr(ng, "Session", session)
    return trim.main(["bench", "worst"]), sessions


def test_bench_worst_trims_the_three_largest(signoff_environment, monkeypatch, capsys):
    rc, sessions = _run_worst(monkeypatch)
    out = capsys.readouterr().out
    assert rc == 0
    assert len(sessions) == 40 and all(s.closed and not s.killed for s in sessions.values())
    ranks = [line.split()[4].rstrip(",") for line in out.splitlines() if line.startswith("note: rank")]
    assert ranks == ["1007", "1023", "1031"]
    assert "offset_before_mv = 1.1" in out and "trim_failures = 0" in out
    sigma = float(out.split("output_offset_sigma_mv = ")[1].split()[0])
    assert sigma == pytest.approx(statistics.stdev(POPULATION.values()), rel=0.05)
    assert all(sessions[seed].asked.count((16, trim.VID_GAIN, 1.2, 27.0)) == 1 for seed in (1007, 1023, 1031))
    assert all((16, trim.VID_GAIN, 1.2, 27.0) not in sessions[seed].asked for seed in (1001, 1012, 1040)), \
        "the ranking read a gain"
    assert (16, trim.VID_GAIN, 1.08, 27.0) in sessions[1007].asked, "no reading at the corner"


def test_bench_worst_simulation_fails(signoff_environment, monkeypatch, capsys):
    rc, sessions = _run_worst(monkeypatch, fail_at=31)
    assert rc == 3
    assert all(s.closed or s.killed for s in sessions.values())
    assert "offset_mv" not in capsys.readouterr().out


def test_missing_inputs_exit_3(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["bench", "yield"]) == 3
    assert trim.main(["bench", "worst"]) == 3
    out = tmp_path / "code.txt"
    out.write_text("7\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert trim.main(["tester", "--out", str(out), "--dir", str(tmp_path / "run")]) == 3
    assert not out.exists()


# --- the core's estimated wire loads in the tester's schematic deck ----------------------------

# The core's cells as they stood before the core was drawn, cut down to the lines that matter:
# their estimated wire loads (cw*) and the instances that place them.
CORE_CELLS = {
    "nsh_core": """.subckt nsh_core inp inn outp outn phi1 phi1b phi2 phi2b vb vdd vss
xswp inp hp phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xswn inn hn phi1 phi1b phi2 phi2b vdd vss nsh_bootstrap
xchp hp vss cap_cmim w=44.7u l=44.7u
xchn hn vss cap_cmim w=44.7u l=44.7u
xbfp hp outp vdd vss vb nsh_follower
xbfn hn outn vdd vss vb nsh_follower
cwhp hp vss 5f
cwhn hn vss 5f
.ends nsh_core
""",
    "nsh_bootstrap": """.subckt nsh_bootstrap vin vout phi1 phi1b phi2 phi2b vdd vss
xm1   vout g    vin  vss sg13_lv_nmos w=14u l=0.13u ng=2
cwg   g    vss 5f
cwct  ct   vss 3f
cwcb  cb   vss 3f
.ends nsh_bootstrap
""",
    "nsh_follower": """.subckt nsh_follower in out vdd vss vb
xmsf  vss  in   out  out sg13_lv_pmos w=270u l=0.5u ng=54
cwout out  vss 6f
.ends nsh_follower
""",
}


def _core_tree(tmp_path, edit=lambda name, text: text):
    (tmp_path / "ip").mkdir(parents=True)
    (tmp_path / "benches").mkdir(parents=True)
    for name, text in CORE_CELLS.items():
        (tmp_path / "ip" / f"{name}.sp").write_text(edit(name, text))
    for name in ("tb_noshold.sp", "core_wireloads.sp"):
        (tmp_path / "benches" / name).write_text((ng.ROOT / "benches" / name).read_text())
    return tmp_path


def _no_wireloads(name, text):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("cw"))


def test_wireloads_counted_once(tmp_path):
    """While ip/ holds the estimates the tester adds nothing; once they are gone it adds
    benches/core_wireloads.sp, whose capacitors are the very ones ip/ held."""
    with_ip = trim.schematic_wireloads(_core_tree(tmp_path / "a"))
    without = trim.schematic_wireloads(_core_tree(tmp_path / "b", _no_wireloads))
    print(f"ip/ with estimates: {with_ip}; without: {without}")
    assert with_ip == ()
    assert without == (trim.CORE_WIRELOADS,)


@pytest.mark.parametrize("edit", [
    lambda name, text: text.replace("cwout out  vss 6f\n", ""),          # one estimate removed
    lambda name, text: text.replace("cwg   g    vss 5f", "cwg   g    vss 7f"),   # another value
], ids=["part", "value"])
def test_wireloads_half_removed_are_refused(tmp_path, edit):
    with pytest.raises(trim.SetupError, match="differ"):
        trim.schematic_wireloads(_core_tree(tmp_path, edit))


def test_wireloads_of_this_tree():
    """The tree as it stands: ip/ holds all of the estimates or none of them."""
    extra = trim.schematic_wireloads()
    print(f"tester's extra body files: {extra}")
    assert extra in ((), (trim.CORE_WIRELOADS,))


def test_tester_deck_takes_the_wireloads(tmp_path, monkeypatch):
    asked = {}

    def deck(*a, **k):
        asked.update(k)
        return ""

    monkeypatch.setattr(trim, "_own_header", lambda folder, process, seed: (tmp_path / "h", tmp_path / "c"))
    monkeypatch.setattr(trim, "schematic_wireloads", lambda: (trim.CORE_WIRELOADS,))
    monkeypatch.setattr(ng, "deck", deck)
    monkeypatch.setattr(ng, "Session", lambda *a, **k: FakeSession(FakePart(native_mv=2.0)))
    assert trim.tester(tmp_path / "code.txt", "tt", None, tmp_path) == 0
    assert asked.get("extra") == (trim.CORE_WIRELOADS,)


def test_tester_refuses_half_removed_wireloads(tmp_path, monkeypatch):
    def refuse():
        raise trim.SetupError("ip/ holds estimated wire loads of the core that differ")

    monkeypatch.setattr(trim, "_own_header", lambda folder, process, seed: (tmp_path / "h", tmp_path / "c"))
    monkeypatch.setattr(trim, "schematic_wireloads", refuse)
    out = tmp_path / "code.txt"
    out.write_text("7\n")
    assert trim.tester(out, "tt", None, tmp_path) == 3
    assert not out.exists()
