from __future__ import annotations

import numpy as np

K_B = 1.380649e-23  # J/K, exact (SI 2019)
T0 = 273.15         # K at 0 C

__all__ = ["integrate", "ktc", "K_B", "T0"]


# trapezoid: at 20 points a decade it overestimates a first-order roll-off by < 0.5%
def integrate(f, psd, fmin=None, fmax=None):
    """V^2 = trapz(psd, f) over fmin <= f <= fmax (V^2/Hz in, V^2 out).

    f must rise strictly; psd must be real and >= 0 (a density in V/sqrt(Hz), or a
    negative or complex value, is a caller's error). The band edges are taken from the
    points given: a bound between two points is met by linear interpolation of psd.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd)
    if np.iscomplexobj(psd):
        raise ValueError("integrate: psd is complex; pass a real one-sided PSD in V^2/Hz")
    psd = psd.astype(float)
    if f.ndim != 1 or f.shape != psd.shape:
        raise ValueError(f"integrate: f and psd must be 1-D of one length "
                         f"(got {f.shape} and {psd.shape})")
    if len(f) < 2:
        raise ValueError("integrate: need at least two frequency points")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(psd)):
        raise ValueError("integrate: f or psd holds a non-finite value")
    if np.any(np.diff(f) <= 0):
        raise ValueError("integrate: f must rise strictly")
    if np.any(psd < 0):
        raise ValueError("integrate: psd is negative somewhere; a PSD is >= 0 "
                         "(flipped sign?)")
    lo = f[0] if fmin is None else float(fmin)
    hi = f[-1] if fmax is None else float(fmax)
    if lo < f[0] or hi > f[-1]:
        raise ValueError(f"integrate: band {lo:g}..{hi:g} Hz is outside the data "
                         f"{f[0]:g}..{f[-1]:g} Hz")
    if hi <= lo:
        raise ValueError(f"integrate: fmax {hi:g} must exceed fmin {lo:g}")
    inside = (f > lo) & (f < hi)
    ff = np.concatenate(([lo], f[inside], [hi]))
    pp = np.concatenate(([np.interp(lo, f, psd)], psd[inside], [np.interp(hi, f, psd)]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff)))


def ktc(temp_c, c):
    """kT/C in V^2: K_B * (temp_c + 273.15) / c  (c in farads, > 0)."""
    t = float(temp_c) + T0
    if t <= 0:
        raise ValueError(f"ktc: temperature {temp_c} C is below absolute zero")
    if not c > 0:
        raise ValueError(f"ktc: capacitance {c} must be > 0")
    return K_B * t / float(c)
