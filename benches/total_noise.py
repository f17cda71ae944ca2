import math
import os
import sys

import numpy as np

from meas import noise, oplog, raw
from track_noise import (NoiseError, checked_sources, common_mode, cs_at_corner, density,
                         flicker_power, group_powers, sampled_density)

X_CM_TOL = 0.050     # V, X's hold common mode against its track value
# flip-around, A0*beta ~3e4: G ~1
GAIN_RANGE = (0.9, 1.1)
I_X = 1e-6           # A, the deck's AC current into XP (and out of XN)

# Blocks, for both runs: (label, pattern on ngspice's noise source name). First match wins.
_OTA = r"xota\.xamp\.x"
GROUPS = [
    # OTA first stage: tail and its cascode-gate generator, pair, degeneration,
    # cascodes and their gate generator, loads M9 under cascodes M4, the reset switch.
    ("ota_stage1", _OTA + r"(m0c?|mncp|mncc|rnc|mnbc|mnb|m1[pn]|rs[pn]|m2[pn]|mg1c?|mdc"
                          r"|rsh|m9[pn]|m4[pn]|mr[np])\."),
    # OTA second stage: M5, M6 with Cb and their bias, Miller Cc and Rz.
    ("ota_stage2", _OTA + r"(m5[pn]|m6[pn]|cb[pn]|rb[pn]|mb6c?|md6|cc[pn]|rz[pn])\."),
    # CMFB: the DDA's pairs, degeneration, split tails and their bias, diodes A and B.
    ("cmfb", _OTA + r"(mc[1-4]|rd[12]|mt[1-4]|mdtp|mdtc|mdt|mac?|mbc?)\."),
    ("s_fl", r"xdut\.xsfl[pn]\."),
    # Preamp: pair, tail, R_L (R_FB apart).
    ("preamp", r"xdut\.xpre\.x(m1[pn]|mtc?|rl)"),
    ("r_fb", r"xdut\.xpre\.xrf"),
    ("s_in", r"xdut\.xsin[pn]\."),
    ("s_fb", r"(xdut\.xsfb[pn]|xsfb[pn])\."),
    ("s_other", r"xdut\.xs(by[pn]|ys|or)\."),
    # The bench's sources: 50 Ohm per side and VCM's 1 kOhm.
    ("source", r"(^|\.)r(s[pn]|vcm)(_|$)"),
    ("bias", r"xbias\."),
]


def fail(msg):
    sys.exit(f"total_noise: {msg}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    oplog.check_bench("total_noise", folder)

    def path(name):
        return os.path.join(folder, name)

    # Operating points: X's common mode in track and in hold, the outputs, the OTA.
    x_track = common_mode(raw.find(path("total_noise_track_op.raw"), "op"))
    hop = raw.find(path("total_noise_hold_op.raw"), "op")
    x_hold = common_mode(hop)
    out_cm = common_mode(hop, "v(outp)", "v(outn)")
    vod = float(np.real(hop["v(outp)"][0] - hop["v(outn)"][0]))
    i_ota = float(np.real(hop["i(vota)"][0]))

    # Cs at the corner, and the charge-to-output gain in hold.
    ac = raw.find(path("total_noise_hold_ac.raw"), "ac")
    cs_mim, _ = cs_at_corner(ac)
    w = 2 * math.pi * ac.scale[0]
    gain = float(abs(ac["v(outp)"][0] - ac["v(outn)"][0]) * w * cs_mim / (2 * I_X))

    print(f"x_track = {x_track:.4f}")
    print(f"x_cm = {x_hold:.4f}")
    print(f"out_cm = {out_cm:.4f}")
    print(f"vod_mv = {vod * 1e3:.3f}")
    print(f"i_ota_ua = {i_ota * 1e6:.1f}")
    print(f"cs_ff = {cs_mim * 1e15:.2f}")
    print(f"gain = {gain:.5f}")
    if abs(x_hold - x_track) > X_CM_TOL:
        fail(f"X's hold common mode {x_hold:.3f} V is {x_hold - x_track:+.3f} V off its "
             f"track value {x_track:.3f} V (> 50 mV)")
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        fail(f"the hold gain {gain:.3f} is outside {GAIN_RANGE}: the hold loop is not "
             f"closed as in use")

    # Track: the sampled charge over Cs_mim (input-referred as it stands).
    ft, st = density(path("total_noise_track.raw"))
    trk2, trk_leaves = checked_sources(path("total_noise_track_sources.txt"), ft, st,
                                       "track")
    ft, st_in = sampled_density(path("total_noise_track.raw"), cs_mim)
    v2_track = noise.integrate(ft, st_in)
    k_track = v2_track / trk2          # scales a track leaf into input-referred V^2

    # Hold: the loaded outputs, referred to the input by G.
    fh, sh = density(path("total_noise_hold.raw"))
    hld2, hld_leaves = checked_sources(path("total_noise_hold_sources.txt"), fh, sh, "hold")
    v2_hold = noise.integrate(fh, sh) / gain ** 2
    k_hold = v2_hold / hld2

    v2 = v2_track + v2_hold
    p_trk, r_trk = group_powers(trk_leaves, GROUPS)
    p_hld, r_hld = group_powers(hld_leaves, GROUPS)
    flicker = (flicker_power(trk_leaves) * k_track + flicker_power(hld_leaves) * k_hold) / v2

    for g, _ in GROUPS:
        print(f"share_{g} = {(p_trk[g] * k_track + p_hld[g] * k_hold) / v2:.4f}")
    print(f"share_other = {(r_trk * k_track + r_hld * k_hold) / v2:.4f}")
    print(f"share_flicker = {flicker:.4f}")
    print(f"share_track = {v2_track / v2:.4f}")
    print(f"share_hold = {v2_hold / v2:.4f}")
    print(f"vn_track_uv = {math.sqrt(v2_track) * 1e6:.2f}")
    print(f"vn_hold_uv = {math.sqrt(v2_hold) * 1e6:.2f}")
    print(f"vn_in_uv = {math.sqrt(v2) * 1e6:.2f}")



if __name__ == "__main__":
    try:
        main()
    except (NoiseError, raw.RawError, KeyError, ValueError) as exc:
        fail(str(exc))
