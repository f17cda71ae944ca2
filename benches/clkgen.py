import os
import sys

import numpy as np

from meas import raw, wave

TCLK = 25e-9
PHASES = ["ph1", "ph1b", "ph1e", "ph1eb", "ph1r", "ph1rb", "ph2", "ph2b"]


def fail(msg):
    print(f"clkgen: {msg}", file=sys.stderr)
    sys.exit(1)


def edges_10_90(t, v, vdd):
    """10-90% durations of every complete rising and falling edge of v."""
    lo, hi = 0.1 * vdd, 0.9 * vdd
    out = []
    for start_lvl, end_lvl, kind in ((lo, hi, "rise"), (hi, lo, "fall")):
        starts = wave.crossings(t, v, start_lvl, kind)
        ends = wave.crossings(t, v, end_lvl, kind)
        for s in starts:
            after = ends[ends > s]
            if len(after):
                out.append(after[0] - s)
    return np.array(out)


def tail_timing(t, tran, vdd, periods, cr, clk_r):
    """The preamp tail's switch phases against the sampling edge, the read and ph1r's
    end, worst over the periods (the held output is read at CLK's rise at the pin)."""
    for name in ("pts", "ptg"):
        v = tran[f"v({name})"]
        for a, b in periods:
            m = (t >= a) & (t < b)
            if v[m].max() < 0.9 * vdd or v[m].min() > 0.1 * vdd:
                fail(f"{name} lacks full swing in the period at {a*1e9:.1f} ns")
    off, on, ready, cut, rejoin = [], [], [], [], []
    ptg_f, pts_f = cr("ptg", 0.9, "fall"), cr("pts", 0.9, "fall")
    ptg_f50, pts_f50 = cr("ptg", 0.5, "fall"), cr("pts", 0.5, "fall")
    pts_r, ptg_r = cr("pts", 0.1, "rise"), cr("ptg", 0.5, "rise")
    pts_r50 = cr("pts", 0.5, "rise")
    hold_end = cr("ph2", 0.9, "fall")
    r_end = cr("ph1r", 0.5, "fall")
    for edge in cr("ph1e", 0.5, "fall"):
        g = ptg_f[(ptg_f > edge - 5e-9) & (ptg_f < edge + 10e-9)]
        s = pts_f50[(pts_f50 > edge - 5e-9) & (pts_f50 < edge + 10e-9)]
        g50 = ptg_f50[(ptg_f50 > edge - 5e-9) & (ptg_f50 < edge + 10e-9)]
        if len(g) and len(s) and len(g50):
            off.append(g[0] - edge)
            cut.append(s[0] - g50[0])
    for end in hold_end:
        read = clk_r[(clk_r < end) & (clk_r > end - 10e-9)]
        s = pts_r[(pts_r > end - 5e-9) & (pts_r < end + 5e-9)]
        s50 = pts_r50[(pts_r50 > end - 5e-9) & (pts_r50 < end + 5e-9)]
        g = ptg_r[(ptg_r > end - 5e-9) & (ptg_r < end + 5e-9)]
        e = r_end[(r_end > end) & (r_end < end + 10e-9)]
        if len(s) and len(g) and len(e) and len(s50) and len(read):
            on.append(s[0] - read[-1])
            rejoin.append(g[0] - s50[0])
            ready.append(e[0] - g[0])
    if min(len(off), len(on)) < 5:
        fail("too few tail switch edges around the sampling edges and hold ends")
    return {"t_tail_off_ns": min(off), "t_tail_cut_ns": min(cut),
            "t_tail_on_after_read_ns": min(on), "t_tail_rejoin_ns": min(rejoin),
            "t_tail_ready_ns": min(ready)}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        tran = raw.find(os.path.join(folder, "clkgen.raw"), "transient")
    except raw.RawError as e:
        fail(str(e))
    t = tran.scale
    clk = tran["v(clk)"]
    dvdd = np.max(clk)  # the driver's high level (through 50 Ohm into a gate: no drop)
    if not 0.9 < dvdd < 1.5:
        fail(f"CLK peaks at {dvdd:.3f} V: not a DVDD-level clock")
    clk_r = wave.crossings(t, clk, dvdd / 2, "rise")
    clk_r = clk_r[clk_r > TCLK]
    if len(clk_r) < 6:
        fail(f"only {len(clk_r)} CLK periods after 25 ns")
    t_end = t[-1]
    periods = [(a, a + TCLK) for a in clk_r if a + TCLK <= t_end + 1e-12]

    # every phase line: one rise and one fall through 50% per period, full swing
    for name in PHASES:
        v = tran[f"v({name})"]
        for a, b in periods:
            m = (t >= a) & (t < b)
            if v[m].max() < 0.9 * vdd or v[m].min() > 0.1 * vdd:
                fail(f"{name} lacks full swing in the period at {a*1e9:.1f} ns "
                     f"({v[m].min():.2f}..{v[m].max():.2f} V)")
            n_r = np.sum((wave.crossings(t, v, vdd / 2, "rise") >= a) &
                         (wave.crossings(t, v, vdd / 2, "rise") < b))
            n_f = np.sum((wave.crossings(t, v, vdd / 2, "fall") >= a) &
                         (wave.crossings(t, v, vdd / 2, "fall") < b))
            if n_r != 1 or n_f != 1:
                fail(f"{name} crosses VDD/2 {n_r} times up and {n_f} down in the period "
                     f"at {a*1e9:.1f} ns")

    def cr(name, lvl, kind):
        c = wave.crossings(t, tran[f"v({name})"], lvl * vdd, kind)
        return c[c > clk_r[0] - 1e-9]

    p1r, p1f = cr("ph1", 0.5, "rise"), cr("ph1", 0.5, "fall")
    p1r = p1r[p1r < periods[-1][1]]
    delay = [p1r[p1r > a][0] - a for a, _ in periods if np.any(p1r > a)]
    high = [p1f[p1f > r][0] - r for r in p1r if np.any(p1f > r)]
    # gaps at 10%
    def gaps(first, second):
        """first falls (10%) -> second rises (10%); an overlap gives a negative gap."""
        out = []
        rises = cr(second, 0.1, "rise")
        for tf in cr(first, 0.1, "fall"):
            nxt = rises[rises > tf - 5e-9]
            if len(nxt) and nxt[0] < tf + 5e-9:
                out.append(nxt[0] - tf)
        return out

    g1 = gaps("ph1", "ph2")
    g2 = gaps("ph2", "ph1")
    if len(g1) < 5 or len(g2) < 5:
        fail(f"found {len(g1)} ph1->ph2 and {len(g2)} ph2->ph1 transitions, expected >= 5")
    pef = cr("ph1e", 0.5, "fall")
    lead = []
    for tf in p1f:
        before = pef[(pef <= tf + 2e-9) & (pef > tf - 5e-9)]
        if len(before):
            lead.append(tf - before[-1])
    prr, prf = cr("ph1r", 0.5, "rise"), cr("ph1r", 0.5, "fall")
    r_w = [prf[prf > r][0] - r for r in prr if np.any(prf > r)]
    r_end = []
    for tf in pef:
        before = prf[(prf <= tf + 2e-9) & (prf > tf - 15e-9)]
        if len(before):
            r_end.append(tf - before[-1])
    if min(len(lead), len(r_w), len(r_end), len(delay), len(high)) < 5:
        fail("too few complete ph1/ph1e/ph1r pulses to judge")
    if np.ptp(lead) > 0.02e-9:
        fail(f"ph1e lead varies from cycle to cycle ({min(lead)*1e9:.3f}.."
             f"{max(lead)*1e9:.3f} ns)")
    def gap_pairs(off_name, off_lvl, off_kind, on_name, on_lvl, on_kind):
        out = []
        on = cr(on_name, on_lvl, on_kind)
        for tf in cr(off_name, off_lvl, off_kind):
            nxt = on[(on > tf - 5e-9) & (on < tf + 5e-9)]
            if len(nxt):
                out.append(nxt[0] - tf)
        return out
    gb = (gap_pairs("ph1b", 0.9, "rise", "ph2b", 0.9, "fall") +
          gap_pairs("ph2b", 0.9, "rise", "ph1b", 0.9, "fall"))
    # t_order: S_FB fully open before S_IN's first turn-off. S_FB is open when both its
    # gates are a threshold past turn-off (V_gs <= 0) at either end of X's track range
    # (VDD - 1.15 to VDD - 0.80 V over corners and mismatch): PH1E below the lowest X,
    # PH1EB above the highest; subthreshold then leaves it >1e4 times its on-conductance
    # below. S_IN turns off as soon as a gate leaves its rail (PH1 below 90%, PH1B above
    # 10% of VDD): its R_on and channel charge move from there on.
    order = []
    e_f, eb_r = cr("ph1e", (vdd - 1.15) / vdd, "fall"), cr("ph1eb", (vdd - 0.80) / vdd, "rise")
    s_f, sb_r = cr("ph1", 0.9, "fall"), cr("ph1b", 0.1, "rise")
    for t0 in pef:
        def near(c):
            c = c[(c > t0 - 2e-9) & (c < t0 + 3e-9)]
            return c[0] if len(c) else None
        vals = [near(c) for c in (e_f, eb_r, s_f, sb_r)]
        if None not in vals:
            order.append(min(vals[2], vals[3]) - max(vals[0], vals[1]))
    if len(gb) < 5 or len(order) < 5:
        fail("too few complement or ph1e/ph1 transitions to judge")
    tail = tail_timing(t, tran, vdd, periods, cr, clk_r)
    edge = {n: np.max(edges_10_90(t, tran[f"v({n})"], vdd)) for n in PHASES}
    edges = np.array(list(edge.values()))
    i_vdd = -np.mean(wave.period_means(t, tran["i(vdd)"], 50e-9, TCLK)[:6])
    i_dvdd = -np.mean(wave.period_means(t, tran["i(vdvdd)"], 50e-9, TCLK)[:6])

    print(f"t_delay_ns = {np.mean(delay) * 1e9:.4f}")
    print(f"duty_ph1 = {np.mean(high) / TCLK:.4f}")
    print(f"t_gap_min_ns = {min(min(g1), min(g2)) * 1e9:.4f}")
    print(f"t_gap_12_ns = {min(g1) * 1e9:.4f}")
    print(f"t_gap_21_ns = {min(g2) * 1e9:.4f}")
    print(f"t_lead_ns = {np.mean(lead) * 1e9:.4f}")
    print(f"t_ph1r_ns = {np.mean(r_w) * 1e9:.4f}")
    print(f"t_ph1r_end_ns = {np.mean(r_end) * 1e9:.4f}")
    print(f"t_edge_max_ps = {np.max(edges) * 1e12:.1f}")
    for pair in ("ph1e", "ph1r", "ph1", "ph2"):
        print(f"t_edge_{pair}_ps = {max(edge[pair], edge[pair + 'b']) * 1e12:.1f}")
    print(f"t_gap_b_ns = {min(gb) * 1e9:.4f}")
    print(f"t_order_ns = {min(order) * 1e9:.4f}")
    for name, value in tail.items():
        print(f"{name} = {value * 1e9:.4f}")
    print("clk_ok = 1")
    print(f"i_vdd_ua = {i_vdd * 1e6:.2f}")
    print(f"i_dvdd_ua = {i_dvdd * 1e6:.2f}")


if __name__ == "__main__":
    main()
