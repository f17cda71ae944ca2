import os
import sys

import numpy as np

from meas import raw, wave

T_RAMP, TCLK = 0.2e-6, 25e-9
T_CLK_FALL = 12.55e-9               # first CLK fall at the pin (50%)
T_RUN_END = 1.4e-6                  # the first mode change is registered after this
ERR_BAR = 5e-3                      # the function row's bar
MIN_WIDTH = {"ph1": 8e-9, "ph1e": 8e-9, "ph2": 8e-9, "ph1r": 2e-9}   # ph2 is 9.7 ns at ss, ph1r 2.6 at ff
LAUNCH_WINDOW = 8.5e-9              # control edges land this soon after a CLK fall (4 ns before the rise)


def fail(msg):
    sys.exit(f"startup: {msg}")


def ready_time(tran):
    """Start of the first period after which every block current and the output
    common mode stay within 5% of their final values (the last four periods of the
    run segment); a current also within 2 uA."""
    t = tran.scale
    series = {"out_cm": (tran["v(outp)"] + tran["v(outn)"]) / 2}
    for block in ("core", "ota", "bias", "clk"):
        series[f"i_{block}"] = -tran[f"i(vdd{block})"]
    keep = t <= T_RUN_END
    ready = T_RAMP
    for name, v in series.items():
        means = wave.period_means(t[keep], v[keep], T_RAMP, TCLK)
        final = np.mean(means[-4:])
        slack = max(0.05 * abs(final), 2e-6 if name.startswith("i_") else 0.0)
        outside = np.nonzero(np.abs(means - final) > slack)[0]
        if len(outside) and outside[-1] >= len(means) - 4:
            fail(f"{name} is still outside 5% of its final value when the mode first changes")
        t_in = T_RAMP + (outside[-1] + 1) * TCLK if len(outside) else T_RAMP
        print(f"t_{name}_us = {(t_in - T_RAMP) * 1e6:.4f}")
        print(f"final_{name} = {final:.6g}")
        ready = max(ready, t_in)
    return ready


def held_errors(tran, vdd, dvdd):
    """(index of the CLK fall that launched PD's fall, rows): per CLK fall after it,
    (index, time, held error, valid). The held output is read at CLK's rise at the pin
    (the source's 50% point; 100 Ohm into one gate delays it well under 1 ps), as the
    next stage samples it, and is compared with the input at the pins at the last
    sampling edge."""
    t = tran.scale
    vin = tran["v(inp)"] - tran["v(inn)"]
    vout = tran["v(outp)"] - tran["v(outn)"]
    pd_falls = wave.crossings(t, tran["v(pd)"], dvdd / 2, "fall")
    if len(pd_falls) != 1:
        fail(f"PD fell {len(pd_falls)} times, not once")
    sampling = wave.crossings(t, tran["v(xth.ph1e)"], vdd / 2, "fall")
    falls = T_CLK_FALL + TCLK * np.arange(int((t[-1] - T_CLK_FALL) / TCLK) + 1)
    falls = falls[(falls > pd_falls[0]) & (falls + TCLK / 2 < t[-1])]
    pd_edge = int(round((pd_falls[0] - T_CLK_FALL) / TCLK))
    rows = []
    for fall in falls:
        index = int(round((fall - T_CLK_FALL) / TCLK))
        edges = sampling[(sampling > pd_falls[0]) & (sampling < fall + TCLK / 4)]
        if not len(edges):
            rows.append((index, fall, np.inf, False))
            continue
        read = fall + TCLK / 2
        error = wave.value_at(t, vout, read) - wave.value_at(t, vin, edges[-1])
        valid = wave.value_at(t, tran["v(valid)"], fall + 2e-9) > dvdd / 2
        rows.append((index, fall, error, valid))
    return pd_edge, rows


def runts(tran, vdd):
    t = tran.scale
    counts = {}
    for phase, width in MIN_WIDTH.items():
        v = tran[f"v(xth.{phase})"]
        rises = wave.crossings(t, v, vdd / 2, "rise")
        falls = wave.crossings(t, v, vdd / 2, "fall")
        rises = rises[rises > T_RAMP]
        widths = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
        counts[phase] = sum(w < width for w in widths)
        print(f"{phase}_min_width_ns = {min(widths) * 1e9:.4f}")
    return sum(counts.values())


def late_edges(tran, dvdd):
    """Edges of TRK, NR_EN and PD at the pins that land outside LAUNCH_WINDOW after a CLK
    fall: the clock generator latches TRK and NR_EN while CLK is low."""
    t = tran.scale
    late, latest = 0, 0.0
    for pin in ("trk", "nr_en", "pd"):
        for edge in wave.crossings(t, tran[f"v({pin})"], dvdd / 2, "both"):
            if edge < T_RAMP:
                continue
            after_fall = (edge - T_CLK_FALL) % TCLK
            latest = max(latest, after_fall)
            late += after_fall > LAUNCH_WINDOW
    return late, latest


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    tran = raw.find(os.path.join(folder, "startup.raw"), "transient")
    ready = ready_time(tran)
    print(f"t_ready_us = {(ready - T_RAMP) * 1e6:.4f}")

    # periods from the edge that launched PD's fall to the first sample from which every
    # held output is within the bar, as saplow_ctrl counts WAKE_PERIODS
    pd_edge, rows = held_errors(tran, vdd, dvdd)
    run = [r for r in rows if r[1] < T_RUN_END]
    bad = [i for i, r in enumerate(run) if not abs(r[2]) <= ERR_BAR]
    if bad and bad[-1] >= len(run) - 4:
        fail("the held output is still off the input by more than 5 mV when the mode first changes")
    first_good = run[bad[-1] + 1][0] if bad else run[0][0]
    print(f"pd_wake_periods = {first_good - pd_edge}")

    valid = [r for r in rows if r[3]]
    if len(valid) < 10:
        fail(f"only {len(valid)} samples marked valid")
    print(f"valid_samples = {len(valid)}")
    print(f"valid_err_mv = {max(abs(r[2]) for r in valid) * 1e3:.4f}")
    print(f"runt_count = {runts(tran, vdd)}")
    late, latest = late_edges(tran, dvdd)
    print(f"control_edge_latest_ns = {latest * 1e9:.4f}")
    print(f"control_late_edges = {late}")


if __name__ == "__main__":
    main()
