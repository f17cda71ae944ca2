import os
import sys

import numpy as np

from holds import HoldError, read_time, start_state
from meas import raw, wave

TCLK = 25e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "latch.raw"), "transient")
    start_state(tran, vdd, "latch")
    t = tran.scale
    vin = tran["v(inp)"] - tran["v(inn)"]
    vout = tran["v(outp)"] - tran["v(outn)"]
    edges = wave.crossings(t, tran["v(xth.ph1e)"], vdd / 2, "fall")
    errors = []
    for edge in edges[edges > 100e-9]:
        try:
            when = read_time(tran, vdd, dvdd, edge, TCLK)
        except HoldError:  # a hold cut by the end of the run
            continue
        errors.append(wave.value_at(t, vout, when) - wave.value_at(t, vin, edge))
    if len(errors) < 6:
        sys.exit(f"latch: only {len(errors)} holds ended after 100 ns; the clock generator stopped")
    rises = wave.crossings(t, tran["v(xth.ph1)"], vdd / 2, "rise")
    falls = wave.crossings(t, tran["v(xth.ph1)"], vdd / 2, "fall")
    widths = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
    runts = sum(w < 10e-9 for w in widths)
    print(f"holds_judged = {len(errors)}")
    print(f"ph1_pulses = {len(widths)}")
    print(f"ph1_min_width_ns = {min(widths) * 1e9:.4f}")
    print(f"runt_count = {runts}")
    print(f"latch_err_mv = {np.max(np.abs(errors)) * 1e3:.4f}")


if __name__ == "__main__":
    main()
