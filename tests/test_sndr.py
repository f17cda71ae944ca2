import math

import numpy as np
import pytest

from meas import spectrum

N = 4096


def tone(cycles, amp=1.0, phase=0.4, n=N):
    k = np.arange(n)
    return amp * np.sin(2 * np.pi * cycles * k / n + phase)


def test_white_noise_sndr_and_floor():
    # SNDR = (A^2/2)/sigma^2; a white floor of 2 sigma^2/N per bin
    sigma = 1e-3
    rng = np.random.default_rng(7)
    x = tone(1021) + rng.normal(0.0, sigma, N)
    r = spectrum.sndr(x, 1021, full_scale=1.0)
    assert r["sndr_db"] == pytest.approx(10 * math.log10(0.5 / sigma ** 2), abs=0.2)
    floor = 10 * math.log10(2 * sigma ** 2 / N / 0.5)
    assert r["floor_dbfs"] == pytest.approx(floor, abs=0.2)
    assert r["signal_dbfs"] == pytest.approx(0.0, abs=1e-3)


def test_harmonic_counts_in_sndr_not_in_floor():
    s = 2047
    b3 = spectrum.harmonic_bin(3, s, N)
    x = tone(s, amp=0.5) + 0.5 * 10 ** (-60 / 20) * np.cos(2 * np.pi * b3 * np.arange(N) / N)
    r = spectrum.sndr(x, s, full_scale=1.0)
    assert r["sndr_db"] == pytest.approx(60.0, abs=0.01)
    assert r["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert r["floor_dbfs"] < -200


def test_shared_factor_needs_coprime_false():
    # 960 of 4096 is 15 of 64 repeated: refused by default, accepted on request
    x = tone(960) + 1e-4 * np.cos(2 * np.pi * 1920 * np.arange(N) / N)
    with pytest.raises(ValueError):
        spectrum.sndr(x, 960, full_scale=1.0)
    r = spectrum.sndr(x, 960, full_scale=1.0, coprime=False)
    assert r["sndr_db"] == pytest.approx(80.0, abs=0.01)
    f = spectrum.sfdr(x, 960, coprime=False)
    assert f["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert f["worst_order"] == 2


def test_pure_tone_is_refused():
    with pytest.raises(ValueError):
        spectrum.sndr(tone(1021), 1021, full_scale=1.0)
