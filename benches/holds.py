import numpy as np

from meas import wave

# PH2 and PH2B couple into the outputs through the switch gates from the start of
# their edges, ~0.3 ns before their 50% points on the slower edges
READ_EARLY = 0.1e-9


class HoldError(ValueError):
    """The phases did not give the edge or the hold end that a sample needs."""


def check_start(tran, vdd):
    """The run must start in track (review finding P1): ph1e high, ph2 low, X at a
    track voltage. The operating point has a hold state too, which ngspice may find
    without a word."""
    ph1e, ph2 = tran["v(xth.ph1e)"][0], tran["v(xth.ph2)"][0]
    x = [tran[f"v(xth.{n})"][0] for n in ("xp", "xn")]
    if ph1e < 0.9 * vdd or ph2 > 0.1 * vdd:
        raise HoldError(f"the run starts with ph1e at {ph1e:.2f} V and ph2 at {ph2:.2f} V, "
                        "not in track")
    if not all(vdd - 1.4 < v < vdd - 0.6 for v in x):
        raise HoldError(f"the run starts with X at {x[0]:.3f}/{x[1]:.3f} V, not at a track "
                        f"voltage (VDD - 1.4 to VDD - 0.6 V)")


def sampling_edge(tran, vdd, near, window):
    """The one ph1e falling edge within window of the instant near."""
    edges = wave.crossings(tran.scale, tran["v(xth.ph1e)"], vdd / 2, "fall")
    found = edges[np.abs(edges - near) < window]
    if len(found) != 1:
        raise HoldError(f"{len(found)} ph1e falling edges within {window * 1e9:.2f} ns of {near * 1e9:.2f} ns, not one")
    return float(found[0])


def hold_end(tran, vdd, edge, period):
    """The end of the hold that follows the sampling edge: the earlier of ph2 leaving
    90% of VDD (falling) and ph2b leaving 10% (rising), within one period of the edge."""
    t = tran.scale
    ends = np.concatenate((wave.crossings(t, tran["v(xth.ph2)"], 0.9 * vdd, "fall"),
                           wave.crossings(t, tran["v(xth.ph2b)"], 0.1 * vdd, "rise")))
    ends = ends[(ends > edge) & (ends < edge + period)]
    if not len(ends):
        raise HoldError(f"no end of hold within a period after the edge at {edge * 1e9:.2f} ns")
    return float(ends.min())


def read_time(tran, vdd, edge, period):
    """When the held output is read: READ_EARLY before the end of the hold."""
    return hold_end(tran, vdd, edge, period) - READ_EARLY


def held_outputs(tran, vdd, clk_falls, period):
    """(edges, values): the sampling edge near each CLK fall, and the differential output
    read at the end of its hold (read_time). Raises HoldError as the functions above."""
    check_start(tran, vdd)
    t = tran.scale
    vout = tran["v(outp)"] - tran["v(outn)"]
    edges, values = [], []
    for clk_fall in clk_falls:
        edge = sampling_edge(tran, vdd, clk_fall, period / 4)
        edges.append(edge)
        values.append(wave.value_at(t, vout, read_time(tran, vdd, edge, period)))
    return np.array(edges), np.array(values)
