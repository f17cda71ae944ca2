import os
import sys

import numpy as np

from meas import raw, wave

T_START = 20e-9
TCLK = 25e-9
# shortest legal pulse: PH1R 2 ns (2.5-4 ns at NR_EN = 1), the others 8 ns (~11-12 ns)
MIN_WIDTH = {"ph1r": 2e-9, "ph1rb": 2e-9}
LINES = ["ph1", "ph1b", "ph1e", "ph1eb", "ph1r", "ph1rb", "ph2", "ph2b"]


def fail(msg):
    print(f"clk_latch: {msg}", file=sys.stderr)
    sys.exit(1)


def excursion_runts(v, vdd):
    """Count L-M-L and H-M-H excursions in v."""
    state = np.where(v < 0.1 * vdd, 0, np.where(v > 0.9 * vdd, 2, 1))
    # collapse runs, then look at each M run's neighbours
    change = np.concatenate(([True], state[1:] != state[:-1]))
    runs = state[change]
    n = 0
    for i in range(1, len(runs) - 1):
        if runs[i] == 1 and runs[i - 1] == runs[i + 1]:
            n += 1
    return n


def pulse_widths(t, v, vdd):
    """Widths (50% to 50%) of every whole pulse away from the line's idle rail."""
    r = wave.crossings(t, v, vdd / 2, "rise")
    f = wave.crossings(t, v, vdd / 2, "fall")
    widths = []
    for a in r:  # high pulses
        nf = f[f > a]
        if len(nf):
            widths.append(("high", nf[0] - a))
    for a in f:  # low pulses
        nr = r[r > a]
        if len(nr):
            widths.append(("low", nr[0] - a))
    return widths


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        tran = raw.find(os.path.join(folder, "clk_latch.raw"), "transient")
    except raw.RawError as e:
        fail(str(e))
    t = tran.scale
    keep = t >= T_START
    t = t[keep]
    if t[-1] < 400e-9:
        fail(f"record ends at {t[-1]*1e9:.1f} ns, before the last event")
    runts = 0
    for name in LINES:
        v = tran[f"v({name})"][keep]
        if v.max() < 0.9 * vdd or v.min() > 0.1 * vdd:
            fail(f"{name} never swings rail to rail ({v.min():.2f}..{v.max():.2f} V)")
        runts += excursion_runts(v, vdd)
        # a line's active pulses are high for the positive phases, low for complements
        active = "low" if name.endswith("b") else "high"
        wmin = MIN_WIDTH.get(name, 8e-9)
        runts += sum(1 for kind, w in pulse_widths(t, v, vdd) if kind == active and w < wmin)
    ph1 = [w for k, w in pulse_widths(t, tran["v(ph1)"][keep], vdd) if k == "high"]
    ph1r = [w for k, w in pulse_widths(t, tran["v(ph1r)"][keep], vdd) if k == "high"]
    n_periods = int((t[-1] - T_START) / TCLK)
    n_long = sum(1 for w in ph1r if w > 6e-9)
    print(f"runt_count = {runts}")
    print(f"n_ph1 = {len(ph1)}")
    print(f"n_ph1r_long = {n_long}")
    if runts:
        fail(f"{runts} runt phase pulse(s)")
    if len(ph1) >= n_periods:
        fail(f"{len(ph1)} ph1 pulses in {n_periods} periods: TRK = 0 never stopped tracking")
    if n_long == 0:
        fail("no long PH1R pulse: NR_EN = 0 never kept S_BY closed through track")


if __name__ == "__main__":
    main()
