"""usage: python3 tools/plot_sim.py TRACK_HOLD_RAW PNG"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import raw  # noqa: E402


def main(path, png):
    tran = raw.find(path, "transient")
    t = tran.scale * 1e9
    fig, (top, mid) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, height_ratios=[2, 1])
    top.plot(t, tran["v(inp)"] - tran["v(inn)"], label="input at the pins (diff.)", lw=1)
    top.plot(t, tran["v(outp)"] - tran["v(outn)"], label="output (diff.)", lw=1)
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    mid.plot(t, tran["v(xth.ph1e)"], label="ph1e (sampling edge)", lw=1)
    mid.plot(t, tran["v(xth.ph2)"], label="ph2 (hold)", lw=1)
    mid.set_ylabel("V")
    mid.set_xlabel("time (ns)")
    mid.legend(loc="upper left", fontsize=8)
    mid.grid(alpha=0.3)
    fig.suptitle("Saplow track_hold bench, schematic, tt (3.3 V, 27 C)", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
