import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator  # noqa: E402
import waves  # noqa: E402

VDD, PERIOD, EDGE = 1.2, 400e-9, 0.2e-9


def ramp_line(time, edges, first_high):
    """A rail-to-rail line toggling at each edge time with a short linear ramp."""
    level = np.full_like(time, VDD if first_high else 0.0)
    state = first_high
    for edge in edges:
        start, target = (VDD, 0.0) if state else (0.0, VDD)
        level = np.where(time >= edge, start + (target - start) * np.clip((time - edge) / EDGE, 0, 1), level)
        state = not state
    return level


def waveforms(outputs=(False, True, True, False), delays=(1e-9, 2e-9, 1e-9, 3e-9)):
    """The clock and q for four evaluations; q takes each decision its delay after the clock edge."""
    time = np.arange(0, comparator.START + 4 * PERIOD + 20e-9, 0.05e-9)
    rises = [comparator.START + cycle * PERIOD for cycle in range(4)]
    clock = ramp_line(time, sorted(rises + [rise + PERIOD / 2 for rise in rises]), first_high=False)
    toggles, state = [], True
    for rise, high, delay in zip(rises, outputs, delays):
        if high != state:
            toggles.append(rise + delay)
            state = high
    q = ramp_line(time, toggles, first_high=True)
    return time, clock, q, VDD - q


def test_known_decisions_and_delay():
    time, clock, q, qb = waveforms()
    high, complement = comparator.decisions(time, q, qb, VDD, PERIOD)
    assert high.tolist() == [False, True, True, False]
    assert complement.all()
    # the clock crosses half the supply 0.1 ns into its edge, q 0.1 ns into its own
    assert comparator.delay(time, clock, q, VDD, PERIOD) == pytest.approx(3e-9, abs=0.02e-9)


@pytest.mark.parametrize("delays, worst", [((1e-9, 2e-9, 1e-9, 5e-9), 5e-9), ((1e-9, 5e-9, 1e-9, 2e-9), 5e-9)])
def test_worst_small_decision_in_either_order(delays, worst):
    time, clock, q, _ = waveforms(delays=delays)
    assert comparator.delay(time, clock, q, VDD, PERIOD) == pytest.approx(worst, abs=0.02e-9)


def test_decision_with_memory_is_wrong():
    time, clock, q, qb = waveforms(outputs=(False, False, True, False))
    high, _ = comparator.decisions(time, q, qb, VDD, PERIOD)
    assert high.tolist() != list(comparator.EXPECTED)
    with pytest.raises(waves.BadWaveform):
        comparator.delay(time, clock, q, VDD, PERIOD)


def test_equal_outputs_are_not_a_decision():
    time, _, q, _ = waveforms()
    _, complement = comparator.decisions(time, q, q, VDD, PERIOD)
    assert not complement.any()


def test_short_run_fails():
    time, clock, q, qb = waveforms()
    keep = time < comparator.START + 3 * PERIOD
    with pytest.raises(waves.BadWaveform):
        comparator.decisions(time[keep], q[keep], qb[keep], VDD, PERIOD)


def test_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_FCLK", "2.5e6")
    with pytest.raises(waves.BadWaveform):
        comparator.main()
