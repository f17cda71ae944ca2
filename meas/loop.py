from __future__ import annotations

import numpy as np

__all__ = ["phase_margin", "tian", "tian_pair", "LoopError"]


class LoopError(ValueError):
    """A return ratio that has no phase margin to read (flipped sign, no crossing)."""


def phase_margin(f, T):
    """(pm_deg, ugf_hz) of a return ratio T(f) (complex).

    f_u is found where |T| falls through 1 (log-log interpolation between points);
    PM = 180 + arg T(f_u) in degrees, arg unwrapped from f[0] where it must be within
    +-90 deg. When |T| crosses 1 downwards more than once, the crossing with the
    smallest PM is returned (the worst). Raises LoopError when arg T(f[0]) is near
    +-180 deg (a flipped sign: positive feedback, or -T passed), when |T(f[0])| <= 1,
    or when |T| never falls through 1.
    """
    f = np.asarray(f, dtype=float)
    T = np.asarray(T)
    if not np.iscomplexobj(T):
        raise ValueError("phase_margin: T must be complex (magnitude and phase)")
    if f.ndim != 1 or f.shape != T.shape or len(f) < 2:
        raise ValueError("phase_margin: f and T must be 1-D of one length >= 2")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(T)):
        raise ValueError("phase_margin: f or T holds a non-finite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("phase_margin: f must be positive and rise strictly")
    ph = np.degrees(np.unwrap(np.angle(T)))
    if abs(ph[0]) > 90.0:
        raise LoopError(f"phase_margin: arg T at {f[0]:g} Hz is {ph[0]:.1f} deg, not near "
                        f"0: flipped sign (positive feedback, or -T passed)")
    mag = np.abs(T)
    if mag[0] <= 1.0:
        raise LoopError(f"phase_margin: |T| at {f[0]:g} Hz is {mag[0]:.3g} <= 1: "
                        f"no loop gain to cross unity")
    lm = np.log(np.maximum(mag, 1e-300))
    lf = np.log(f)
    down = np.nonzero((lm[:-1] > 0) & (lm[1:] <= 0))[0]
    if len(down) == 0:
        raise LoopError(f"phase_margin: |T| never falls through 1 up to {f[-1]:g} Hz "
                        f"(|T| = {mag[-1]:.3g} there)")
    best = None
    for i in down:
        x = lm[i] / (lm[i] - lm[i + 1])
        fu = float(np.exp(lf[i] + x * (lf[i + 1] - lf[i])))
        pm = float(180.0 + ph[i] + x * (ph[i + 1] - ph[i]))
        if best is None or pm < best[0]:
            best = (pm, fu)
    return best


# Tian, Visvanathan, Hantgan, Kundert, "Striving for small-signal stability",
# IEEE Circuits & Devices 2001
def tian(v_a, i_pr):
    """T = (i_pr - v_a) / (1 + v_a - i_pr): Tian's return ratio from the probe's two runs.

    v_a:  V(A) in the voltage-injection run (Vtian AC 1, Itian AC 0), complex
    i_pr: i(Vtian) in the current-injection run (Vtian AC 0, Itian AC 1), complex
    Both at unit injection, on one frequency grid; A is the driving side of the cut, and
    the probe is Vtian B A (AC vac), Itian 0 A (AC iac).
    """
    v_a = np.asarray(v_a)
    i_pr = np.asarray(i_pr)
    if v_a.shape != i_pr.shape:
        raise ValueError(f"tian: v_a and i_pr differ in shape ({v_a.shape}, {i_pr.shape}); "
                         f"the two runs must share a frequency grid")
    if not (np.iscomplexobj(v_a) and np.iscomplexobj(i_pr)):
        raise ValueError("tian: v_a and i_pr must be complex AC results")
    den = 1.0 + v_a - i_pr
    if np.any(den == 0):
        raise ValueError("tian: 1 + v_a - i_pr is 0 somewhere (an ideal, gain-free loop?)")
    return (i_pr - v_a) / den


def tian_pair(v_ap, v_an, i_p, i_n, mode):
    """Tian's T of a fully differential circuit from a probe in each half.

    mode 'dm': probes driven in anti-phase (N half at -1):
               v_a = (v_ap - v_an)/2, i_pr = (i_p - i_n)/2
    mode 'cm': probes driven in phase:
               v_a = (v_ap + v_an)/2, i_pr = (i_p + i_n)/2
    v_ap, v_an: V(AP), V(AN) of the voltage run; i_p, i_n: i(VtianP), i(VtianN) of the
    current run. Returns T = tian(v_a, i_pr).
    """
    if mode == "dm":
        s = -1.0
    elif mode == "cm":
        s = 1.0
    else:
        raise ValueError(f"tian_pair: mode must be 'dm' or 'cm', not {mode!r}")
    v_a = (np.asarray(v_ap) + s * np.asarray(v_an)) / 2.0
    i_pr = (np.asarray(i_p) + s * np.asarray(i_n)) / 2.0
    return tian(v_a, i_pr)
