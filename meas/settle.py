from __future__ import annotations

import numpy as np

from .wave import as_record

__all__ = ["settling_time", "time_in_band", "SettleError"]


class SettleError(ValueError):
    """The waveform does not settle into the band within the record."""


def settling_time(t, v, t0, final, band):
    """Seconds from t0 until v stays within final +- band.

    t rising, v real, band > 0; t0 inside the record. Raises SettleError if v is
    outside the band at the end of the record.
    """
    t, v = as_record(t, v)
    if not band > 0:
        raise ValueError(f"settling_time: band {band} must be > 0")
    if not t[0] <= t0 < t[-1]:
        raise ValueError(f"settling_time: t0 = {t0:g} s is outside the record "
                         f"{t[0]:g}..{t[-1]:g} s")
    # sample the record from t0 on, with v(t0) interpolated
    k = np.searchsorted(t, t0, side="right")
    tt = np.concatenate(([t0], t[k:]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[k:]))
    e = vv - final
    out = np.abs(e) > band
    if out[-1]:
        raise SettleError(f"settling_time: v ends at {vv[-1]:.6g}, outside "
                          f"{final:.6g} +- {band:.3g}: not settled within the record")
    if not out.any():
        return 0.0
    i = int(np.nonzero(out)[0][-1])  # last sample outside; i+1 is inside
    edge = band if e[i] > 0 else -band
    # linear crossing of e = edge between samples i and i+1
    frac = (e[i] - edge) / (e[i] - e[i + 1])
    t_in = tt[i] + frac * (tt[i + 1] - tt[i])
    return float(t_in - t0)


def time_in_band(t, v, t0, ref, band, t_end):
    """Seconds from t0 until v first leaves ref +- band, or t_end - t0 if it stays within
    it up to t_end.

    The complement of settling_time: how long a value once reached is kept. t rising,
    band > 0, t0 < t_end, both inside the record; v(t0) interpolated and the exit found by
    linear interpolation between samples.
    """
    t, v = as_record(t, v)
    if not band > 0:
        raise ValueError(f"time_in_band: band {band} must be > 0")
    if not t[0] <= t0 < t_end <= t[-1]:
        raise ValueError(f"time_in_band: {t0:g}..{t_end:g} s is not an interval inside the "
                         f"record {t[0]:g}..{t[-1]:g} s")
    k0 = np.searchsorted(t, t0, side="right")
    k1 = np.searchsorted(t, t_end, side="left")
    tt = np.concatenate(([t0], t[k0:k1], [t_end]))
    e = np.concatenate(([np.interp(t0, t, v)], v[k0:k1], [np.interp(t_end, t, v)])) - ref
    out = np.abs(e) > band
    if out[0]:
        return 0.0
    if not out.any():
        return float(t_end - t0)
    i = int(np.argmax(out))  # first sample outside; i-1 is inside
    edge = band if e[i] > 0 else -band
    frac = (edge - e[i - 1]) / (e[i] - e[i - 1])
    return float(tt[i - 1] + frac * (tt[i] - tt[i - 1]) - t0)
