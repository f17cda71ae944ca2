import os
import sys

import numpy as np

from holds import HoldError, read_time, sampling_edge, start_state
from meas import raw, settle, wave

TCLK = 25e-9
BAND = 1e-3  # the settling band: 0.1% of a 1 V held step
SAMPLES = [137.55e-9 + 25e-9 * j for j in range(8)]  # CLK falling edges that are judged


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "track_hold.raw"), "transient")
    start_state(tran, vdd, "track_hold")
    t = tran.scale
    vin = tran["v(inp)"] - tran["v(inn)"]
    vout = tran["v(outp)"] - tran["v(outn)"]
    errors, inputs, outputs, x_cm, valid = [], [], [], [], []
    for clk_fall in SAMPLES:
        try:
            t_edge = sampling_edge(tran, vdd, clk_fall, TCLK / 4)
            t_read = read_time(tran, vdd, dvdd, t_edge, TCLK)
        except HoldError as error:
            sys.exit(f"track_hold: {error}")
        v_in = wave.value_at(t, vin, t_edge)
        v_out = wave.value_at(t, vout, t_read)
        inputs.append(v_in)
        outputs.append(v_out)
        errors.append(v_out - v_in)
        x_cm.append(wave.value_at(t, (tran["v(xth.xp)"] + tran["v(xth.xn)"]) / 2, t_read))
        # how long after CLK's rise the output keeps the value read there, up to the
        # next CLK fall or the record's end: the next stage's window to take it
        valid.append(settle.time_in_band(t, vout, t_read, v_out, BAND, min(t_read + TCLK / 2, t[-1])))
    errors = np.array(errors)
    gain, offset = np.polyfit(inputs, outputs, 1)
    for v_in, err in zip(inputs, errors):
        print(f"level {v_in:+.4f} V: error {err * 1e3:+.3f} mV")
    print(f"gain_err_pct = {(gain - 1) * 100:.4f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"x_cm_hold = {np.mean(x_cm):.4f}")
    print(f"err_mv = {np.max(np.abs(errors)) * 1e3:.4f}")
    print(f"t_valid_ns = {min(valid) * 1e9:.4f}")


if __name__ == "__main__":
    main()
