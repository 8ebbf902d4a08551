"""Post-processing of settle: for each step, the time from the p2 edge until x1 stays within 0.1 % of the step."""

import os
import sys

import numpy as np

import waves

START = 2e-6
# each step's name and the level of x1 that it must end within LEVEL_BAND of. the levels move together by
# about 20 mV over the corners, with x1 at the first clock edge
STEPS = (("mid", -0.025), ("top", 0.445), ("bottom", -0.44))
LEVEL_BAND = 0.02
FINAL_WINDOW = 100e-9
# the clock resumes before p2 falls, and the switches' charge reaches x1 with p2's fall
BEFORE_FALL = 5e-9


def holds(time, p2, vdd, period):
    """(p2 edge, end) of every stretch after START where p2 stays high for more than a period. A hold that
    lasts to the end of the run ends there."""
    rises, falls = waves.crossings(time, p2, vdd / 2)
    found = []
    for rise in rises[rises > START]:
        later = falls[falls > rise]
        end = later[0] - BEFORE_FALL if later.size else time[-1]
        if end - rise > period:
            found.append((rise, end))
    return found


def step(time, x1, edge, end):
    """Size and settling time of one held step, with its final value the mean of x1 over the hold's last
    FINAL_WINDOW."""
    if end - edge < 2 * FINAL_WINDOW:
        raise waves.BadWaveform(f"the hold from {edge * 1e6:.4f} us is too short to settle")
    inside = time <= end
    last = inside & (time >= end - FINAL_WINDOW)
    final = float(np.mean(x1[last]))
    size = final - float(np.interp(edge, time, x1))
    settling = waves.settle_time(time[inside], x1[inside], edge, final, 1e-3 * abs(size))
    return final, size, settling


def measure(time, x1, p2, vdd, period):
    """Each step's end level, size and settling time by name, in the order of STEPS."""
    found = holds(time, p2, vdd, period)
    if len(found) != len(STEPS):
        raise waves.BadWaveform(f"{len(found)} held steps where the bench makes {len(STEPS)}")
    results = {}
    for (name, level), (edge, end) in zip(STEPS, found):
        final, size, settling = step(time, x1, edge, end)
        if abs(final - level) > LEVEL_BAND:
            raise waves.BadWaveform(f"the {name} step ends at {final * 1e3:.1f} mV, not within "
                                    f"{LEVEL_BAND * 1e3:.0f} mV of {level * 1e3:.0f} mV")
        results[name] = (final, size, settling)
    return results


def worst(results):
    """Name of the step that settles last."""
    return max(results, key=lambda name: results[name][2])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    table = waves.read_table(os.path.join(folder, "settle.txt"), ["v(x1p)", "v(x1n)", "v(p2)"])
    results = measure(table["time"], table["v(x1p)"] - table["v(x1n)"], table["v(p2)"], vdd, period)
    for name, (final, size, settling) in results.items():
        print(f"end_{name}_mv = {final * 1e3:.3f}")
        print(f"step_{name}_mv = {size * 1e3:.3f}")
        print(f"t_settle_{name}_ns = {settling * 1e9:.3f}")
    print(f"t_settle_ns = {results[worst(results)][2] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"settle: {error}")
