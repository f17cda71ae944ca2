import os
import sys

import numpy as np

from meas import oplog, raw

I_TEST = 10e-6
VCM = 1.65


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("ron_sweep", folder)
    dc = raw.find(os.path.join(folder, "ron_sweep.raw"), "dc")
    v = dc["v(inp)"].real
    r_p = (dc["v(inp)"].real - dc["v(xdut.pp)"].real) / I_TEST
    r_n = (dc["v(inn)"].real - dc["v(xdut.pn)"].real) / I_TEST
    if np.any(r_p <= 0) or np.any(r_n <= 0):
        sys.exit("ron_sweep: R_on is not positive somewhere (sign or wiring error)")
    if v.min() > VCM - 0.5 + 1e-6 or v.max() < VCM + 0.5 - 1e-6:
        sys.exit("ron_sweep: the sweep does not span VCM +- 0.5 V")
    r = np.maximum(r_p, r_n)
    print(f"ron_vcm_ohm = {float(np.interp(VCM, v, r)):.3f}")
    print(f"ron_min_ohm = {float(np.minimum(r_p, r_n).min()):.3f}")
    print(f"ron_max_ohm = {float(r.max()):.3f}")
    print(f"ron_flat_pct = {100 * float((r.max() - r.min()) / r.mean()):.2f}")


if __name__ == "__main__":
    main()
