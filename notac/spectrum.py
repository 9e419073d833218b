"""Spectrum of a coherently sampled sine record (the model's sine records, `make sine`).

The record holds L samples of a sine with exactly J cycles (J and L coprime), so every tone falls
on a bin and no window is needed. From the one-sided power spectrum without DC:
  signal   the power in bin J;
  SNDR     signal over the power in every other bin (1 .. L/2), in dB;
  SFDR     signal over the largest other bin, in dB;
  THD      harmonics 2 to 5 (folded into 0 .. L/2) over the signal, in dB.
"""
import math

import numpy as np


class SpectrumError(ValueError):
    """The record cannot give the figures: too short, not finite, or J not a tone of it."""


def _fold(k, length):
    k %= length
    return length - k if k > length // 2 else k


def sine_metrics(record, cycles):
    """(sndr_db, sfdr_db, thd_db, amplitude) of a coherent record of `cycles` cycles."""
    x = np.asarray(record, dtype=float)
    if x.ndim != 1 or len(x) < 16:
        raise SpectrumError("need a one-dimensional record of at least 16 samples")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("record holds a value that is not finite")
    n = len(x)
    if not (isinstance(cycles, int) and 0 < cycles < n // 2 and math.gcd(cycles, n) == 1):
        raise SpectrumError(f"cycles {cycles!r} must be an integer in 1..{n // 2 - 1}, coprime to {n}")
    spec = np.fft.rfft(x - x.mean())
    p = np.abs(spec) ** 2
    p[0] = 0.0
    if n % 2 == 0:
        p[-1] /= 2.0                       # Nyquist bin counted once
    sig = p[cycles]
    if not sig > 0:
        raise SpectrumError("no power in the signal bin")
    rest = p.copy()
    rest[cycles] = 0.0
    total = rest.sum()
    harm = sum(p[_fold(h * cycles, n)] for h in range(2, 6))
    amp = 2.0 * math.sqrt(sig) / n
    big = rest.max()
    sndr = 10 * math.log10(sig / total) if total > 0 else math.inf
    sfdr = 10 * math.log10(sig / big) if big > 0 else math.inf
    thd = 10 * math.log10(harm / sig) if harm > 0 else -math.inf
    return sndr, sfdr, thd, amp


def power_db(record):
    """One-sided power spectrum in dB relative to the largest bin (DC removed), for plots."""
    x = np.asarray(record, dtype=float)
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    p[0] = 0.0
    return 10 * np.log10(np.maximum(p / p.max(), 1e-30))
