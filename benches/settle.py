"""Post-processing of settle: time from the p2 edge until x1 stays within 0.1 % of its final step."""

import os
import sys

import numpy as np

import waves


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    table = waves.read_table(os.path.join(folder, "settle.txt"), ["v(x1p)", "v(x1n)", "v(p2)"])
    time, x1 = table["time"], table["v(x1p)"] - table["v(x1n)"]
    step_cycle = 2e-6 + 12 * period
    edge = waves.crossing(time, table["v(p2)"], vdd / 2, rising=True, after=step_cycle + period / 4)
    final = np.mean(x1[time > time[-1] - 100e-9])
    before = np.interp(edge, time, x1)
    tolerance = 1e-3 * abs(final - before)
    print(f"step_mv = {(final - before) * 1e3:.3f}")
    print(f"t_settle_ns = {waves.settle_time(time, x1, edge, final, tolerance) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"settle: {error}")
