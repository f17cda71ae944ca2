import os
import sys

import numpy as np

from holds import HoldError, clk_edge, held_outputs, start_state
from meas import raw, spectrum, wave

# CYCLES: the deck's default bin (9.375 MHz), the sign-off row's
FIRST, COUNT, CYCLES, TCLK = 112.55e-9, 64, 15, 25e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    # the deck's bin parameter (make sfdr-sweep)
    cycles = float(os.environ.get("SIGNOFF_BIN", CYCLES))
    if cycles != int(cycles):
        sys.exit(f"sfdr: bin {cycles} is not a whole number of cycles")
    cycles = int(cycles)
    tran = raw.find(os.path.join(folder, "sfdr.raw"), "transient")
    start_state(tran, vdd, "sfdr")
    t = tran.scale
    vin = tran["v(inp)"] - tran["v(inn)"]
    try:
        edges, held = held_outputs(tran, vdd, dvdd, FIRST + TCLK * np.arange(COUNT), TCLK)
    except HoldError as error:
        sys.exit(f"sfdr: {error}")
    try:
        found = spectrum.sfdr(held, cycles)
    except ValueError as error:
        sys.exit(f"sfdr: {error}")
    shifts = np.arange(-3e-9, 3e-9, 5e-12)
    misfit = [np.sqrt(np.mean((held - wave.value_at(t, vin, edges - d)) ** 2)) for d in shifts]
    best = int(np.argmin(misfit))
    if best in (0, len(shifts) - 1):
        sys.exit("sfdr: the held samples match the input at no delay within +-3 ns")
    # the track loop's error at X when it is frozen, differential (V_in*w*tau)
    x_edge = wave.value_at(t, tran["v(xth.xp)"] - tran["v(xth.xn)"], edges)
    print(f"bin = {cycles}")
    print(f"f_in_mhz = {cycles / (COUNT * TCLK) * 1e-6:.4f}")
    print(f"amplitude_v = {np.sqrt(2) * np.std(held):.4f}")
    # the instant sampled, from CLK's fall at the pin (the edge the user gives): the
    # held samples against the input at each CLK fall plus a common delay; negative
    # where the held value is the input from before CLK's fall
    try:
        falls = np.array([clk_edge(tran, dvdd, e, "fall", TCLK / 4) for e in edges])
    except HoldError as error:
        sys.exit(f"sfdr: {error}")
    shifts_clk = np.arange(-4e-9, 4e-9, 5e-12)
    misfit_clk = [np.sqrt(np.mean((held - wave.value_at(t, vin, falls + d)) ** 2)) for d in shifts_clk]
    best_clk = int(np.argmin(misfit_clk))
    if best_clk in (0, len(shifts_clk) - 1):
        sys.exit("sfdr: the held samples match the input at no instant within +-4 ns of CLK's fall")
    print(f"aperture_delay_ns = {shifts[best] * 1e9:.3f}")
    print(f"t_aperture_clk_ns = {shifts_clk[best_clk] * 1e9:.3f}")
    print(f"residual_rms_mv = {misfit[best] * 1e3:.4f}")
    print(f"x_edge_pk_mv = {np.max(np.abs(x_edge - np.mean(x_edge))) * 1e3:.3f}")
    print(f"hd2_dbc = {found['hd2_dbc']:.3f}")
    print(f"hd3_dbc = {found['hd3_dbc']:.3f}")
    print(f"worst_bin = {found['worst_bin']}")
    print(f"worst_order = {found['worst_order']}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")


if __name__ == "__main__":
    main()
