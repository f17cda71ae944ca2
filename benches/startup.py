"""Post of the startup bench: t_ready_us.

Per clock period from the end of the ramp (0.2 us): the mean of each block's supply
current and of the output common mode. final = mean of the last four periods. The
circuit is ready at the start of the first period after which every quantity stays
within 5% of its final value (a current also within 2 uA, so that a block that rests
near zero is not judged on noise). A quantity still outside at the end: not ready,
the post fails.
"""
import os
import sys

import numpy as np

from meas import raw, wave

T_RAMP, TCLK = 0.2e-6, 25e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    tran = raw.find(os.path.join(folder, "startup.raw"), "transient")
    t = tran.scale
    series = {"out_cm": (tran["v(outp)"] + tran["v(outn)"]) / 2}
    for block in ("core", "ota", "bias", "clk"):
        series[f"i_{block}"] = -tran[f"i(vdd{block})"]
    ready = T_RAMP
    for name, v in series.items():
        means = wave.period_means(t, v, T_RAMP, TCLK)
        final = np.mean(means[-4:])
        slack = max(0.05 * abs(final), 2e-6 if name.startswith("i_") else 0.0)
        outside = np.nonzero(np.abs(means - final) > slack)[0]
        if len(outside) and outside[-1] >= len(means) - 4:
            sys.exit(f"startup: {name} is still outside 5% of its final value at the end of the run")
        t_in = T_RAMP + (outside[-1] + 1) * TCLK if len(outside) else T_RAMP
        print(f"t_{name}_us = {(t_in - T_RAMP) * 1e6:.4f}")
        print(f"final_{name} = {final:.6g}")
        ready = max(ready, t_in)
    print(f"t_ready_us = {(ready - T_RAMP) * 1e6:.4f}")


if __name__ == "__main__":
    main()
