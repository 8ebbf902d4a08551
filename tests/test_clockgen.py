import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clockgen  # noqa: E402
import waves  # noqa: E402

VDD, PERIOD, RAMP = 1.2, 400e-9, 0.5e-9


def line(time, edges, high_first):
    """A rail-to-rail line that toggles at each edge time with a linear ramp."""
    level = np.full_like(time, VDD if high_first else 0.0)
    state = high_first
    for edge in edges:
        target = 0.0 if state else VDD
        start = VDD if state else 0.0
        ramp = np.clip((time - edge) / RAMP, 0, 1)
        level = np.where(time >= edge, start + (target - start) * ramp, level)
        state = not state
    return level


def waveforms(rise_gap=0.0, fall_gap=0.0, swap=False, stuck=None):
    """Two clock cycles. A group opens 3 ns after its clock edge and its delayed lines 3 ns later; the other
    group closes 3 ns after that, plus the extra gap given for that edge."""
    time = np.arange(0, 2 * PERIOD + 50e-9, 0.01e-9)
    rises = [20e-9, 20e-9 + PERIOD]
    falls = [edge + PERIOD / 2 for edge in rises]
    clock = line(time, sorted(rises + falls), high_first=False)
    lines = {}
    # p2 is on before the first rising edge; p1 is off
    timing = {"p2": ([r + 3e-9 for r in rises], [f + 9e-9 + fall_gap for f in falls]),
              "p1": ([f + 3e-9 for f in falls], [r + 9e-9 + rise_gap for r in rises])}
    for group, (offs, ons) in timing.items():
        toggles = sorted(offs + ons)
        early = swap and group == "p1"
        late = [edge - 1e-9 if early and edge in offs else edge + 3e-9 for edge in toggles]
        on_first = group == "p2"
        lines[group] = line(time, toggles, on_first)
        lines[group + "b"] = line(time, toggles, not on_first)
        lines[group + "d"] = line(time, late, on_first)
        lines[group + "db"] = line(time, late, not on_first)
    if stuck:
        lines[stuck] = np.full_like(time, VDD)
    return time, lines, clock


def test_known_gap_order_and_delay():
    time, lines, clock = waveforms()
    gap, order, late = clockgen.timing(time, lines, clock, VDD)
    # the opening line reaches 10 % 0.45 ns into its ramp, the closing one leaves it 0.05 ns into its own
    assert gap == pytest.approx(2.6e-9, abs=0.02e-9)
    assert order
    assert late == pytest.approx(3e-9, abs=0.02e-9)


@pytest.mark.parametrize("rise_gap, fall_gap", [(1e-9, 0.0), (0.0, 1e-9)])
def test_worst_gap_in_either_half_cycle(rise_gap, fall_gap):
    time, lines, clock = waveforms(rise_gap=rise_gap, fall_gap=fall_gap)
    gap, _, _ = clockgen.timing(time, lines, clock, VDD)
    assert gap == pytest.approx(2.6e-9, abs=0.02e-9)
    time, lines, clock = waveforms(rise_gap=rise_gap + 1e-9, fall_gap=fall_gap + 1e-9)
    assert clockgen.timing(time, lines, clock, VDD)[0] == pytest.approx(3.6e-9, abs=0.02e-9)


def test_delayed_phase_before_its_phase_breaks_order():
    time, lines, clock = waveforms(swap=True)
    _, order, late = clockgen.timing(time, lines, clock, VDD)
    assert not order
    assert late == pytest.approx(-1e-9, abs=0.02e-9)


def test_overlap_reads_negative():
    time, lines, clock = waveforms(rise_gap=-4e-9)
    assert clockgen.timing(time, lines, clock, VDD)[0] < 0


def test_stuck_line_fails():
    time, lines, clock = waveforms(stuck="p2d")
    with pytest.raises(waves.BadWaveform):
        clockgen.timing(time, lines, clock, VDD)


def test_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(waves.BadWaveform):
        clockgen.main()


def test_crossings_lists_every_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rises, falls = waves.crossings(time, np.array([0.0, 1.0, 0.0, 1.0, 0.0]), 0.25)
    assert rises.tolist() == pytest.approx([0.25, 2.25])
    assert falls.tolist() == pytest.approx([1.75, 3.75])
