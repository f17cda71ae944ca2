import os
import sys

import numpy as np

from holds import HoldError, clk_edge, read_time, sampling_edge, start_state
from meas import raw, settle, wave

T_SAMPLE = 87.55e-9  # the CLK falling edge whose sample is judged
TCLK = 25e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "settle.raw"), "transient")
    start_state(tran, vdd, "settle")
    t = tran.scale
    vout = tran["v(outp)"] - tran["v(outn)"]

    # the hold edge as the user gives it: CLK's fall at the pin
    try:
        t0 = clk_edge(tran, dvdd, T_SAMPLE, "fall", TCLK / 4)
        edge = sampling_edge(tran, vdd, t0, TCLK / 4)
        t_read = read_time(tran, vdd, dvdd, edge, TCLK)
    except HoldError as error:
        sys.exit(f"settle: {error}")
    rises = wave.crossings(t, tran["v(xth.ph2)"], vdd / 2, "rise")
    rises = rises[(rises > edge) & (rises < edge + TCLK / 2)]
    if len(rises) != 1:
        sys.exit("settle: no single ph2 rise in the half period after the judged sampling edge")
    t_ph2 = rises[0]
    if np.any(wave.crossings(t, tran["v(xth.ph2)"], vdd / 2, "fall") > t_ph2):
        sys.exit("settle: ph2 fell again after the judged sample, so the hold was not held (TRK latch)")
    final = vout[-1]
    if abs(final - 1.0) > 0.05:
        sys.exit(f"settle: the held output ends at {final:.4f} V, not near +1 V: the circuit did not hold the step")
    t_s = settle.settling_time(t, vout, t0, final, 1e-3)

    # error left when the next stage reads the sample: CLK's rise (the hold runs on here,
    # as TRK fell, so the output is the one a normal hold shows then)
    read_err = wave.value_at(t, vout, t_read) - final

    # slew: largest slope over 0.1 ns steps after ph2's rise
    grid = np.arange(t_ph2, t_ph2 + 8e-9, 0.1e-9)
    slope = np.max(np.abs(np.diff(wave.value_at(t, vout, grid)))) / 0.1

    # final tau from the exponential tail
    err = np.abs(vout - final)
    tail = (t > t_ph2) & (err < 20e-3) & (err > 2e-3)
    first_in = t[tail][0] if tail.any() else None
    tail &= t >= (first_in if first_in is not None else t_ph2)
    if tail.sum() > 5:
        k, _ = np.polyfit(t[tail], np.log(err[tail]), 1)
        print(f"tau_final_ns = {-1e9 / k:.4f}")
    out_cm = wave.value_at(t, (tran["v(outp)"] + tran["v(outn)"]) / 2, t_read)
    x_cm = wave.value_at(t, (tran["v(xth.xp)"] + tran["v(xth.xn)"]) / 2, t_read)
    print(f"slew_v_per_ns = {slope:.4f}")
    print(f"out_cm_read = {out_cm:.4f}")
    print(f"x_cm_read = {x_cm:.4f}")
    print(f"v_final = {final:.5f}")
    print(f"t_clk_edge_ns = {(edge - t0) * 1e9:.4f}")
    print(f"t_clk_ph2_ns = {(t_ph2 - t0) * 1e9:.4f}")
    print(f"t_settle_ph2_ns = {(t_s - (t_ph2 - t0)) * 1e9:.4f}")
    print(f"t_settle_ns = {t_s * 1e9:.4f}")
    print(f"t_read_ns = {(t_read - t0) * 1e9:.4f}")
    print(f"read_err_mv = {abs(read_err) * 1e3:.4f}")
    print(f"read_err_signed_mv = {read_err * 1e3:+.4f}")


if __name__ == "__main__":
    main()
