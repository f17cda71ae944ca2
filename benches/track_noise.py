"""Post of the track_noise bench: noise_ratio, the noise rows' figure (an estimate).

noise_ratio = v_n^2 / (2kT/Cs) with
    v_n^2 = integral over 10 kHz..100 GHz of S_q(f) * (1 pF/Cs_mim)^2
where S_q is the .noise density of v(q) = dQ_diff/1pF, the differential charge that
reached the X islands through S_FB (see the deck's header), Cs_mim = 4 cap_cmim units
measured at the corner, T = $SIGNOFF_TEMP, and Cs = Cs_mim + the estimated bottom-plate
load (20 fF of cparasitic, also measured at the corner).

Also printed: noise_ratio_conv (S_BY closed: plain auto-zero sampling), noise_ratio_node
(the architecture's node formula v(P) - (1+Cp/Cs) v(X), and its part below 1 GHz),
the share above 1 MHz, each source's share (from ngspice's integrated per-device
contributions), Cs, Cp and X's common mode. Exits non-zero with a reason when X's hold
common mode is off its track value by more than 50 mV, when the technique does not beat
the conventional mode, or when the per-device contributions do not add up to the total.
"""
import math
import os
import re
import sys

import numpy as np

from meas import noise, raw

F1 = 1e6                 # the share above this frequency is printed
F_NODE = 1e9             # the node formula is trusted below this frequency
CQ = 1e-12               # the deck's integrating capacitor

# Source groups for the share report: (label, pattern on ngspice's noise source name).
GROUPS = [
    ("pair", r"xdut\.xpre\.xm1[pn]\."),
    ("tail", r"xdut\.xpre\.xmtc?\."),
    ("r_l", r"xdut\.xpre\.xrl"),
    ("r_fb", r"xdut\.xpre\.xrf"),
    ("s_in", r"xdut\.xsin[pn]\."),
    ("s_fb", r"(xdut\.xsfb[pn]|xsfb[pn])\."),
    ("s_by", r"xdut\.xsby[pn]\."),
    ("s_other", r"xdut\.xs(fl[pn]|ys|or)\."),
    ("source", r"^rs[pn]_"),
    ("cs_esr", r"xdut\.xc[pn]\d"),
    ("ota", r"xota\."),
    ("bias", r"xbias\."),
]


def fail(msg):
    sys.exit(f"track_noise: {msg}")


def density(path):
    plot = raw.find(path, "noise spectral")
    f = plot.scale
    s = np.abs(plot["onoise_spectrum"]) ** 2
    return f, s


def leaf_sources(path):
    """{source: rms volts} of ngspice's integrated noise, leaf generators only."""
    values = {}
    try:
        text = open(path).read()
    except OSError as e:
        fail(f"cannot read {path}: {e}")
    for line in text.splitlines():
        m = re.match(r"\s*(onoise_total\S*(?: [^=]+?)?) = (\S+)\s*$", line)
        if m:
            values[m.group(1).strip()] = float(m.group(2))
    if "onoise_total" not in values:
        fail(f"{path} holds no onoise_total")
    total = values.pop("onoise_total")
    leaves = {}
    for name, v in values.items():
        src = name[len("onoise_total_"):]
        # A device's own total sums its generators: keep the generators only.
        if re.search(r"nsg13_hv_[np]mos$", src) or re.search(r"\.nr1$", src):
            continue
        if re.match(r"^[rR]", src) and not re.search(r"_(thermal|1overf)$", src):
            continue
        leaves[src] = v
    return total, leaves


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    hold = raw.find(os.path.join(folder, "track_noise_hold.raw"), "ac")
    w = 2 * math.pi * hold.scale[0]
    cs_mim = 4 * float(-np.imag(hold["i(vcu)"][0])) / w
    c_bp = float(-np.imag(hold["i(vcb)"][0])) / w
    if not (0.5e-12 < cs_mim < 2e-12) or not (0 < c_bp < 0.1e-12):
        fail(f"Cs {cs_mim:.4g} F or bottom-plate load {c_bp:.4g} F is off its range")
    cs = cs_mim + c_bp
    vxd = hold["v(xp)"][0] - hold["v(xn)"][0]
    vpd = hold["v(xdut.pp)"][0] - hold["v(xdut.pn)"][0]
    cp = float(np.imag(2e-6 / (w * vxd)) - cs_mim * np.real(1 - vpd / vxd))

    op = raw.find(os.path.join(folder, "track_noise_op.raw"), "op")
    x_track = 0.5 * float(op["v(xp)"][0] + op["v(xn)"][0])
    hop = raw.find(os.path.join(folder, "track_noise_hold_op.raw"), "op")
    x_hold = 0.5 * float(hop["v(xp)"][0] + hop["v(xn)"][0])
    ktc2 = 2 * noise.ktc(temp, cs)

    f, s = density(os.path.join(folder, "track_noise_nr.raw"))
    scale = (CQ / cs_mim) ** 2
    v2 = noise.integrate(f, s * scale)
    v2_hi = noise.integrate(f, s * scale, fmin=F1)
    ratio = v2 / ktc2

    fc, sc = density(os.path.join(folder, "track_noise_conv.raw"))
    ratio_conv = noise.integrate(fc, sc * scale) / ktc2

    fn, sn = density(os.path.join(folder, "track_noise_node.raw"))
    ratio_node = noise.integrate(fn, sn) / ktc2
    ratio_node_1g = noise.integrate(fn, sn, fmax=F_NODE) / ktc2
    ratio_1g = noise.integrate(f, s * scale, fmax=F_NODE) / ktc2

    total, leaves = leaf_sources(os.path.join(folder, "track_noise_nr_sources.txt"))
    tot2 = total ** 2
    if not math.isclose(sum(v * v for v in leaves.values()), tot2, rel_tol=0.02):
        fail("the per-source contributions do not add up to the total")
    v2_ng = noise.integrate(f, s)
    if not math.isclose(v2_ng, tot2, rel_tol=0.05):
        fail(f"ngspice's integrated total {tot2:.4g} V2 and the integrated density "
             f"{v2_ng:.4g} V2 differ")
    shares = {g: 0.0 for g, _ in GROUPS}
    rest = 0.0
    for src, v in leaves.items():
        for g, pat in GROUPS:
            if re.search(pat, src):
                shares[g] += v * v / tot2
                break
        else:
            rest += v * v / tot2
    flicker = sum(v * v for k, v in leaves.items() if re.search(r"flicker|1/f|1overf", k)) / tot2

    print(f"cs_ff = {cs_mim * 1e15:.2f}")
    print(f"cs_bp_ff = {c_bp * 1e15:.2f}")
    print(f"cp_ff = {cp * 1e15:.2f}")
    print(f"x_cm = {x_track:.4f}")
    print(f"x_cm_hold = {x_hold:.4f}")
    for g, _ in GROUPS:
        print(f"share_{g} = {shares[g]:.4f}")
    print(f"share_other = {rest:.4f}")
    print(f"share_flicker = {flicker:.4f}")
    print(f"share_above_1mhz = {v2_hi / v2:.4f}")
    print(f"vn_track_uv = {math.sqrt(v2) * 1e6:.2f}")
    print(f"noise_ratio_node = {ratio_node:.4f}")
    print(f"noise_ratio_node_1g = {ratio_node_1g:.4f}")
    print(f"noise_ratio_1g = {ratio_1g:.4f}")
    print(f"noise_ratio_conv = {ratio_conv:.4f}")
    print(f"noise_ratio = {ratio:.4f}")
    if abs(x_hold - x_track) > 0.05:
        fail(f"X's hold common mode {x_hold:.3f} V is off its track value {x_track:.3f} V "
             f"by more than 50 mV")
    if not ratio < ratio_conv:
        fail(f"the noise-reducing loop ({ratio:.3f}) does not beat plain auto-zero "
             f"({ratio_conv:.3f})")


if __name__ == "__main__":
    main()
