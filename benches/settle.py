import os
import sys

import numpy as np

from holds import HoldError, read_time, sampling_edge, start_state
from meas import raw, settle, wave

T_SAMPLE = 87.55e-9  # the CLK falling edge whose sample is judged
TCLK = 25e-9


def main():
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    tran = raw.find(os.path.join(folder, "settle.raw"), "transient")
    start_state(tran, vdd, "settle")
    t = tran.scale
    vout = tran["v(outp)"] - tran["v(outn)"]
    rises = wave.crossings(t, tran["v(xth.ph2)"], vdd / 2, "rise")
    # read delay of a normal period (TRK high): the sample before the judged one
    try:
        edge = sampling_edge(tran, vdd, T_SAMPLE, TCLK / 4)
        prev = sampling_edge(tran, vdd, T_SAMPLE - TCLK, TCLK / 4)
        t_read_prev = read_time(tran, vdd, prev, TCLK)
    except HoldError as error:
        sys.exit(f"settle: {error}")
    prev_rise = rises[(rises > prev) & (rises < prev + TCLK / 2)]
    if len(prev_rise) != 1:
        sys.exit("settle: no single ph2 rise in the half period after the normal sampling edge")
    read_delay = t_read_prev - prev_rise[0]
    rises = rises[(rises > edge) & (rises < edge + TCLK / 2)]
    if len(rises) != 1:
        sys.exit("settle: no single ph2 rise in the half period after the judged sampling edge")
    t0 = rises[0]
    if np.any(wave.crossings(t, tran["v(xth.ph2)"], vdd / 2, "fall") > t0):
        sys.exit("settle: ph2 fell again after the judged sample, so the hold was not held (TRK latch)")
    final = vout[-1]
    if abs(final - 1.0) > 0.05:
        sys.exit(f"settle: the held output ends at {final:.4f} V, not near +1 V: the circuit did not hold the step")
    t_s = settle.settling_time(t, vout, t0, final, 1e-3)
    # error left at the time a normal hold is read (holds.py's rule), same ph2 rise
    read_err = wave.value_at(t, vout, t0 + read_delay) - final
    # slew: largest slope over 0.1 ns steps after t0
    grid = np.arange(t0, t0 + 8e-9, 0.1e-9)
    slope = np.max(np.abs(np.diff(wave.value_at(t, vout, grid)))) / 0.1
    # final tau from the exponential tail
    err = np.abs(vout - final)
    tail = (t > t0) & (err < 20e-3) & (err > 2e-3)
    first_in = t[tail][0] if tail.any() else None
    tail &= t >= (first_in if first_in is not None else t0)
    if tail.sum() > 5:
        k, _ = np.polyfit(t[tail], np.log(err[tail]), 1)
        print(f"tau_final_ns = {-1e9 / k:.4f}")
    out_cm = wave.value_at(t, (tran["v(outp)"] + tran["v(outn)"]) / 2, t0 + 11.5e-9)
    x_cm = wave.value_at(t, (tran["v(xth.xp)"] + tran["v(xth.xn)"]) / 2, t0 + 11.5e-9)
    print(f"slew_v_per_ns = {slope:.4f}")
    print(f"out_cm_read = {out_cm:.4f}")
    print(f"x_cm_read = {x_cm:.4f}")
    print(f"v_final = {final:.5f}")
    print(f"t_settle_ns = {t_s * 1e9:.4f}")
    print(f"t_read_ns = {read_delay * 1e9:.4f}")
    print(f"read_err_mv = {abs(read_err) * 1e3:.4f}")
    print(f"read_err_signed_mv = {read_err * 1e3:+.4f}")


if __name__ == "__main__":
    main()
