import os
import sys

import numpy as np

from meas import oplog, raw


def crossing(f, mag, level):
    """First frequency where mag falls through level (log-log interpolation)."""
    idx = np.nonzero((mag[:-1] > level) & (mag[1:] <= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    lf, lm = np.log(f[i:i + 2]), np.log(mag[i:i + 2])
    return float(np.exp(lf[0] + (np.log(level) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("ota_ac", folder)
    op = raw.find(os.path.join(folder, "ota_ac_op.raw"), "op")
    vin_cm = float(np.real(op["v(inp)"][0] + op["v(inn)"][0]) / 2)
    x_track = float(np.real(op["v(xtp)"][0] + op["v(xtn)"][0]) / 2)
    out_cm = float(np.real(op["v(outp)"][0] + op["v(outn)"][0]) / 2)
    vod = float(np.real(op["v(outp)"][0] - op["v(outn)"][0]))
    print(f"vin_cm = {vin_cm:.4f}")
    print(f"x_track = {x_track:.4f}")
    print(f"out_cm = {out_cm:.4f}")
    vos = float(np.real(op["v(inp)"][0] - op["v(inn)"][0]))
    print(f"vod = {vod:.5f}")
    print(f"vos_mv = {vos * 1e3:.4f}")
    shift = float(os.environ.get("SIGNOFF_DVCM", "0"))
    print(f"dvcm = {shift:.4f}")
    if abs(vin_cm - x_track - shift) > 0.050:
        sys.exit(f"ota_ac: input common mode {vin_cm:.3f} V is off X's track value {x_track:.3f} V"
                 f" + {shift:.3f} V")
    if abs(vod) > 1.0:
        sys.exit(f"ota_ac: differential output {vod:+.3f} V is outside the signal range: railed")
    ac = raw.find(os.path.join(folder, "ota_ac.raw"), "ac")
    f = np.real(ac.scale)
    a = np.abs((ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp)"] - ac["v(inn)"]))
    if f[0] > 10.0:
        sys.exit(f"ota_ac: AC starts at {f[0]:g} Hz, not at ~1 Hz")
    fu = crossing(f, a, 1.0)
    f3 = crossing(f, a, a[0] / np.sqrt(2))
    if fu is None or f3 is None:
        sys.exit("ota_ac: the open-loop gain does not cross unity (or its -3 dB point) in range")
    print(f"gain_db = {20 * np.log10(a[0]):.2f}")
    print(f"f3db_khz = {f3 / 1e3:.3f}")
    print(f"ugf_mhz = {fu / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, KeyError, ValueError) as exc:
        sys.exit(f"ota_ac: {exc}")
