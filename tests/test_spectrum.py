"""Spectrum of records with known spurs."""

import math

import numpy as np
import pytest

from noshold import spectrum

N, CYCLES = 64, 31


def record(amp=0.3, spurs=(), noise=0.0, seed=1):
    """amp sin(theta) + sum(amp 10^(dbc/20) sin(k theta + 0.7 k)) at the 31/64 sample phases."""
    theta = 2.0 * math.pi * CYCLES * np.arange(N) / N
    x = amp * np.sin(theta + 0.3)
    for k, dbc in spurs:
        x += amp * 10 ** (dbc / 20) * np.sin(k * theta + 0.7 * k)
    return x + noise * np.random.default_rng(seed).standard_normal(N)


def test_known_third_harmonic_reads_back():
    s = spectrum.analyse(record(spurs=[(3, -62.0)]), CYCLES, N)
    assert s.hd_dbc(3) == pytest.approx(-62.0, abs=1e-6)
    assert s.sfdr_db == pytest.approx(62.0, abs=1e-6)
    assert s.spur_harmonic == 3 and s.spur_bin == spectrum.harmonic_bin(3, CYCLES, N) == 29
    assert s.fundamental_power == pytest.approx(0.3 ** 2 / 2, rel=1e-9)


def test_factor_of_two_in_amplitude_reads_6db():
    a = spectrum.analyse(record(amp=0.3, spurs=[(3, -62.0)]), CYCLES, N)
    b = spectrum.analyse(record(amp=0.6, spurs=[(3, -62.0)]), CYCLES, N)
    assert b.fundamental_db - a.fundamental_db == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert b.hd_dbc(3) == pytest.approx(a.hd_dbc(3), abs=1e-9)


@pytest.mark.parametrize("hd2, hd3, top", [(-70.0, -65.0, 3), (-65.0, -70.0, 2)])
def test_two_spurs_ranked_in_either_order(hd2, hd3, top):
    s = spectrum.analyse(record(spurs=[(2, hd2), (3, hd3)]), CYCLES, N)
    assert s.spur_harmonic == top
    assert s.sfdr_db == pytest.approx(65.0, abs=1e-6)
    assert s.hd_dbc(2) == pytest.approx(hd2, abs=1e-6)
    assert s.hd_dbc(3) == pytest.approx(hd3, abs=1e-6)


def test_sndr_adds_every_spur_and_the_noise():
    spurs = [(2, -66.0), (3, -60.0), (5, -70.0)]
    s = spectrum.analyse(record(spurs=spurs), CYCLES, N)
    assert s.sndr_db == pytest.approx(-10 * math.log10(sum(10 ** (d / 10) for _, d in spurs)),
                                      abs=1e-6)
    assert s.hd_dbc(5) == pytest.approx(-70.0, abs=1e-6)
    noisy = spectrum.analyse(record(spurs=spurs, noise=1e-3), CYCLES, N)
    assert noisy.sndr_db < s.sndr_db - 1.0


@pytest.mark.parametrize("a", [52e-6, 104e-6])
def test_known_alternation_reads_back_on_the_fs2_bin(a):
    # a(-1)^n has mean square a^2 on the fs/2 bin, against the carrier's amp^2/2
    x = record(spurs=[(3, -66.0)]) + a * (-1.0) ** np.arange(N)
    s = spectrum.analyse(x, CYCLES, N)
    assert s.fs2_dbc == pytest.approx(10 * math.log10(a ** 2 / (0.3 ** 2 / 2)), abs=1e-6)
    assert s.hd_dbc(3) == pytest.approx(-66.0, abs=1e-6)
    assert s.sfdr_db == pytest.approx(66.0, abs=1e-6)


def test_alternation_above_hd3_sets_the_sfdr():
    a = 0.3 / math.sqrt(2) * 10 ** (-60 / 20)
    s = spectrum.analyse(record(spurs=[(3, -66.0)]) + a * (-1.0) ** np.arange(N), CYCLES, N)
    assert s.fs2_dbc == pytest.approx(-60.0, abs=1e-6)
    assert s.spur_bin == N // 2 and s.spur_harmonic is None
    assert s.sfdr_db == pytest.approx(60.0, abs=1e-6)


def test_dc_is_not_a_spur():
    s = spectrum.analyse(record(spurs=[(3, -62.0)]) + 0.05, CYCLES, N)
    assert s.sfdr_db == pytest.approx(62.0, abs=1e-6)


@pytest.mark.parametrize("samples, cycles, n", [
    (np.zeros(63) + 1.0, CYCLES, N),      # truncated record
    (record()[:63], CYCLES, 63),          # not a power of two
    (record(), 32, N),                    # not coherent: gcd(32, 64) != 1
    (np.full(N, np.nan), CYCLES, N),      # no numbers
])
def test_bad_records_fail(samples, cycles, n):
    with pytest.raises(ValueError):
        spectrum.analyse(samples, cycles, n)


def test_truncated_record_of_a_good_sine_fails():
    with pytest.raises(ValueError, match="63 samples"):
        spectrum.analyse(record()[:63], CYCLES, N)
