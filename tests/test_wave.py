"""meas.wave: crossings, values and period means of known waveforms."""
import numpy as np
import pytest

from meas import wave

T = np.linspace(0, 100e-9, 100001)
F = 40e6


def sine(phase=0.0):
    return 1.65 + 1.0 * np.sin(2 * np.pi * F * T + phase)


def test_crossings_both_edges():
    r = wave.crossings(T, sine(), 1.65 + 0.5, "rise")
    f = wave.crossings(T, sine(), 1.65 + 0.5, "fall")
    # sin = 0.5 at 1/12 and 5/12 of the period
    assert np.allclose(r, (np.arange(4) + 1 / 12) / F, atol=1e-13)
    assert np.allclose(f, (np.arange(4) + 5 / 12) / F, atol=1e-13)
    both = wave.crossings(T, sine(), 2.15, "both")
    assert np.allclose(both, np.sort(np.concatenate((r, f))))
    # a swapped edge is caught: the answers differ by a third of a period
    assert np.min(np.abs(r - f)) > 8e-9
    with pytest.raises(ValueError, match="edge"):
        wave.crossings(T, sine(), 2.15, "up")


def test_value_at():
    assert wave.value_at(T, sine(), 6.25e-9) == pytest.approx(2.65, abs=1e-6)
    g = wave.value_at(T, sine(), np.array([0, 12.5e-9]))
    assert np.allclose(g, [1.65, 1.65], atol=1e-6)
    with pytest.raises(ValueError, match="outside"):
        wave.value_at(T, sine(), 101e-9)


@pytest.mark.parametrize("t0", [0.0, 3.3e-9])
def test_period_means(t0):
    # a square wave of 1 mA for 30% of each period plus 0.2 mA: mean 0.5 mA
    v = 0.2e-3 + 1e-3 * (((T - t0) * F) % 1 < 0.3)
    m = wave.period_means(T, v, t0, 1 / F)
    assert len(m) == int((100e-9 - t0) * F)
    assert np.allclose(m, 0.5e-3, rtol=2e-3)
    # a factor of 2 in the period moves the count and, off a whole period, the mean
    assert len(wave.period_means(T, v, t0, 2 / F)) != len(m)
    assert abs(wave.period_means(T, v, t0, 1.5 / F)[0] / 0.5e-3 - 1) > 0.05


def test_period_means_bad():
    with pytest.raises(ValueError, match="no whole period"):
        wave.period_means(T, sine(), 90e-9, 25e-9)
    with pytest.raises(ValueError, match="> 0"):
        wave.period_means(T, sine(), 0, -25e-9)
    with pytest.raises(ValueError, match="fall"):
        wave.crossings(T[::-1], sine(), 1.0)
