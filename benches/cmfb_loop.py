import os
import sys

import numpy as np

from meas import loop, oplog, raw

CASES = {"rest": 0.0, "fsp": 1.0, "fsn": -1.0}


def one(folder, case, target):
    op = raw.find(os.path.join(folder, f"cmfb_loop_{case}_op.raw"), "op")
    x_cm = float(np.real(op["v(xp)"][0] + op["v(xn)"][0]) / 2)
    x_track = float(np.real(op["v(xtp)"][0] + op["v(xtn)"][0]) / 2)
    vod = float(np.real(op["v(outp)"][0] - op["v(outn)"][0]))
    out_cm = float(np.real(op["v(outp)"][0] + op["v(outn)"][0]) / 2)
    print(f"x_cm_{case} = {x_cm:.4f}")
    print(f"vod_{case} = {vod:.4f}")
    print(f"out_cm_{case} = {out_cm:.4f}")
    if abs(x_cm - x_track) > 0.050:
        sys.exit(f"cmfb_loop: {case}: X common mode {x_cm:.3f} V is off its track value "
                 f"{x_track:.3f} V by more than 50 mV")
    if abs(vod - target) > 0.020:
        sys.exit(f"cmfb_loop: {case}: vod = {vod:+.3f} V, not its target {target:+.1f} V")
    run_v = raw.find(os.path.join(folder, f"cmfb_loop_{case}_v.raw"), "ac")
    run_i = raw.find(os.path.join(folder, f"cmfb_loop_{case}_i.raw"), "ac")
    f = np.real(run_v.scale)
    if len(f) != len(run_i.scale) or not np.allclose(f, np.real(run_i.scale)):
        sys.exit(f"cmfb_loop: {case}: the two AC runs have different frequency grids")
    T = loop.tian_pair(run_v["v(oap)"], run_v["v(oan)"],
                       run_i["i(vtianp)"], run_i["i(vtiann)"], mode="cm")
    pm, fu = loop.phase_margin(f, T)
    print(f"t0_db_{case} = {20 * np.log10(np.abs(T[0])):.2f}")
    print(f"ugf_mhz_{case} = {fu / 1e6:.2f}")
    print(f"pm_{case}_deg = {pm:.2f}")
    return pm


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("cmfb_loop", folder)
    pm = {case: one(folder, case, target) for case, target in CASES.items()}
    pm_fs = min(pm["fsp"], pm["fsn"])
    print(f"pm_rest_deg = {pm['rest']:.2f}")
    print(f"pm_fs_deg = {pm_fs:.2f}")
    print(f"pm_deg = {min(pm['rest'], pm_fs):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, loop.LoopError, KeyError, ValueError) as exc:
        sys.exit(f"cmfb_loop: {exc}")
