from __future__ import annotations

import math

import numpy as np

__all__ = ["sfdr", "sndr", "harmonic_bin", "bin_powers"]


def harmonic_bin(order, cycles, n):
    """Bin of the order-th harmonic after aliasing: fold(order*cycles mod n)."""
    b = (order * cycles) % n
    return n - b if b > n // 2 else b


def bin_powers(samples):
    """P_k = A_k^2/2 for k = 0..N/2 (A_k the tone amplitude in bin k; P_0 = DC^2)."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    a = np.abs(np.fft.rfft(x)) / n
    a[1:(n + 1) // 2] *= 2.0
    p = a * a / 2.0
    p[0] = a[0] ** 2
    return p


def _record(samples, cycles, coprime, max_order, what):
    """(x, N, s) of a checked coherent record (see sfdr)."""
    x = np.asarray(samples)
    if np.iscomplexobj(x):
        raise ValueError(f"{what}: samples must be real")
    x = x.astype(float)
    n = len(x)
    if x.ndim != 1 or n < 8:
        raise ValueError(f"{what}: need a 1-D record of at least 8 samples (got {x.shape})")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{what}: samples hold a non-finite value")
    if int(cycles) != cycles:
        raise ValueError(f"{what}: cycles {cycles} must be an integer (coherent sampling)")
    s = int(cycles)
    if not 0 < s < n / 2:
        raise ValueError(f"{what}: cycles {s} must lie in 1..{(n - 1) // 2} for {n} samples")
    if coprime and math.gcd(s, n) != 1:
        raise ValueError(f"{what}: gcd(cycles={s}, N={n}) != 1: harmonics would share bins")
    bins = [harmonic_bin(m, s, n) for m in range(2, max_order + 1)]
    if not coprime and (len(set(bins)) != len(bins) or s in bins or 0 in bins):
        raise ValueError(f"{what}: harmonics 2..{max_order} of {s} in {n} share bins")
    return x, n, s


def sndr(samples, cycles, full_scale, max_order=9, coprime=True):
    """SNDR and noise floor of N coherent samples holding `cycles` periods.

    Returns dict(sndr_db: the tone's power over that of every other bin but DC,
    floor_dbfs: the mean power of a bin other than DC, the tone and its harmonics, and
    signal_dbfs: the tone's power), the last two against a full-scale sine of peak
    amplitude full_scale (1.0 for 2 Vppd differential).
    """
    x, n, s = _record(samples, cycles, coprime, max_order, "sndr")
    if not full_scale > 0:
        raise ValueError("sndr: full_scale must be positive")
    p = bin_powers(x)
    ps = p[s]
    rest = float(np.sum(p[1:]) - ps)
    if not ps > 0 or ps < 1e-6 * np.sum(p[1:]):
        raise ValueError(f"sndr: no tone in bin {s} (wrong cycles?)")
    if not rest > 0:
        raise ValueError("sndr: the record holds nothing but the tone")
    keep = np.ones(len(p), dtype=bool)
    keep[0] = keep[s] = False
    for m in range(2, max_order + 1):
        keep[harmonic_bin(m, s, n)] = False
    p_fs = full_scale ** 2 / 2.0
    return dict(
        sndr_db=10.0 * math.log10(ps / rest),
        floor_dbfs=10.0 * math.log10(float(np.mean(p[keep])) / p_fs),
        signal_dbfs=10.0 * math.log10(ps / p_fs),
    )


def sfdr(samples, cycles, max_order=9, coprime=True):
    """SFDR and harmonic distortion of N coherent samples holding `cycles` periods.

    Returns dict(sfdr_db, hd2_dbc, hd3_dbc, worst_bin, worst_order); harmonics fold into
    the first Nyquist zone, and worst_order is 0 when no harmonic lands on the worst
    bin. Rejects non-coherent set-ups: cycles must be an integer with
    0 < cycles < N/2 and gcd(cycles, N) = 1 (a cycles of N - s, the tone's mirror, is
    refused, not folded). coprime=False admits a tone that shares a factor with N
    when its harmonics still land on bins of their own.
    """
    x, n, s = _record(samples, cycles, coprime, max_order, "sfdr")
    p = bin_powers(x)
    ps = p[s]
    if not ps > 0 or ps < 1e-6 * np.sum(p[1:]):
        raise ValueError(f"sfdr: no tone in bin {s} (wrong cycles?)")
    spur = p.copy()
    spur[0] = -1.0
    spur[s] = -1.0
    worst = int(np.argmax(spur))
    pw = spur[worst]
    tiny = ps * 1e-30  # an ideal tone: spurs of exactly 0 give a finite, huge SFDR
    order = 0
    for m in range(2, max_order + 1):
        if harmonic_bin(m, s, n) == worst:
            order = m
            break

    def dbc(b):
        return 10.0 * math.log10(max(p[b], tiny) / ps)

    return dict(
        sfdr_db=10.0 * math.log10(ps / max(pw, tiny)),
        hd2_dbc=dbc(harmonic_bin(2, s, n)),
        hd3_dbc=dbc(harmonic_bin(3, s, n)),
        worst_bin=worst,
        worst_order=order,
    )
