"""Strict wrdata reader."""

import numpy as np
import pytest

import synth
from noshold.waveform import MeasurementError, read_table


@pytest.fixture
def dat(tmp_path):
    path = tmp_path / "function.dat"
    synth.write_dat(path, synth.sine_record(60e-9, 2.5e6))
    return path


def test_round_trip(dat, tmp_path):
    rec = synth.sine_record(60e-9, 2.5e6)
    got = read_table(dat)
    assert set(got) == {"time", *synth.COLUMNS}
    for k in got:
        assert np.allclose(got[k], rec[k], rtol=1e-9, atol=1e-15)
    vpath = tmp_path / "v.dat"
    synth.write_dat(vpath, rec, vnames=True)                 # v(node) names read the same
    assert np.array_equal(read_table(vpath)["outp"], got["outp"])


def test_truncated_file_fails(dat):
    text = dat.read_text()
    dat.write_text(text[: len(text) - 40])                   # the last row cut short
    with pytest.raises(MeasurementError, match="fields"):
        read_table(dat)


@pytest.mark.parametrize("bad", ["1.0e-9 nan", "1.0e-9 0.3x", "1.0e-9 inf"])
def test_garbled_number_fails(dat, bad):
    lines = dat.read_text().splitlines()
    fields = lines[5].split()
    lines[5] = " ".join([bad.split()[0]] + fields[1:-1] + [bad.split()[1]])
    dat.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_table(dat)


def test_missing_empty_headerless_and_short_files_fail(tmp_path, dat):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("\n\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_table(tmp_path / "empty.dat")
    lines = dat.read_text().splitlines()
    (tmp_path / "nohead.dat").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasurementError, match="header"):
        read_table(tmp_path / "nohead.dat")
    (tmp_path / "one.dat").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(MeasurementError, match="1 data rows"):
        read_table(tmp_path / "one.dat")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "x.dat"
    synth.write_dat(path, synth.sine_record(60e-9, 2.5e6), columns=synth.COLUMNS[:-1])
    with pytest.raises(MeasurementError, match="outn"):
        read_table(path)


def test_time_backwards_fails_and_repeated_time_is_dropped(dat):
    lines = dat.read_text().splitlines()
    repeated = lines[:10] + [lines[9]] + lines[10:]
    dat.write_text("\n".join(repeated) + "\n")
    assert len(read_table(dat)["time"]) == len(lines) - 1
    swapped = lines[:10] + [lines[11], lines[10]] + lines[12:]
    dat.write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasurementError, match="backwards"):
        read_table(dat)
