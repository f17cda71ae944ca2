import os
import sys

import numpy as np

from meas import loop, oplog, raw

X_CM_TOL = 0.050   # V
VOD_MAX = 1.0      # V, the signal range (differential)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("hold_loop", folder)
    op = raw.find(os.path.join(folder, "hold_loop_op.raw"), "op")
    x_cm = float(np.real(op["v(xp)"][0] + op["v(xn)"][0]) / 2)
    x_track = float(np.real(op["v(xtp)"][0] + op["v(xtn)"][0]) / 2)
    vod = float(np.real(op["v(outp)"][0] - op["v(outn)"][0]))
    print(f"x_cm = {x_cm:.4f}")
    print(f"x_track = {x_track:.4f}")
    print(f"vod = {vod:.5f}")
    if abs(x_cm - x_track) > X_CM_TOL:
        sys.exit(f"hold_loop: X common mode {x_cm:.3f} V is {x_cm - x_track:+.3f} V off its "
                 f"track-phase value {x_track:.3f} V (> 50 mV)")
    if abs(vod) > VOD_MAX:
        sys.exit(f"hold_loop: differential output {vod:+.3f} V at the operating point is "
                 f"outside the signal range (+-1 V): the OTA is railed")

    run_v = raw.find(os.path.join(folder, "hold_loop_v.raw"), "ac")
    run_i = raw.find(os.path.join(folder, "hold_loop_i.raw"), "ac")
    f = np.real(run_v.scale)
    if len(f) != len(run_i.scale) or not np.allclose(f, np.real(run_i.scale)):
        sys.exit("hold_loop: the two AC runs have different frequency grids")

    vx = run_v["v(xp)"] - run_v["v(xn)"]
    vo = run_v["v(outp)"] - run_v["v(outn)"]
    beta = float(np.abs(np.interp(np.log(10e6), np.log(f), np.abs(vx / vo))))

    T = loop.tian_pair(run_v["v(oap)"], run_v["v(oan)"],
                       run_i["i(vtianp)"], run_i["i(vtiann)"], mode="dm")
    pm, fu = loop.phase_margin(f, T)
    print(f"beta = {beta:.4f}")
    print(f"t0_db = {20 * np.log10(np.abs(T[0])):.2f}")
    print(f"ugf_mhz = {fu / 1e6:.2f}")
    print(f"pm_deg = {pm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, loop.LoopError, KeyError, ValueError) as exc:
        sys.exit(f"hold_loop: {exc}")
