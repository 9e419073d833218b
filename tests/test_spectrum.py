"""Tests of notac.spectrum: known answers of a coherent sine record, garbled records raise."""
import math

import numpy as np
import pytest

from notac import spectrum


def _rec(n=1024, j=31, amp=0.5, h2=0.0, h3=0.0):
    k = np.arange(n)
    w = 2 * np.pi * j * k / n
    return amp * np.sin(w) + h2 * np.sin(2 * w) + h3 * np.sin(3 * w) + 0.1


def test_harmonic_known_answer():
    # second harmonic 100 times smaller: SFDR = SNDR = THD = 40 dB
    sndr, sfdr, thd, amp = spectrum.sine_metrics(_rec(h2=0.005), 31)
    assert sndr == pytest.approx(40.0, abs=1e-6)
    assert sfdr == pytest.approx(40.0, abs=1e-6)
    assert thd == pytest.approx(-40.0, abs=1e-6)
    assert amp == pytest.approx(0.5, rel=1e-9)


def test_worst_spur_picked():
    # two harmonics: SFDR from the larger one, whichever it is
    _, sfdr_a, _, _ = spectrum.sine_metrics(_rec(h2=0.005, h3=0.0005), 31)
    _, sfdr_b, _, _ = spectrum.sine_metrics(_rec(h2=0.0005, h3=0.005), 31)
    assert sfdr_a == pytest.approx(40.0, abs=1e-6)
    assert sfdr_b == pytest.approx(40.0, abs=1e-6)


def test_white_noise_sndr():
    rng = np.random.default_rng(1)
    x = _rec() + rng.normal(0, 0.5e-3, 1024)
    sndr, _, _, _ = spectrum.sine_metrics(x, 31)
    # 0.5/sqrt(2) over 0.5 mV: 57.0 dB
    assert sndr == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 0.5e-3), abs=0.5)


@pytest.mark.parametrize("rec, cyc", [([0.0] * 8, 1), (_rec(), 32), (_rec(), 0), (_rec(), 31.0),
                                      (np.append(_rec()[:-1], np.nan), 31)])
def test_rejects(rec, cyc):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_metrics(rec, cyc)
