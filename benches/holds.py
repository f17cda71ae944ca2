import numpy as np

from meas import wave
from meas.start import StartError, check_start

# the end of the third track (CLK falls at 62.5 ns): the clocked circuit's own track
# state, to which the operating point must agree. At 60 ns, ph1r's rppd-C node still
# held its inverter half on at ss_hot (68 uA more in the clock generator than in DC).
T_START_REF = 62.4e-9
SUPPLIES = ("vddcore", "vddota", "vddbias", "vddclk")


class HoldError(ValueError):
    """The phases did not give the edge or the hold end that a sample needs."""


def sampling_edge(tran, vdd, near, window):
    """The one ph1e falling edge within window of the instant near."""
    edges = wave.crossings(tran.scale, tran["v(xth.ph1e)"], vdd / 2, "fall")
    found = edges[np.abs(edges - near) < window]
    if len(found) != 1:
        raise HoldError(f"{len(found)} ph1e falling edges within {window * 1e9:.2f} ns of {near * 1e9:.2f} ns, not one")
    return float(found[0])


def clk_edge(tran, dvdd, near, kind, window):
    """The one CLK edge at the pin (50% of DVDD) of the kind given within window of near."""
    edges = wave.crossings(tran.scale, tran["v(clk)"], dvdd / 2, kind)
    found = edges[np.abs(edges - near) < window]
    if len(found) != 1:
        raise HoldError(f"{len(found)} CLK {kind} edges within {window * 1e9:.2f} ns of {near * 1e9:.2f} ns, not one")
    return float(found[0])


def hold_end(tran, vdd, edge, period):
    """The end of the hold that follows the sampling edge: the earlier of ph2 leaving
    90% of VDD (falling) and ph2b leaving 10% (rising), within one period of the edge;
    None in a hold that lasts longer."""
    t = tran.scale
    ends = np.concatenate((wave.crossings(t, tran["v(xth.ph2)"], 0.9 * vdd, "fall"),
                           wave.crossings(t, tran["v(xth.ph2b)"], 0.1 * vdd, "rise")))
    ends = ends[(ends > edge) & (ends < edge + period)]
    return float(ends.min()) if len(ends) else None


def read_time(tran, vdd, dvdd, edge, period):
    """When the held output is read: CLK's first rise at the pin after the sampling edge,
    the instant the next stage samples it. Raises HoldError when the hold has ended by
    then."""
    rises = wave.crossings(tran.scale, tran["v(clk)"], dvdd / 2, "rise")
    rises = rises[(rises > edge) & (rises < edge + period)]
    if not len(rises):
        raise HoldError(f"no CLK rise within a period after the sampling edge at {edge * 1e9:.2f} ns")
    end = hold_end(tran, vdd, edge, period)
    if end is not None and end <= rises[0]:
        raise HoldError(f"the hold after the edge at {edge * 1e9:.2f} ns ended "
                        f"{(rises[0] - end) * 1e9:.2f} ns before CLK rose")
    return float(rises[0])


def held_outputs(tran, vdd, dvdd, clk_falls, period):
    """(edges, values): the sampling edge near each CLK fall, and the differential output
    read at CLK's next rise (read_time). Raises HoldError as the functions above."""
    t = tran.scale
    vout = tran["v(outp)"] - tran["v(outn)"]
    edges, values = [], []
    for clk_fall in clk_falls:
        edge = sampling_edge(tran, vdd, clk_fall, period / 4)
        edges.append(edge)
        values.append(wave.value_at(t, vout, read_time(tran, vdd, dvdd, edge, period)))
    return np.array(edges), np.array(values)


def start_state(tran, vdd, bench):
    """Print start_track: 1 when the run started from the track state (check_start), 0
    with the reason otherwise, so that the bench's start row fails rather than its run;
    and X's common-mode difference from that state. Returns whether it did."""
    x_cm = (tran["v(xth.xp)"] + tran["v(xth.xn)"]) / 2
    currents = {f"i({name})": tran[f"i({name})"] for name in SUPPLIES}
    try:
        found = check_start(tran.scale, vdd, tran["v(xth.ph1)"], tran["v(xth.ph2)"], x_cm, currents,
                            T_START_REF)
    except StartError as error:
        print(f"{bench}: the run did not start from the track state: {error}")
        print("start_track = 0")
        return False
    print(f"start_x_cm_mv = {found['x_cm'] * 1e3:.2f}")
    print("start_track = 1")
    return True
