"""SINAD, ENOB and the spectrum of an ADC's codes for a coherent sine.

The record holds N codes of a sine with M cycles in N samples (M and N
coprime, 0 < M < N/2), so the signal falls in bin M alone and no window is
needed. Powers are one-sided: bins 1 .. N/2 - 1 count twice, bin N/2 once,
DC is left out. SINAD = signal power / everything else; ENOB = (SINAD -
1.76 dB) / 6.02 dB. Codes 0..7 (3-bit), or 0..15 with ncodes=16 (4-bit
mode). A record of the wrong length, a non-integer or out-of-range code,
or a bin that is not coherent raises MeasureError.
"""
from math import gcd

import numpy as np

from measure.adcwave import MeasureError

NCODES = 8
NCODES4 = 16


def _record(codes, n, m, ncodes=NCODES):
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or codes.size != n or n < 16:
        raise MeasureError(f"spectrum: {codes.size} codes, the record needs {n}")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise MeasureError("spectrum: codes are not integers")
    if ncodes not in (NCODES, NCODES4):
        raise MeasureError(f"spectrum: {ncodes} codes is neither the 3-bit nor the 4-bit mode")
    if codes.min() < 0 or codes.max() > ncodes - 1:
        raise MeasureError(f"spectrum: code outside 0..{ncodes - 1}")
    if not (0 < m < n / 2) or gcd(int(m), int(n)) != 1:
        raise MeasureError(f"spectrum: {m} cycles in {n} samples is not coherent")
    return codes


def one_sided_power(codes):
    """Power of each bin 0 .. N/2 of the codes (code units squared)."""
    codes = np.asarray(codes, float)
    n = codes.size
    x = np.fft.rfft(codes) / n
    p = np.abs(x) ** 2
    p[1:] *= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0          # the Nyquist bin is not doubled
    return p


def sinad_db(codes, m, ncodes=NCODES):
    """SINAD in dB of N codes holding M sine cycles (bin M)."""
    codes = _record(codes, len(codes), m, ncodes)
    p = one_sided_power(codes)
    sig = p[m]
    rest = float(np.sum(p[1:]) - sig)
    if sig <= 0 or rest <= 0:
        raise MeasureError("spectrum: no signal or no noise: SINAD undefined")
    return 10.0 * np.log10(sig / rest)


def enob(sinad):
    return (sinad - 1.76) / 6.02


def spectrum_dbfs(codes, m, fs, ncodes=NCODES):
    """Rows (freq_hz, dbfs) for bins 0 .. N/2. Full scale is a sine of
    amplitude ncodes/2 codes (4 codes: 0.4 V peak at 100 mV a code; 8 codes
    at 50 mV in 4-bit mode). The codes are taken about mid-scale (3.5 or
    7.5), so bin 0 is the converter's offset."""
    codes = _record(codes, len(codes), m, ncodes)
    full_scale = ncodes / 2
    n = codes.size
    p = one_sided_power(codes - (ncodes - 1) / 2.0)
    amp = np.sqrt(np.where(np.arange(p.size) == 0, p, 2.0 * p))   # DC: its level; others: peak
    if n % 2 == 0:
        amp[-1] = np.sqrt(p[-1])
    with np.errstate(divide="ignore"):
        db = 20.0 * np.log10(amp / full_scale)
    db = np.maximum(db, -300.0)
    freq = np.arange(p.size) * fs / n
    return list(zip(freq, db))
