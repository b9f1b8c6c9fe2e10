"""CPU-minutes of each bench of a sign-off run."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_cpu  # noqa: E402


def _run(tmp_path, files):
    """A run folder: {relative path: (mtime s, text)}."""
    for name, (when, text) in files.items():
        path = tmp_path / "spec" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        os.utime(path, (when, when))
    return tmp_path


def test_spans_and_own_counts(tmp_path):
    run = _run(tmp_path, {
        "sfdr/tt/run.sp": (1000, ""), "sfdr/tt/sfdr.dat": (1240, ""),
        "sfdr/ss_cold/run.sp": (1000, ""), "sfdr/ss_cold/sfdr.dat": (1120, ""),
        "trim/s1/header.spice": (2000, ""), "trim/s1/seed1/offset.log": (2300, ""),
        "trim/s1/command.log": (2600, "note: 8 readings, ngspice CPU 540.0 s (1.5 s a reading)\n"),
        "model/tt/command.log": (10, "cpu_min = 2.5\n"), "model/tt/model_parameters.json": (100, ""),
    })
    rows = bench_cpu.benches(run)
    assert [r[0] for r in rows] == ["trim", "sfdr", "model"], "not the largest first"
    assert rows[0] == ("trim", 1, pytest.approx(10.0), pytest.approx(9.0))
    assert rows[1] == ("sfdr", 2, pytest.approx(6.0), None)
    assert rows[2] == ("model", 1, pytest.approx(1.5), pytest.approx(2.5))


def test_order_either_way(tmp_path):
    run = _run(tmp_path, {"a/r/x": (0, ""), "a/r/y": (60, ""), "b/r/x": (0, ""), "b/r/y": (600, "")})
    assert [r[0] for r in bench_cpu.benches(run)] == ["b", "a"]


@pytest.mark.parametrize("files,words", [
    ({}, "no bench folder"),
    ({"sfdr/tt/run.sp": (0, "")}, "fewer than two files"),
    ({"trim/s1/x": (0, ""), "trim/s1/command.log": (9, "ngspice CPU 1.0 s\nngspice CPU 2.0 s\n")}, "2 CPU figures"),
    ({"trim/s1/x": (0, ""), "trim/s1/command.log": (9, "no figure\n")}, "0 CPU figures"),
], ids=["empty", "one-file", "two-figures", "no-figure"])
def test_garbled_runs_fail(tmp_path, files, words):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_cpu.RunError, match=words):
        bench_cpu.benches(_run(tmp_path, files))


def test_not_a_run_fails(tmp_path):
    assert bench_cpu.main([str(tmp_path)]) == 1
