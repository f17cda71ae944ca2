"""meas.spectrum: a coherent tone with spurs of known level and bin."""
import numpy as np
import pytest

from meas import spectrum

N, S = 64, 15  # 64 samples holding 15 cycles


def tone(spurs=(), n=N, s=S, amp=0.9, dc=0.1, phase=0.3):
    """amp*sin(2 pi s k/n + phase) + dc + sum of (bin, amplitude, phase) spurs."""
    k = np.arange(n)
    x = dc + amp * np.sin(2 * np.pi * s * k / n + phase)
    for b, a, p in spurs:
        x += a * np.cos(2 * np.pi * b * k / n + p)
    return x


def dbc(a, amp=0.9):
    return 20 * np.log10(a / amp)


def test_harmonic_bins():
    # 15*k mod 64, folded: k = 2..9
    assert [spectrum.harmonic_bin(k, S, N) for k in range(2, 10)] == \
        [30, 19, 4, 11, 26, 23, 8, 7]


def test_known_spurs():
    a2, a3 = 0.9 * 10 ** (-72 / 20), 0.9 * 10 ** (-80 / 20)
    r = spectrum.sfdr(tone([(30, a2, 1.0), (19, a3, 2.0)]), S)
    assert r["hd2_dbc"] == pytest.approx(-72, abs=0.1)
    assert r["hd3_dbc"] == pytest.approx(-80, abs=0.1)
    assert r["sfdr_db"] == pytest.approx(72, abs=0.1)
    assert (r["worst_bin"], r["worst_order"]) == (30, 2)


@pytest.mark.parametrize("l2,l3,want", [(-70, -75, (30, 2)), (-75, -70, (19, 3))])
def test_worst_spur_both_orders(l2, l3, want):
    x = tone([(30, 0.9 * 10 ** (l2 / 20), 0), (19, 0.9 * 10 ** (l3 / 20), 0)])
    r = spectrum.sfdr(x, S)
    assert (r["worst_bin"], r["worst_order"]) == want
    assert r["sfdr_db"] == pytest.approx(70, abs=0.1)


def test_non_harmonic_spur_and_nyquist_bin():
    # bin 1 is no harmonic of order <= 9: order 0; bin 32 (Nyquist) is read at its level
    r = spectrum.sfdr(tone([(1, 0.9e-3, 0)]), S)
    assert (r["worst_bin"], r["worst_order"]) == (1, 0)
    assert r["sfdr_db"] == pytest.approx(60, abs=0.1)
    r = spectrum.sfdr(tone([(32, 0.9e-3, 0)]), S)
    assert r["worst_bin"] == 32 and r["sfdr_db"] == pytest.approx(60, abs=0.1)


def test_dc_is_not_a_spur():
    r = spectrum.sfdr(tone([(30, 0.9e-4, 0)], dc=0.8), S)
    assert r["worst_bin"] == 30 and r["sfdr_db"] == pytest.approx(80, abs=0.1)


def test_planted_errors():
    base = spectrum.sfdr(tone([(30, 0.9e-3, 0)]), S)
    # factor of 2 in the spur (or in the code's scaling of one bin): 6 dB off
    r = spectrum.sfdr(tone([(30, 1.8e-3, 0)]), S)
    assert abs(r["sfdr_db"] - base["sfdr_db"]) > 0.1
    assert abs(r["hd2_dbc"] - base["hd2_dbc"]) == pytest.approx(6.02, abs=0.01)
    # flipped sign of the tone's frequency: the mirror bin N - s is refused, not folded
    with pytest.raises(ValueError, match="cycles"):
        spectrum.sfdr(tone(), N - S)
    # a swapped edge, i.e. cycles off by one, or a non-coherent record
    with pytest.raises(ValueError, match="gcd"):
        spectrum.sfdr(tone(), S + 1)
    with pytest.raises(ValueError, match="no tone"):
        spectrum.sfdr(tone(), S + 2)
    with pytest.raises(ValueError, match="integer"):
        spectrum.sfdr(tone(), 15.5)
    # a sign flip of a spur or of the whole record changes no power: invariant
    r = spectrum.sfdr(-tone([(30, -0.9e-3, 0)]), S)
    assert r["sfdr_db"] == pytest.approx(base["sfdr_db"], abs=1e-9)


def test_leakage_of_non_coherent_tone_is_visible():
    """15.2 cycles in 64 samples: the rectangular window leaks and SFDR collapses."""
    k = np.arange(N)
    x = np.sin(2 * np.pi * 15.2 * k / N)
    assert spectrum.sfdr(x, S)["sfdr_db"] < 30
