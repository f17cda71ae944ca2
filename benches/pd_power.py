import os
import sys

import numpy as np

from meas import oplog, raw, wave

TCLK = 25e-9
T0_RUN, PERIODS_RUN = 800e-9, 8
T0_LOW, PERIODS_LOW = 200e-9, 4
DRIFT = 0.01
BLOCKS = {"core": "vddcore", "ota": "vddota", "bias": "vddbias", "clk": "vddclk", "dvdd": "vdvdd"}


def report(case, currents, vdd, dvdd):
    for block, current in currents.items():
        volts = dvdd if block == "dvdd" else vdd
        print(f"pd_i_{block}_ua_{case} = {current * 1e6:.4f}")
        print(f"pd_{block}_uw_{case} = {current * volts * 1e6:.4f}")
    print(f"pd_total_uw_{case} = {total(currents, vdd, dvdd) * 1e6:.4f}")


def total(currents, vdd, dvdd):
    return sum(current * (dvdd if block == "dvdd" else vdd) for block, current in currents.items())


def means(path, t0, periods, vdd, dvdd):
    """Each block's mean current over the window; fails while the window still drifts."""
    tran = raw.find(path, "transient")
    halves = ({}, {})
    for block, source in BLOCKS.items():
        cycle = wave.period_means(tran.scale, tran[f"i({source})"], t0, TCLK)
        if len(cycle) < periods:
            sys.exit(f"pd_power: {path} holds {len(cycle)} periods after {t0:g} s, not {periods}")
        halves[0][block] = -float(np.mean(cycle[:periods // 2]))
        halves[1][block] = -float(np.mean(cycle[periods // 2:periods]))
    first, second = total(halves[0], vdd, dvdd), total(halves[1], vdd, dvdd)
    if abs(second - first) > DRIFT * abs(second):
        sys.exit(f"pd_power: {path}: the power still drifts over the window "
                 f"({first * 1e6:.2f} then {second * 1e6:.2f} uW)")
    return {block: (halves[0][block] + halves[1][block]) / 2 for block in BLOCKS}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_DVDD"])
    oplog.check_bench("pd_power", folder)

    point = raw.find(os.path.join(folder, "pd_high.raw"), "op")
    # power-down has no track voltage or running currents to compare: the phases alone
    # show the clock generator's latches in the track state that CLK high gives
    ph1, ph2 = float(point["v(xth.ph1)"][0]), float(point["v(xth.ph2)"][0])
    if ph1 < 0.9 * vdd or ph2 > 0.1 * vdd:
        sys.exit(f"pd_power: the operating point is not in track (ph1 {ph1:.3f} V, ph2 {ph2:.3f} V)")
    high = {block: -float(point[f"i({source})"][0]) for block, source in BLOCKS.items()}
    running = means(os.path.join(folder, "pd_run.raw"), T0_RUN, PERIODS_RUN, vdd, dvdd)
    low = means(os.path.join(folder, "pd_low.raw"), T0_LOW, PERIODS_LOW, vdd, dvdd)

    report("clk_running", running, vdd, dvdd)
    report("clk_high", high, vdd, dvdd)
    report("clk_low", low, vdd, dvdd)

    # the larger of the two stopped cases stands for CLK stopped
    stopped = max(total(high, vdd, dvdd), total(low, vdd, dvdd))
    print(f"pd_total_uw_clk_stopped = {stopped * 1e6:.4f}")


if __name__ == "__main__":
    main()
