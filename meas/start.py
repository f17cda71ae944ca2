from __future__ import annotations

from meas import wave

__all__ = ["StartError", "check_start"]

# X's common mode moves 27-42 mV between the DC solution and the clocked circuit (switch
# charge); the wrong state that gmin and source stepping can reach leaves it near 0 V
X_CM_TOL = 0.1
CURRENT_TOL = 0.1
CURRENT_FLOOR = 20e-6


class StartError(ValueError):
    """The transient did not start from the clocked circuit's own track state."""


def check_start(t, vdd, ph1, ph2, x_cm, currents, t_ref):
    """Raise StartError unless the record starts in track as the clocked circuit runs.

    The operating point (the record's first point) must have ph1 high and ph2 low, and
    X's common mode and every supply current must match their values at t_ref, a
    late-track instant some periods later, at which ph1 must also be high and ph2 low:
    X's common mode within X_CM_TOL volts, each current within CURRENT_TOL of its value
    there or within CURRENT_FLOOR amperes. currents maps a name to its waveform.
    Returns the differences found, by name, for the bench to print.
    """
    t, ph1 = wave.as_record(t, ph1)
    ph2 = wave.as_record(t, ph2)[1]
    x_cm = wave.as_record(t, x_cm)[1]
    if not t[0] < t_ref <= t[-1]:
        raise StartError(f"the reference instant {t_ref:g} s lies outside the record")
    for when, label in ((t[0], "operating point"), (t_ref, f"reference instant {t_ref * 1e9:.2f} ns")):
        high, low = wave.value_at(t, ph1, when), wave.value_at(t, ph2, when)
        if high < 0.9 * vdd or low > 0.1 * vdd:
            raise StartError(f"not in track at the {label}: ph1 {high:.3f} V, ph2 {low:.3f} V")
    found = {"x_cm": x_cm[0] - wave.value_at(t, x_cm, t_ref)}
    if abs(found["x_cm"]) > X_CM_TOL:
        raise StartError(f"X's common mode starts at {x_cm[0]:.3f} V, "
                         f"{found['x_cm'] * 1e3:+.1f} mV from its track value at {t_ref * 1e9:.2f} ns")
    for name, current in currents.items():
        current = wave.as_record(t, current)[1]
        later = wave.value_at(t, current, t_ref)
        found[name] = current[0] - later
        if abs(found[name]) > max(CURRENT_TOL * abs(later), CURRENT_FLOOR):
            raise StartError(f"{name} starts at {current[0] * 1e3:.4f} mA against "
                             f"{later * 1e3:.4f} mA at {t_ref * 1e9:.2f} ns")
    return found
