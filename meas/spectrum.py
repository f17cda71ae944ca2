"""Coherent FFT of a sampled tone: SFDR, HD2, HD3.

N samples hold exactly `cycles` periods of the tone (coherent sampling, rectangular
window, gcd(cycles, N) = 1 so each harmonic lands on its own bin), e.g. N = 64, 15.

    X_k = sum_n x_n exp(-j 2 pi k n / N),   A_k = 2 |X_k| / N  (0 < k < N/2),
                                            A_{N/2} = |X_{N/2}| / N
    P_k = A_k^2 / 2                          (power of the tone in bin k)

    signal bin  s = cycles
    SFDR        = 10 log10( P_s / max_{k != 0, s} P_k )   (every bin but DC)
    HD_m  [dBc] = 10 log10( P_{b(m)} / P_s ),   b(m) = fold(m * s mod N)
    fold(b)     = b if b <= N/2 else N - b      (aliasing into the first Nyquist zone)

The worst spur's order is the smallest m in 2..max_order with b(m) = worst bin;
0 when no harmonic up to max_order lands there.
"""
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

    Returns dict(sfdr_db, hd2_dbc, hd3_dbc, worst_bin, worst_order) as defined in the
    module docstring. Rejects non-coherent set-ups: cycles must be an integer with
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
