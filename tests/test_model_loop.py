import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import loop, modulator, spectrum  # noqa: E402

COUNT = 2 ** 16


def tone(amplitude=0.5, count=COUNT, bin=25):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(count) / count)


def test_ideal_parameters_give_the_ideal_loop():
    inputs = modulator.sine(0.6, 1 / 300, 3000, seed=3)
    bits = np.array(modulator.bitstream(inputs)) * 2 - 1
    assert np.array_equal(loop.run(loop.Parameters(), inputs).decisions, bits)


def test_states_are_those_the_comparator_sees():
    result = loop.run(loop.Parameters(), [0.2, 0.2, 0.2])
    assert result.x1[:3] == pytest.approx([0, -0.2, 0.1])
    assert result.x2[:3] == pytest.approx([0, -0.25, -0.1])
    assert list(result.decisions) == [1, -1, -1]


def test_linear_settling_leaves_exp_of_minus_time_over_tau():
    bandwidth = 10e6
    tau = 1 / (2 * math.pi * bandwidth)
    assert loop.settle(0.1, 3 * tau, bandwidth, math.inf) == pytest.approx(0.1 * (1 - math.exp(-3)))
    assert loop.settle(-0.1, 3 * tau, bandwidth, math.inf) == pytest.approx(-0.1 * (1 - math.exp(-3)))


def test_slewing_then_linear():
    bandwidth, slew = 10e6, 10e6
    tau = 1 / (2 * math.pi * bandwidth)
    step = 0.5
    slewing = step / slew - tau
    assert loop.settle(step, slewing / 2, bandwidth, slew) == pytest.approx(slew * slewing / 2)
    assert loop.settle(-step, slewing + tau, bandwidth, slew) == pytest.approx(-(step - slew * tau * math.exp(-1)))
    # a step below the slew limit is linear
    assert loop.settle(0.01, tau, bandwidth, slew) == pytest.approx(0.01 * (1 - math.exp(-1)))


def test_leak_is_the_sampling_ratio_over_the_gain():
    assert loop.leak(0.25, 1000) == pytest.approx(1 - 0.25e-3)
    assert loop.leak(0.75, math.inf) == 1.0


def test_clipping_holds_the_states_within_the_swing():
    result = loop.run(loop.Parameters(swing1=0.3, swing2=0.2), tone(0.7))
    assert np.max(np.abs(result.x1)) <= 0.5 + 1e-12
    assert np.max(np.abs(result.x2)) <= 1 / 3 + 1e-12


def test_low_gain_raises_the_in_band_noise():
    ideal = spectrum.sndr(loop.run(loop.Parameters(), tone()).decisions, 25)
    leaky = spectrum.sndr(loop.run(loop.Parameters(gain1=20, gain2=20), tone()).decisions, 25)
    assert leaky < ideal - 6
    high = spectrum.sndr(loop.run(loop.Parameters(gain1=1e4, gain2=1e4), tone()).decisions, 25)
    assert high > ideal - 1.5


def test_slow_ota_costs_sndr_and_fast_one_does_not():
    ideal = spectrum.sndr(loop.run(loop.Parameters(), tone()).decisions, 25)
    fast = loop.Parameters(bandwidth1=20e6, bandwidth1_p1=20e6, bandwidth2=20e6, slew1=15e6, slew2=15e6,
                           transfer_time=180e-9, sample_time=180e-9)
    assert spectrum.sndr(loop.run(fast, tone()).decisions, 25) == pytest.approx(ideal, abs=1)
    starved = loop.Parameters(slew1=0.2e6, bandwidth1=20e6, transfer_time=180e-9)
    assert spectrum.sndr(loop.run(starved, tone()).decisions, 25) < ideal - 10


def test_noise_sets_the_floor_and_is_seeded():
    # 400 uV a sample is an in-band floor of 400 uV / sqrt(128), 35 uV, beside 212 mV rms of tone (75.6 dB),
    # and the quantisation noise of the ideal loop adds to it
    noisy = loop.Parameters(noise=400e-6)
    found = spectrum.sndr(loop.run(noisy, tone(), seed=4).decisions, 25)
    ideal = spectrum.sndr(loop.run(loop.Parameters(), tone()).decisions, 25)
    thermal = 20 * math.log10(0.3 / math.sqrt(2) / (400e-6 / math.sqrt(128)))
    expected = -10 * math.log10(10 ** (-thermal / 10) + 10 ** (-ideal / 10))
    assert found == pytest.approx(expected, abs=1.5)
    first = loop.run(noisy, tone(count=500), seed=4).decisions
    assert np.array_equal(first, loop.run(noisy, tone(count=500), seed=4).decisions)
    assert not np.array_equal(first, loop.run(noisy, tone(count=500), seed=5).decisions)


def test_ripple_at_fs_minus_2_khz_lands_at_2_khz():
    # 20 mV through an input-referred gain of 0.01 is 200 uV against 0.6 V, -69.5 dBFS
    coupled = loop.Parameters(supply_to_input=0.01)
    result = loop.run(coupled, np.zeros(COUNT), ripple=(0.02, spectrum.CLOCK - 2e3), seed=1)
    assert spectrum.spur_dbfs(result.decisions, 2e3) == pytest.approx(20 * math.log10(0.02 * 0.01 / 0.6), abs=0.5)
    none = loop.run(loop.Parameters(), np.zeros(COUNT), ripple=(0.02, spectrum.CLOCK - 2e3), seed=1)
    assert spectrum.spur_dbfs(none.decisions, 2e3) < -120


@pytest.mark.parametrize("bad", [[0.1, float("nan")], [[0.1, 0.2]], ["x"]])
def test_garbled_inputs_fail(bad):
    with pytest.raises(ValueError):
        loop.run(loop.Parameters(), bad)
