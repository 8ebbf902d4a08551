"""Post-processing of clockgen: non-overlap gaps, phase order and supply current."""

import os
import sys

import numpy as np

import waves

# each group lists its phase, its complement, its delayed phase and the delayed complement
GROUPS = {"p1": ["p1", "p1b", "p1d", "p1db"], "p2": ["p2", "p2b", "p2d", "p2db"]}

# a line counts as off only within this fraction of the supply from its off level
OFF_BAND = 0.1


def leave_off(time, signal, low_active, vdd, after, before):
    """When a line leaves its off band after 'after'. It must do so before 'before'."""
    level = vdd * (1 - OFF_BAND) if low_active else vdd * OFF_BAND
    return _within(waves.crossing(time, signal, level, rising=not low_active, after=after), before)


def enter_off(time, signal, low_active, vdd, after, before):
    """When a line enters its off band after 'after'. It must do so before 'before'."""
    level = vdd * (1 - OFF_BAND) if low_active else vdd * OFF_BAND
    return _within(waves.crossing(time, signal, level, rising=low_active, after=after), before)


def midpoint(time, signal, rising, vdd, after, before):
    return _within(waves.crossing(time, signal, vdd / 2, rising=rising, after=after), before)


def _within(instant, before):
    if instant >= before:
        raise waves.BadWaveform("a phase line did not switch within its half cycle")
    return instant


def timing(time, lines, clock, vdd):
    """Worst gap, phase order and shortest bottom-plate delay over every clock edge of the run.

    lines maps each phase name to its waveform. The gap runs from the last line of the group that opens
    entering its off band to the first line of the other group leaving its own.
    """
    rises, falls = waves.crossings(time, clock, vdd / 2)
    edges = sorted([(instant, "p2", "p1") for instant in rises] + [(instant, "p1", "p2") for instant in falls])
    if len(edges) < 2:
        raise waves.BadWaveform("fewer than two clock edges")
    gaps, lates, order = [], [], True
    for index, (edge, opening, closing) in enumerate(edges):
        after = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        off = [enter_off(time, lines[name], name.endswith("b"), vdd, edge, after) for name in GROUPS[opening]]
        on = [leave_off(time, lines[name], name.endswith("b"), vdd, edge, after) for name in GROUPS[closing]]
        gaps.append(min(on) - max(off))
        for group, turning_off in ((opening, True), (closing, False)):
            phase, complement, late, late_complement = GROUPS[group]
            # active-high lines fall as they open, complements rise
            times = {name: midpoint(time, lines[name], turning_off == name.endswith("b"), vdd, edge, after)
                     for name in GROUPS[group]}
            order &= times[late] > times[phase] and times[late_complement] > times[complement]
            if turning_off:
                lates.append(min(times[late] - times[phase], times[late_complement] - times[complement]))
    return min(gaps), order, min(lates)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = [name for group in GROUPS.values() for name in group]
    table = waves.read_table(os.path.join(folder, "clockgen.txt"), ["v(clk)", "i(vsup)"] + [f"v({name})" for name in names])
    time = table["time"]
    lines = {name: table[f"v({name})"] for name in names}
    gap, order, late = timing(time, lines, table["v(clk)"], vdd)

    rises, _ = waves.crossings(time, table["v(clk)"], vdd / 2)
    start, stop = rises[0], rises[-1]
    inside = (time >= start) & (time <= stop)
    current = -np.trapezoid(table["i(vsup)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])

    print(f"gap_ns = {gap * 1e9:.4f}")
    print(f"order_ok = {int(order)}")
    print(f"late_ns = {late * 1e9:.4f}")
    print(f"supply_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"clockgen: {error}")
