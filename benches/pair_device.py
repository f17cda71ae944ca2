import math
import os
import sys

from meas import oplog, raw

FORMS = ("d1", "r1p1", "r1p0", "d16", "r16p1", "r16p0", "s16p1", "s16p0")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("pair_device", folder)
    drive = {t: raw.find(os.path.join(folder, f"pair_device_{t}.raw"), "ac") for t in "ds"}
    w = 2 * math.pi * drive["d"].scale.real[0]
    for form in FORMS:
        cgd = -complex(drive["d"][f"v(ig{form})"][0]).imag / w
        cgs = -complex(drive["s"][f"v(ig{form})"][0]).imag / w
        if not (cgd > 0 and cgs > 0):
            sys.exit(f"pair_device: {form}: Cgd {cgd:.4g} F or Cgs {cgs:.4g} F is not positive")
        print(f"{form}_cgs_ff = {cgs * 1e15:.3f}")
        print(f"{form}_cgd_ff = {cgd * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, KeyError, ValueError) as exc:
        sys.exit(f"pair_device: {exc}")
