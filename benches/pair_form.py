import math
import os
import re
import sys

import numpy as np

from meas import noise, oplog, raw

FORMS = ("sch", "n16p1", "s16p1", "n16p0", "s16p0")
FINGERS = {"sch": 1, "n16p1": 1, "s16p1": 16, "n16p0": 1, "s16p0": 16}
F_C = 10e6              # capacitances read here
F_WHITE = 1e9           # gamma read here, as the model bench does
F_MID = 100e6           # and here, below the gate resistance's share


def fail(msg):
    sys.exit(f"pair_form: {msg}")


def printed(path):
    """The values of one 'print a b c > file' line, in order."""
    try:
        text = open(path).read()
    except OSError as exc:
        fail(f"cannot read {path}: {exc}")
    found = re.findall(r"=\s*(\S+)", text)
    if not found:
        fail(f"{path} holds no value")
    return [float(v.rstrip(",")) for v in found]


def at(plot, name, f):
    k = int(np.argmin(np.abs(plot.scale.real - f)))
    if not math.isclose(plot.scale.real[k], f, rel_tol=1e-3):
        fail(f"no point at {f:g} Hz")
    return complex(plot[name][k])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("pair_form", folder)
    temp = float(os.environ["SIGNOFF_TEMP"])
    kt = noise.K_B * (temp + noise.T0)
    x_trk, y_trk, tail_trk = printed(os.path.join(folder, "pair_form_track.txt"))
    print(f"x_trk = {x_trk:.4f}")
    print(f"vgs = {x_trk - tail_trk:.4f}")
    print(f"vds = {y_trk - tail_trk:.4f}")
    ac = {t: raw.find(os.path.join(folder, f"pair_form_ac_{t}.raw"), "ac") for t in "gdsb"}

    def y(form, out, drive, f):
        # current into terminal out for 1 V on terminal drive
        return at(ac[drive], f"v(i{out}{form})", f)

    w = 2 * math.pi * F_C
    for form in FORMS:
        ids, rg, sid, cfr, cgsol, cgdol = printed(os.path.join(folder, f"pair_form_{form}.txt"))
        n = FINGERS[form]
        gm = y(form, "d", "g", 1e3).real
        gds = y(form, "d", "d", 1e3).real
        cgs = -y(form, "g", "s", F_C).imag / w
        cgd = -y(form, "g", "d", F_C).imag / w
        cgb = -y(form, "g", "b", F_C).imag / w
        cdb = -y(form, "d", "b", F_C).imag / w
        cgg = y(form, "g", "g", F_C).imag / w
        zin = 1 / y(form, "g", "g", F_WHITE)
        spec = raw.find(os.path.join(folder, f"pair_form_noise_{form}.raw"), "noise spectral")
        s_id = np.abs(spec["onoise_spectrum"]) ** 2
        f = spec.scale.real
        s_hi = float(np.exp(np.interp(np.log(F_WHITE), np.log(f), np.log(s_id))))
        s_mid = float(np.exp(np.interp(np.log(F_MID), np.log(f), np.log(s_id))))
        if not (gm > 0 and cgs > 0 and cgd > 0):
            fail(f"{form}: gm {gm:.4g} S, Cgs {cgs:.4g} F or Cgd {cgd:.4g} F is not positive")
        print(f"{form}_id_ua = {ids * n * 1e6:.2f}")
        print(f"{form}_gm_ms = {gm * 1e3:.4f}")
        print(f"{form}_gds_us = {gds * 1e6:.3f}")
        print(f"{form}_cgs_ff = {cgs * 1e15:.2f}")
        print(f"{form}_cgd_ff = {cgd * 1e15:.2f}")
        print(f"{form}_cgb_ff = {cgb * 1e15:.2f}")
        print(f"{form}_cgg_ff = {cgg * 1e15:.2f}")
        print(f"{form}_cdb_ff = {cdb * 1e15:.2f}")
        # the model's own overlap-and-fringe figures and gate resistance, whole form
        print(f"{form}_cgsol_ff = {cgsol * n * 1e15:.2f}")
        print(f"{form}_cgdol_ff = {cgdol * n * 1e15:.2f}")
        print(f"{form}_cfr_finger_af = {cfr * 1e18:.2f}")
        print(f"{form}_rg_ohm = {rg / n:.3f}")
        print(f"{form}_zin_re_1g_ohm = {zin.real:.3f}")
        # channel noise alone (the model's sid) and as read at the drain, gate held
        print(f"{form}_gamma_channel = {sid * n / (4 * kt * gm):.4f}")
        print(f"{form}_gamma_100m = {s_mid / (4 * kt * gm):.4f}")
        print(f"{form}_gamma = {s_hi / (4 * kt * gm):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, KeyError, ValueError) as exc:
        fail(str(exc))
