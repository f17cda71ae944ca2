import math
import os
import re
import sys

import numpy as np

from meas import noise, oplog, raw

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


class NoiseError(Exception):
    """A noise run that can't be trusted; the message is the post's one-line reason."""


def fail(msg):
    sys.exit(f"track_noise: {msg}")


# ---- Shared with total_noise.py (it imports these; benches share code, not results) ----

def density(path):
    """(f, S) of a .noise run: S = onoise_spectrum^2 in V^2/Hz."""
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
        raise NoiseError(f"cannot read {path}: {e}")
    for line in text.splitlines():
        m = re.match(r"\s*(onoise_total\S*(?: [^=]+?)?) = (\S+)\s*$", line)
        if m:
            values[m.group(1).strip()] = float(m.group(2))
    if "onoise_total" not in values:
        raise NoiseError(f"{path} holds no onoise_total")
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


def checked_sources(path, f, s, what):
    """(total V^2, {source: V^2}) of one .noise run, checked twice: the leaf generators
    add up to ngspice's total (2%), and that total equals the integrated density (5%)."""
    total, leaves = leaf_sources(path)
    tot2 = total ** 2
    if not math.isclose(sum(v * v for v in leaves.values()), tot2, rel_tol=0.02):
        raise NoiseError(f"the per-source contributions of the {what} run do not add up "
                         f"to the total")
    v2_ng = noise.integrate(f, s)
    if not math.isclose(v2_ng, tot2, rel_tol=0.05):
        raise NoiseError(f"ngspice's integrated total {tot2:.4g} V2 and the integrated "
                         f"density {v2_ng:.4g} V2 of the {what} run differ")
    return tot2, {k: v * v for k, v in leaves.items()}


def group_powers(leaves2, groups):
    """({group: V^2}, rest V^2): each leaf to the first group whose pattern it matches."""
    powers = {g: 0.0 for g, _ in groups}
    rest = 0.0
    for src, p in leaves2.items():
        for g, pat in groups:
            if re.search(pat, src):
                powers[g] += p
                break
        else:
            rest += p
    return powers, rest


def flicker_power(leaves2):
    """V^2 of the flicker (1/f) generators among the leaves."""
    return sum(p for k, p in leaves2.items() if re.search(r"flicker|1/f|1overf", k))


def cs_at_corner(ac):
    """(Cs_mim, bottom-plate load) in F from an AC plot holding i(vcu) and i(vcb)."""
    w = 2 * math.pi * ac.scale[0]
    cs_mim = 4 * float(-np.imag(ac["i(vcu)"][0])) / w
    c_bp = float(-np.imag(ac["i(vcb)"][0])) / w
    if not (0.5e-12 < cs_mim < 2e-12) or not (0 < c_bp < 0.1e-12):
        raise NoiseError(f"Cs {cs_mim:.4g} F or bottom-plate load {c_bp:.4g} F is off "
                         f"its range")
    return cs_mim, c_bp


def common_mode(op, p="v(xp)", n="v(xn)"):
    """(V(p) + V(n))/2 of an operating-point plot."""
    return 0.5 * float(np.real(op[p][0] + op[n][0]))


def sampled_density(path, cs_mim):
    """(f, S) of the sampled charge referred to the input: S_q * (1 pF/Cs_mim)^2."""
    f, s = density(path)
    return f, s * (CQ / cs_mim) ** 2


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("track_noise", folder)
    temp = float(os.environ["SIGNOFF_TEMP"])

    hold = raw.find(os.path.join(folder, "track_noise_hold.raw"), "ac")
    w = 2 * math.pi * hold.scale[0]
    cs_mim, c_bp = cs_at_corner(hold)
    # the estimated bottom-plate load makes the ratio ~2% pessimistic
    cs = cs_mim + c_bp
    vxd = hold["v(xp)"][0] - hold["v(xn)"][0]
    vpd = hold["v(xdut.pp)"][0] - hold["v(xdut.pn)"][0]
    cp = float(np.imag(2e-6 / (w * vxd)) - cs_mim * np.real(1 - vpd / vxd))

    x_track = common_mode(raw.find(os.path.join(folder, "track_noise_op.raw"), "op"))
    x_hold = common_mode(raw.find(os.path.join(folder, "track_noise_hold_op.raw"), "op"))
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

    tot2, leaves2 = checked_sources(os.path.join(folder, "track_noise_nr_sources.txt"),
                                    f, s, "track")
    powers, rest = group_powers(leaves2, GROUPS)
    shares = {g: p / tot2 for g, p in powers.items()}
    rest /= tot2
    flicker = flicker_power(leaves2) / tot2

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
    try:
        main()
    except (NoiseError, raw.RawError, KeyError, ValueError) as exc:
        fail(str(exc))
