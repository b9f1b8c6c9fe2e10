"""Spectrum of a coherent record of held samples."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

HARMONICS = tuple(range(2, 10))   # 2..9


def harmonic_bin(k: int, cycles: int, n: int) -> int:
    """Bin of the k-th harmonic, folded into 0..n/2."""
    b = (k * cycles) % n
    return n - b if b > n // 2 else b


@dataclass(frozen=True)
class Spectrum:
    n: int
    cycles: int
    power: np.ndarray                    # V^2 per bin, bins 0..n/2
    fundamental_power: float             # V^2 (A^2/2)
    harmonics: dict                      # k -> (bin, dBc) for k = 2..9
    sfdr_db: float                       # fundamental over the largest other bin, DC excluded
    sndr_db: float                       # fundamental over all other bins, DC excluded
    spur_bin: int                        # the largest other bin
    spur_dbc: float
    spur_harmonic: int | None            # the lowest k in 2..9 on spur_bin, or None

    @property
    def fundamental_bin(self) -> int:
        return self.cycles

    @property
    def fundamental_db(self) -> float:
        """Fundamental power in dB re 1 V^2 (a factor of 2 in amplitude moves it 6.02 dB)."""
        return 10.0 * math.log10(self.fundamental_power)

    def hd_dbc(self, k: int) -> float:
        return self.harmonics[k][1]

    @property
    def fs2_dbc(self) -> float:
        """The fs/2 bin relative to the fundamental. The bin has no mirror, so an alternation
        a(-1)^n of the samples puts its mean square a^2 there, 3 dB under a doubled bin."""
        return _db(float(self.power[self.n // 2]) / self.fundamental_power)


def _db(ratio: float) -> float:
    return 10.0 * math.log10(ratio) if ratio > 0 else -math.inf


def check_record(samples, cycles: int, n: int) -> np.ndarray:
    """The record as a float array, or ValueError if it is not a coherent record of n samples
    (n a power of two, gcd(cycles, n) = 1, so the fundamental and every harmonic fall each on one
    bin)."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 16 or n & (n - 1):
        raise ValueError(f"record length n = {n!r} must be a power of two >= 16")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or not 0 < cycles < n // 2:
        raise ValueError(f"cycles = {cycles!r} must be an integer in 1..{n // 2 - 1}")
    if math.gcd(int(cycles), int(n)) != 1:
        raise ValueError(f"gcd(cycles = {cycles}, n = {n}) != 1: the record is not coherent "
                         "with distinct sample phases")
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1:
        raise ValueError("samples must be a 1-D record")
    if len(x) != n:
        raise ValueError(f"record has {len(x)} samples, expected {n}")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or inf")
    return x


def analyse(samples, cycles: int, n: int) -> Spectrum:
    """FFT without window of a coherent record of n held samples with `cycles` input cycles."""
    x = check_record(samples, cycles, n)

    # one-sided mean square a bin: a sine of amplitude A puts A^2/2 on its bin
    c = np.fft.rfft(x) / n
    p = 2.0 * np.abs(c) ** 2
    p[0] = np.abs(c[0]) ** 2
    p[n // 2] = np.abs(c[n // 2]) ** 2
    pf = float(p[cycles])
    if not pf > 0:
        raise ValueError("no power on the fundamental bin")

    # largest other bin, DC left out
    others = p.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    spur = int(np.argmax(others))

    # harmonics 2 to 9, folded
    harmonics = {}
    for k in HARMONICS:
        b = harmonic_bin(k, cycles, n)
        harmonics[k] = (b, _db(float(p[b]) / pf))
    on_spur = [k for k in HARMONICS if harmonics[k][0] == spur]
    total = float(np.sum(others))

    return Spectrum(
        n=n, cycles=int(cycles), power=p, fundamental_power=pf, harmonics=harmonics,
        sfdr_db=-_db(float(others[spur]) / pf), sndr_db=-_db(total / pf),
        spur_bin=spur, spur_dbc=_db(float(others[spur]) / pf),
        spur_harmonic=on_spur[0] if on_spur else None)
