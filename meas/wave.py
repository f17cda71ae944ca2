from __future__ import annotations

import numpy as np

__all__ = ["WaveError", "as_record", "crossings", "value_at", "period_means"]


class WaveError(ValueError):
    """The waveform cannot give the time or value asked for."""


def as_record(t, v):
    """t and v as float arrays of one transient record (1-D, same length >= 2, t not falling, v real)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise WaveError("a transient waveform must be real")
    v = v.astype(float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise WaveError("t and v must be 1-D arrays of one length >= 2")
    if np.any(np.diff(t) < 0):
        raise WaveError("t must not fall")
    return t, v


def crossings(t, v, level, edge="both"):
    """Instants where v crosses level (linear interpolation), in time order."""
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"edge is 'rise', 'fall' or 'both', not {edge!r}")
    t, v = as_record(t, v)
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[k + 1]
    if edge == "rise":
        k = k[rising]
    elif edge == "fall":
        k = k[~rising]
    dv = v[k + 1] - v[k]
    frac = (level - v[k]) / np.where(dv == 0, 1.0, dv)
    return t[k] + frac * (t[k + 1] - t[k])


def value_at(t, v, when):
    """v at the instants when (scalar or array), linear between samples."""
    t, v = as_record(t, v)
    when = np.asarray(when, dtype=float)
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise WaveError(f"an instant asked for lies outside the record {t[0]:g}..{t[-1]:g} s")
    found = np.interp(when, t, v)
    return float(found) if found.ndim == 0 else found


def period_means(t, v, t0, period):
    """Mean of v over [t0 + k*period, t0 + (k+1)*period) for each whole period in the record.

    The mean is the trapezoid integral over the period divided by the period, with the
    period's ends interpolated, so an uneven time step does not weight the samples.
    """
    t, v = as_record(t, v)
    if not period > 0:
        raise WaveError("period must be > 0")
    if not t[0] <= t0 < t[-1]:
        raise WaveError(f"t0 = {t0:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    count = int(np.floor((t[-1] - t0) / period + 1e-9))
    if count < 1:
        raise WaveError("the record holds no whole period after t0")
    edges = t0 + period * np.arange(count + 1)
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        means.append(np.trapezoid(vv, tt) / period)
    return np.array(means)
