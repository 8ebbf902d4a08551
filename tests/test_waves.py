import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waves  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square_stream(pattern, period, start, rise=1e-9, high=1.2, delay=20e-9):
    """A bitstream that changes a fixed delay after each cycle's start, with finite edges."""
    time, volts = [0.0], [high if pattern[0] > 0 else 0.0]
    for cycle, bit in enumerate(pattern):
        edge = start + cycle * period + delay
        level = high if bit > 0 else 0.0
        time += [edge, edge + rise]
        volts += [volts[-1], level]
    time.append(start + len(pattern) * period + delay)
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def test_read_table_known_columns():
    table = waves.read_table(os.path.join(CASES, "short_table.txt"), ["v(a)", "i(vs)"])
    assert table["v(a)"].tolist() == [0.0, 1.0, 2.0]
    assert table["time"][1] == pytest.approx(1e-6)


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt", "absent_table.txt"])
def test_read_table_refuses_bad_files(name):
    with pytest.raises(waves.BadWaveform):
        waves.read_table(os.path.join(CASES, name), ["v(a)"])


def test_read_table_refuses_missing_column():
    with pytest.raises(waves.BadWaveform):
        waves.read_table(os.path.join(CASES, "short_table.txt"), ["v(b)"])


def test_density_of_known_stream():
    period, start = 1 / 2.56e6, 2e-6
    pattern = [1, 1, 1, -1] * 80
    time, volts = square_stream(pattern, period, start)
    stream = waves.bits(time, volts, waves.sample_times(start, period, 64, 256), 0.6)
    assert stream.mean() == pytest.approx(0.5)
    assert stream[:4].tolist() == [1, 1, 1, -1]


def test_density_sign_follows_level():
    period, start = 1 / 2.56e6, 2e-6
    pattern = [-1, -1, -1, 1] * 80
    time, volts = square_stream(pattern, period, start)
    stream = waves.bits(time, volts, waves.sample_times(start, period, 64, 256), 0.6)
    assert stream.mean() == pytest.approx(-0.5)


def test_bits_outside_run_fail():
    with pytest.raises(waves.BadWaveform):
        waves.bits(np.array([0.0, 1e-6]), np.array([0.0, 1.2]), np.array([2e-6]), 0.6)


def test_settle_time_of_exponential():
    tau, step = 10e-9, 0.285
    time = np.linspace(0, 300e-9, 30001)
    signal = step * (1 - np.exp(-np.clip(time - 50e-9, 0, None) / tau))
    found = waves.settle_time(time, signal, 50e-9, step, 1e-3 * step)
    assert found == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waves.BadWaveform):
        waves.settle_time(time, np.sin(2e7 * time), 0.0, 0.0, 1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_startup_takes_the_later_loop(order):
    time = np.linspace(0, 20e-6, 20001)
    early = 0.6 + 0.2 * np.exp(-time / 0.5e-6)
    late = 0.6 - 0.2 * np.exp(-time / 2e-6)
    modes = [early, late]
    found = waves.startup_time(time, [modes[order[0]], modes[order[1]]], 0.6, 0.03, 0.9e-6, time)
    expected = 2e-6 * math.log(0.2 / 0.03) - 0.9e-6
    assert found == pytest.approx(expected, rel=0.01)


def test_startup_reads_only_the_settled_instants():
    period, start = 1 / 2.56e6, 2e-6
    time = np.linspace(0, 20e-6, 200001)
    glitch = 0.1 * (np.mod(time - start, period / 2) < 5e-9) * (time > start)
    mode = 0.6 + 0.2 * np.exp(-time / 2e-6) + glitch
    instants = np.concatenate((time[(time >= 0.9e-6) & (time < start)], waves.phase_ends(start, period, 40)))
    found = waves.startup_time(time, [mode], 0.6, 0.03, 0.9e-6, instants)
    settled = 2e-6 * math.log(0.2 / 0.03) - 0.9e-6
    assert settled <= found <= settled + period / 2
    assert waves.startup_time(time, [mode], 0.6, 0.03, 0.9e-6, time) > 15e-6


def test_startup_unsettled_at_the_end_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(waves.BadWaveform):
        waves.startup_time(time, [0.6 + 0.1 * time / 10e-6], 0.6, 0.03, 0.9e-6, time)


def test_phase_ends_fall_before_each_edge():
    ends = waves.phase_ends(2e-6, 400e-9, 2)
    assert np.allclose(ends, [2.195e-6, 2.395e-6, 2.595e-6, 2.795e-6])


def test_average_power_sign_and_value():
    time = np.linspace(0, 10e-6, 1001)
    volts = np.full_like(time, 1.2)
    amps = np.full_like(time, -100e-6)
    assert waves.average_power(time, [(volts, amps)], 1e-6, 9e-6) == pytest.approx(120e-6)
    assert waves.average_power(time, [(volts, -amps)], 1e-6, 9e-6) == pytest.approx(-120e-6)


def test_average_power_counts_a_short_spike():
    time = np.array([0, 1e-6, 1e-6 + 1e-10, 1e-6 + 2e-10, 1e-6 + 3e-10, 2e-6])
    amps = np.array([0, 0, 0, -1e-3, 0, 0])
    volts = np.full_like(time, 1.0)
    assert waves.average_power(time, [(volts, amps)], 0.0, 2e-6) == pytest.approx(1e-3 * 2e-10 / 2 / 2e-6, rel=0.01)


def test_average_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.BadWaveform):
        waves.average_power(time, [(time, time)], 0.5e-6, 2e-6)


def test_crossing_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert waves.crossing(time, signal, 0.5) == pytest.approx(0.5)
    assert waves.crossing(time, signal, 0.5, rising=False) == pytest.approx(1.5)
    assert waves.crossing(time, signal, 0.5, after=1.0) == pytest.approx(2.5)
