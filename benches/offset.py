import os
import sys

import numpy as np

from holds import HoldError, held_outputs, start_state
from meas import raw, wave

TCLK = 25e-9
SAMPLES = (62.55e-9, 87.55e-9)  # CLK falling edges that are read


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "offset.raw"), "transient")
    if not start_state(tran, vdd, "offset"):
        sys.exit("offset: the run did not start from the track state")
    t = tran.scale
    x_diff = tran["v(xth.xp)"] - tran["v(xth.xn)"]
    try:
        edges, held = held_outputs(tran, vdd, dvdd, SAMPLES, TCLK)
    except HoldError as error:
        sys.exit(f"offset: {error}")
    x_track = [wave.value_at(t, x_diff, edge) for edge in edges]
    print(f"offset_spread_mv = {(held[1] - held[0]) * 1e3:.4f}")
    print(f"x_track_mv = {np.mean(x_track) * 1e3:.4f}")
    print(f"offset_mv = {np.mean(held) * 1e3:.4f}")


if __name__ == "__main__":
    main()
