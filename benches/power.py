import os

import numpy as np

from holds import start_state
from meas import raw, wave

T0, TCLK, PERIODS = 100e-9, 25e-9, 8
BLOCKS = {"core": "vddcore", "ota": "vddota", "bias": "vddbias", "clkgen": "vddclk", "dvdd": "vdvdd"}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "power.raw"), "transient")
    start_state(tran, vdd, "power")
    t = tran.scale
    total = 0.0
    for block, source in BLOCKS.items():
        current = -np.mean(wave.period_means(t, tran[f"i({source})"], T0, TCLK)[:PERIODS])
        volts = dvdd if source == "vdvdd" else vdd
        print(f"i_{block}_ua = {current * 1e6:.3f}")
        print(f"p_{block}_mw = {current * volts * 1e3:.4f}")
        total += current * volts
    print(f"p_mw = {total * 1e3:.4f}")


if __name__ == "__main__":
    main()
