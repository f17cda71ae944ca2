import os
import sys

import numpy as np

from holds import start_state
from meas import raw, wave

T0, TCLK, PERIODS = 100e-9, 25e-9, 8
BLOCKS = {"core": "vddcore", "ota": "vddota", "bias": "vddbias", "clkgen": "vddclk", "dvdd": "vdvdd"}
OTA_TAIL = "i(@n.xth.xota.xamp.xm0.xm.nsg13_hv_nmos[ids])"
# the core's supply current is read 0.3 ns ahead of ph1r's end, timed from PH1RB's rise
# (10%), the edge that kicks it first: timed from PH1R's 90% fall instead, the read
# landed on the kick on the extracted core at ss_hot (0.946 against ~0.98 just before)
PH1R_EARLY = 0.3e-9


def tail_figures(tran, vdd):
    """The OTA's first-stage tail at its lowest in each hold (ph2 high), and the core's
    supply current (the preamp's tail once Y has settled) at the end of each ph1r,
    against its value 0.5 ns before the sampling edge."""
    t = tran.scale
    ph2 = tran["v(xth.ph2)"]
    rises = wave.crossings(t, ph2, vdd / 2, "rise")
    falls = wave.crossings(t, ph2, vdd / 2, "fall")
    i_ota = tran[OTA_TAIL]
    lows = []
    for rise in rises[rises >= T0]:
        later = falls[falls > rise]
        if not len(later):
            continue
        inside = (t > rise) & (t < later[0])
        lows.append(np.min(i_ota[inside]))
    i_core = -tran["i(vddcore)"]
    ends = wave.crossings(t, tran["v(xth.ph1rb)"], 0.1 * vdd, "rise")
    edges = wave.crossings(t, tran["v(xth.ph1e)"], vdd / 2, "fall")
    ends = ends[ends >= T0]
    if not lows or not len(ends):
        sys.exit("power: no whole hold or ph1r after the first periods")
    i_end = wave.value_at(t, i_core, ends - PH1R_EARLY)
    track = []
    for end in ends:
        later = edges[edges > end]
        if len(later):
            track.append(wave.value_at(t, i_core, later[0] - 0.5e-9))
    i_ota_track = np.median(i_ota[t >= T0])
    print(f"i_ota_tail_hold_min_ua = {np.min(lows) * 1e6:.2f}")
    print(f"ota_tail_hold_min_ratio = {np.min(lows) / i_ota_track:.4f}")
    print(f"i_pre_ph1r_end_ua = {np.min(i_end) * 1e6:.2f}")
    print(f"pre_ph1r_end_ratio = {np.min(i_end) / np.median(track):.4f}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "power.raw"), "transient")
    start_state(tran, vdd, "power")
    t = tran.scale
    total = 0.0
    for block, source in BLOCKS.items():
        current = -np.mean(wave.period_means(t, tran[f"i({source})"], T0, TCLK)[:PERIODS])
        volts = dvdd if source == "vdvdd" else vdd
        print(f"i_{block}_ua = {current * 1e6:.3f}")
        print(f"p_{block}_mw = {current * volts * 1e3:.4f}")
        total += current * volts
    tail_figures(tran, vdd)
    print(f"p_mw = {total * 1e3:.4f}")


if __name__ == "__main__":
    main()
