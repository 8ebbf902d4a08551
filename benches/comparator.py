"""Post-processing of comparator: four decisions and the clock-to-output delay of the small ones."""

import os
import sys

import numpy as np

import waves

START = 200e-9
# differential input of each evaluation: -full scale, +1 mV, +full scale, -1 mV
EXPECTED = (False, True, True, False)
SMALL = (1, 3)
# q is read this long before the evaluation ends
READ_BEFORE = 5e-9


def decisions(time, q, qb, vdd, period):
    """q high at the end of each evaluation, and whether qb is its complement there."""
    instants = START + (np.arange(len(EXPECTED)) + 0.5) * period - READ_BEFORE
    if instants[-1] > time[-1]:
        raise waves.BadWaveform("the run ends before the last decision")
    high = np.interp(instants, time, q) > vdd / 2
    complement = (np.interp(instants, time, qb) > vdd / 2) != high
    return high, complement


def delay(time, clock, q, vdd, period):
    """Worst time from the rising clock edge to q crossing half the supply, over the small decisions."""
    worst = -np.inf
    for cycle in SMALL:
        after = START + (cycle - 0.25) * period
        edge = waves.crossing(time, clock, vdd / 2, rising=True, after=after)
        output = waves.crossing(time, q, vdd / 2, rising=EXPECTED[cycle], after=edge)
        if output > edge + period / 2:
            raise waves.BadWaveform(f"q did not switch in evaluation {cycle}")
        worst = max(worst, output - edge)
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    table = waves.read_table(os.path.join(folder, "comparator.txt"), ["v(clk)", "v(q)", "v(qb)"])
    time = table["time"]
    high, complement = decisions(time, table["v(q)"], table["v(qb)"], vdd, period)
    right = bool(np.all(high == np.array(EXPECTED)) and np.all(complement))
    print(f"resolves = {int(right)}")
    print(f"delay_ns = {delay(time, table['v(clk)'], table['v(q)'], vdd, period) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"comparator: {error}")
