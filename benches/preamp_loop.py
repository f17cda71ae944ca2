import math
import os
import sys

import numpy as np

from meas import loop, oplog, raw

# outside it the preamp is off or its tail out of saturation: no phase margin means anything
X_CM_SANE = (1.6, 2.9)


def fail(msg):
    sys.exit(f"preamp_loop: {msg}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("preamp_loop", folder)
    op = raw.find(os.path.join(folder, "preamp_loop_op.raw"), "op")
    x_cm = 0.5 * float(op["v(xp)"][0] + op["v(xn)"][0])
    y_cm = 0.5 * float(op["v(xdut.yp)"][0] + op["v(xdut.yn)"][0])
    tail = float(op["v(xdut.tail)"][0])
    tailm = float(op["v(xdut.tailm)"][0])
    i_core = -float(op["i(vddc)"][0])
    i_rest = -float(op["i(vdd)"][0])

    v = raw.find(os.path.join(folder, "preamp_loop_v.raw"), "ac")
    i = raw.find(os.path.join(folder, "preamp_loop_i.raw"), "ac")
    z = raw.find(os.path.join(folder, "preamp_loop_z.raw"), "ac")
    f = v.scale.real
    if not (np.allclose(f, i.scale.real) and np.allclose(f, z.scale.real)):
        fail("the three AC runs are on different frequency grids")
    T = loop.tian_pair(v["v(xdut.wp)"], v["v(xdut.wn)"], i["i(vtianp)"], i["i(vtiann)"], "dm")
    pm, ugf = loop.phase_margin(f, T)

    zx = np.abs(z["v(xp)"] - z["v(xn)"]) / 2.0
    z0 = zx[0]
    below = np.nonzero(zx < z0 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        fail("X's closed-loop impedance has no -3 dB point in the sweep")
    k = below[0]
    lz = np.log([zx[k - 1], zx[k]])
    lf = np.log([f[k - 1], f[k]])
    f3 = float(np.exp(np.interp(math.log(z0 / math.sqrt(2)), lz[::-1], lf[::-1])))
    tau = 1.0 / (2 * math.pi * f3)

    print(f"x_cm = {x_cm:.4f}")
    print(f"y_cm = {y_cm:.4f}")
    print(f"v_tail = {tail:.4f}")
    print(f"v_tailm = {tailm:.4f}")
    print(f"i_core_ma = {i_core * 1e3:.4f}")
    print(f"i_bias_ota_ma = {i_rest * 1e3:.4f}")
    print(f"t0 = {abs(T[0]):.3f}")
    print(f"g_ms = {1e3 / z0:.4f}")
    print(f"cx_eff_pf = {1e12 * tau / z0:.4f}")
    print(f"ugf_mhz = {ugf / 1e6:.2f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"pm_deg = {pm:.2f}")
    if not X_CM_SANE[0] <= x_cm <= X_CM_SANE[1]:
        fail(f"X's track common mode {x_cm:.3f} V is outside {X_CM_SANE[0]}-{X_CM_SANE[1]} V: "
             f"the preamp is not biased as designed")


if __name__ == "__main__":
    main()
