"""Post of the sfdr bench: sfdr_db, with HD2, HD3 and the worst spur's order.

The held differential output of each of the 64 samples is read 0.1 ns before ph2
falls (the end of the hold), and the record goes to meas.spectrum.sfdr with 15 cycles.
Also prints the signal amplitude and the error of each held sample against the
differential input at the pins when ph1e fell (rms), in mV.
"""
import os
import sys

import numpy as np

from meas import raw, spectrum, wave

FIRST, COUNT, CYCLES, TCLK = 125e-9, 64, 15, 25e-9


def main():
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    tran = raw.find(os.path.join(folder, "sfdr.raw"), "transient")
    t = tran.scale
    vout = tran["v(outp)"] - tran["v(outn)"]
    vin = tran["v(inp)"] - tran["v(inn)"]
    edges = wave.crossings(t, tran["v(xth.ph1e)"], vdd / 2, "fall")
    ends = wave.crossings(t, tran["v(xth.ph2)"], vdd / 2, "fall")
    held, sampled = [], []
    for k in range(COUNT):
        clk_fall = FIRST + k * TCLK
        edge = edges[np.abs(edges - clk_fall) < TCLK / 4]
        end = ends[(ends > clk_fall) & (ends < clk_fall + TCLK)]
        if len(edge) != 1 or len(end) != 1:
            sys.exit(f"sfdr: sample {k}: the phases did not give one sampling edge and one hold end")
        held.append(wave.value_at(t, vout, end[0] - 0.1e-9))
        sampled.append(wave.value_at(t, vin, edge[0]))
    held, sampled = np.array(held), np.array(sampled)
    found = spectrum.sfdr(held, CYCLES)
    print(f"amplitude_v = {np.sqrt(2) * np.std(held):.4f}")
    print(f"track_err_rms_mv = {np.sqrt(np.mean((held - sampled) ** 2)) * 1e3:.4f}")
    print(f"hd2_dbc = {found['hd2_dbc']:.3f}")
    print(f"hd3_dbc = {found['hd3_dbc']:.3f}")
    print(f"worst_bin = {found['worst_bin']}")
    print(f"worst_order = {found['worst_order']}")
    print(f"sfdr_db = {found['sfdr_db']:.3f}")


if __name__ == "__main__":
    main()
