"""meas.noise: an RC's integrated ngspice .noise is kT/C (tests/cases/rc_noise.cir)."""
import numpy as np
import pytest

from meas import noise, raw

TEMP_C, C = 85.0, 1e-12   # the deck's .temp and capacitor


def spectrum(d):
    p = raw.find(d / "rc_noise.raw", "noise spectral")
    return p.scale, p["onoise_spectrum"] ** 2   # V/sqrt(Hz) -> V^2/Hz


def test_ktc_value():
    assert noise.ktc(27, 1e-12) == pytest.approx(1.380649e-23 * 300.15 / 1e-12, rel=1e-12)
    assert noise.ktc(TEMP_C, C) == pytest.approx(4.9448e-9, rel=1e-4)


def test_rc_noise_is_ktc(rc_noise):
    f, psd = spectrum(rc_noise)
    v2 = noise.integrate(f, psd)
    assert v2 / noise.ktc(TEMP_C, C) == pytest.approx(1.0, abs=0.02)
    # ngspice's own integral agrees
    tot = raw.find(rc_noise / "rc_noise.raw", "integrated noise")["v(onoise_total)"][0]
    assert v2 == pytest.approx(tot ** 2, rel=0.01)


def test_rc_noise_planted_errors(rc_noise):
    """Each error moves the ratio beyond 2% or is rejected."""
    f, psd = spectrum(rc_noise)
    ref = noise.ktc(TEMP_C, C)
    # factor of 2: in the PSD, in C, or temperature taken in K as if C
    assert abs(noise.integrate(f, 2 * psd) / ref - 1) > 0.02
    assert abs(noise.integrate(f, psd) / noise.ktc(TEMP_C, 2 * C) - 1) > 0.02
    assert abs(noise.integrate(f, psd) / noise.ktc(TEMP_C + 273.15, C) - 1) > 0.02
    # the density (V/sqrt(Hz)) passed unsquared
    assert abs(noise.integrate(f, np.sqrt(psd)) / ref - 1) > 0.02
    # flipped sign: a negative PSD is rejected
    with pytest.raises(ValueError, match="negative"):
        noise.integrate(f, -psd)
    # swapped edges: band limits or the frequency order
    with pytest.raises(ValueError, match="must exceed"):
        noise.integrate(f, psd, fmin=1e9, fmax=1e6)
    with pytest.raises(ValueError, match="rise"):
        noise.integrate(f[::-1], psd)
    # half the band (stopping at the pole) misses by far more than 2%
    assert abs(noise.integrate(f, psd, fmax=159e6) / ref - 1) > 0.02


def test_band_limits_flat_psd():
    f = np.logspace(3, 9, 61)
    psd = np.full_like(f, 2e-18)
    assert noise.integrate(f, psd, 1e4, 2.5e6) == pytest.approx(2e-18 * (2.5e6 - 1e4))
    assert noise.integrate(f, psd) == pytest.approx(2e-18 * (1e9 - 1e3))
    with pytest.raises(ValueError, match="outside"):
        noise.integrate(f, psd, fmin=10)


def test_bad_inputs():
    f = np.logspace(3, 6, 4)
    with pytest.raises(ValueError, match="complex"):
        noise.integrate(f, np.ones(4) * (1 + 1j))
    with pytest.raises(ValueError, match="one length"):
        noise.integrate(f, np.ones(3))
    with pytest.raises(ValueError):
        noise.ktc(-300, 1e-12)
    with pytest.raises(ValueError):
        noise.ktc(27, -1e-12)
