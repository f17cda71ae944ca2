import os
import sys

import numpy as np

from holds import HoldError, held_outputs, start_state
from meas import raw, spectrum, wave

FIRST, COUNT, CYCLES, TCLK = 112.55e-9, 64, 15, 25e-9


def main():
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    tran = raw.find(os.path.join(folder, "sfdr.raw"), "transient")
    start_state(tran, vdd, "sfdr")
    t = tran.scale
    vin = tran["v(inp)"] - tran["v(inn)"]
    try:
        edges, held = held_outputs(tran, vdd, FIRST + TCLK * np.arange(COUNT), TCLK)
    except HoldError as error:
        sys.exit(f"sfdr: {error}")
    found = spectrum.sfdr(held, CYCLES)
    shifts = np.arange(-3e-9, 3e-9, 5e-12)
    misfit = [np.sqrt(np.mean((held - wave.value_at(t, vin, edges - d)) ** 2)) for d in shifts]
    best = int(np.argmin(misfit))
    if best in (0, len(shifts) - 1):
        sys.exit("sfdr: the held samples match the input at no delay within +-3 ns")
    print(f"amplitude_v = {np.sqrt(2) * np.std(held):.4f}")
    print(f"aperture_delay_ns = {shifts[best] * 1e9:.3f}")
    print(f"residual_rms_mv = {misfit[best] * 1e3:.4f}")
    print(f"hd2_dbc = {found['hd2_dbc']:.3f}")
    print(f"hd3_dbc = {found['hd3_dbc']:.3f}")
    print(f"worst_bin = {found['worst_bin']}")
    print(f"worst_order = {found['worst_order']}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")


if __name__ == "__main__":
    main()
