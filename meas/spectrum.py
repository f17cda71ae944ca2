from __future__ import annotations

import math

import numpy as np

__all__ = ["sfdr", "harmonic_bin", "bin_powers"]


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


def sfdr(samples, cycles, max_order=9):
    """SFDR and harmonic distortion of N coherent samples holding `cycles` periods.

    Returns dict(sfdr_db, hd2_dbc, hd3_dbc, worst_bin, worst_order); harmonics fold into
    the first Nyquist zone, and worst_order is 0 when no harmonic lands on the worst
    bin. Rejects non-coherent set-ups: cycles must be an integer with
    0 < cycles < N/2 and gcd(cycles, N) = 1 (a cycles of N - s, the tone's mirror, is
    refused, not folded).
    """
    x = np.asarray(samples)
    if np.iscomplexobj(x):
        raise ValueError("sfdr: samples must be real")
    x = x.astype(float)
    n = len(x)
    if x.ndim != 1 or n < 8:
        raise ValueError(f"sfdr: need a 1-D record of at least 8 samples (got {x.shape})")
    if not np.all(np.isfinite(x)):
        raise ValueError("sfdr: samples hold a non-finite value")
    if int(cycles) != cycles:
        raise ValueError(f"sfdr: cycles {cycles} must be an integer (coherent sampling)")
    s = int(cycles)
    if not 0 < s < n / 2:
        raise ValueError(f"sfdr: cycles {s} must lie in 1..{(n - 1) // 2} for {n} samples")
    if math.gcd(s, n) != 1:
        raise ValueError(f"sfdr: gcd(cycles={s}, N={n}) != 1: harmonics would share bins")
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
