"""Figures from transient waveforms written by ngspice's wrdata (single scale, vector names)."""

import math
import os

import numpy as np


class BadWaveform(Exception):
    pass


def read_table(path, wanted):
    """Columns by name from a wrdata file. A missing file, column or number raises BadWaveform."""
    if not os.path.isfile(path):
        raise BadWaveform(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        rows = []
        for number, line in enumerate(stream, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise BadWaveform(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise BadWaveform(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise BadWaveform(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadWaveform(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    found = {}
    for name in ["time", *wanted]:
        if name.lower() not in columns:
            raise BadWaveform(f"{path}: no column {name} (has {', '.join(header[:12])})")
        found[name] = columns[name.lower()]
    if np.any(np.diff(found["time"]) < 0):
        raise BadWaveform(f"{path}: time runs backwards")
    return found


def sample_times(start, period, first, count, phase=0.75):
    """One instant a clock cycle, at a fraction phase of the period after the cycle's rising clock edge."""
    return start + (first + np.arange(count) + phase) * period


def bits(time, signal, instants, threshold):
    """+1 or -1 at each instant, from the signal against the threshold."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise BadWaveform("a sampling instant lies outside the run")
    return np.where(np.interp(instants, time, signal) > threshold, 1.0, -1.0)


def settle_time(time, signal, after, final, tolerance):
    """Time from 'after' until the signal stays within tolerance of final. It must settle before the run ends."""
    window = time >= after
    if not np.any(window) or tolerance <= 0:
        raise BadWaveform("nothing after the edge, or no tolerance")
    times, values = time[window], signal[window]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == values.size - 1:
        raise BadWaveform("the signal is still outside its band when the run ends")
    return times[last + 1] - after


def startup_time(time, common_modes, target, tolerance, ready, instants):
    """Time from 'ready' until every common mode, read at the instants, stays within tolerance of target."""
    instants = instants[instants >= ready]
    if instants.size == 0 or instants[-1] > time[-1]:
        raise BadWaveform("no reading instant inside the run after the supply is ready")
    outside = np.zeros(instants.size, dtype=bool)
    for mode in common_modes:
        outside |= np.abs(np.interp(instants, time, mode) - target) > tolerance
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return 0.0
    if late[-1] == instants.size - 1:
        raise BadWaveform("a common mode is still outside its band when the run ends")
    return instants[late[-1] + 1] - ready


def phase_ends(start, period, count, before=5e-9):
    """Instants just before each clock edge, where a switched-capacitor output has settled in its phase."""
    return start + np.arange(1, 2 * count + 1) * period / 2 - before


def crossing(time, signal, level, rising=True, after=-math.inf):
    """First time after 'after' that the signal crosses level in the given direction, interpolated."""
    above = signal > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise BadWaveform(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = edges[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossings(time, signal, level):
    """Every rising and every falling crossing of level, interpolated, as two arrays."""
    above = signal > level
    found = []
    for edges in (np.nonzero(above[1:] & ~above[:-1])[0], np.nonzero(~above[1:] & above[:-1])[0]):
        t0, t1, v0, v1 = time[edges], time[edges + 1], signal[edges], signal[edges + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found[0], found[1]


def average_power(time, sources, start, stop):
    """Mean power delivered by the sources over [start, stop]. Each source is (volts, amps into its + node)."""
    if not time[0] <= start < stop <= time[-1]:
        raise BadWaveform("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    total = 0.0
    for volts, amps in sources:
        power = -np.interp(grid, time, volts) * np.interp(grid, time, amps)
        total += np.trapezoid(power, grid) / (stop - start)
    return total
