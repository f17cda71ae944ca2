"""Loop stability: phase margin of a return ratio, and Tian's two-injection probe.

Return ratio T (Bode): break the loop, drive its input with 1, and T = -(what returns).
For negative feedback T(0) = +A0, phase ~0 deg at low frequency, and

    |T(f_u)| = 1,        PM = 180 deg + arg T(f_u)   (arg unwrapped from ~0 at f[0])

Tian's probe (Tian, Visvanathan, Hantgan, Kundert, "Striving for small-signal
stability", IEEE Circuits & Devices 2001; Middlebrook's general result). Cut the loop's
wire once; A is the side that drives (a stage's output), B the side that is driven
(the next stage's input). Put into the cut

    Vtian  B  A  DC 0  AC {vac}      * V(B) - V(A) = vac; i(Vtian) flows B -> A inside it
    Itian  0  A  DC 0  AC {iac}      * drives iac into node A

and run .ac twice (both with the same operating point; the probe is DC-transparent):

    run V (voltage injection): vac = 1, iac = 0  -> record v_a  = V(A)
    run I (current injection): vac = 0, iac = 1  -> record i_pr = i(Vtian)

With the rest of the circuit a linear 2x2 admittance Y seen at (A, B) and ground,
i_into_network = Y [V(A), V(B)]^T:

    T_v = -V(A)/V(B) (run V),  T_i = i_A/i_B (run I, currents into the network)
    T   = (T_v T_i - 1) / (T_v + T_i + 2)  =  (Y12 - Y21) / (Y11 + Y22 + 2 Y21)

which in the two recorded quantities is

    T = (i_pr - v_a) / (1 + v_a - i_pr).

Fully differential loops: place a probe in each half (VtianP/ItianP at AP, BP and
VtianN/ItianN at AN, BN). For the differential loop drive them in anti-phase
(VtianN AC -vac, ItianN AC -iac); for the common-mode loop in phase (VtianN AC vac,
ItianN AC iac). Then combine the halves with tian_pair(mode='dm' or 'cm'), which uses
v_a = (v_ap -+ v_an)/2 and i_pr = (i_p -+ i_n)/2 (the half-circuit quantities; exact for
a symmetric circuit, the average of the halves otherwise).
"""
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


def tian(v_a, i_pr):
    """T = (i_pr - v_a) / (1 + v_a - i_pr): Tian's return ratio from the probe's two runs.

    v_a:  V(A) in the voltage-injection run (Vtian AC 1, Itian AC 0), complex
    i_pr: i(Vtian) in the current-injection run (Vtian AC 0, Itian AC 1), complex
    Both at unit injection, on one frequency grid (see the module docstring for the
    probe's netlist and the orientation of A, B and the sources).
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
