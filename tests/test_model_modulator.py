import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import modulator  # noqa: E402


def test_two_steps_by_hand():
    state, v = modulator.step(modulator.State(), 0.2)
    assert v == 1
    assert (state.x1, state.x2) == pytest.approx((-0.2, -0.25))
    state, v = modulator.step(state, 0.2)
    assert v == -1
    assert (state.x1, state.x2) == pytest.approx((0.1, -0.1))


def test_decision_is_the_sign_of_the_second_integrator():
    assert modulator.decision(modulator.State(x1=-5, x2=0.01)) == 1
    assert modulator.decision(modulator.State(x1=5, x2=-0.01)) == -1


@pytest.mark.parametrize("level", [-0.8, -0.3, 0.0, 0.45, 0.9])
def test_bit_density_follows_a_dc_input(level):
    bits = modulator.bitstream(modulator.dc(level, 8192, seed=2))
    assert 2 * sum(bits) / len(bits) - 1 == pytest.approx(level, abs=2e-3)


def test_loop_stays_bounded_on_a_large_sine():
    state = modulator.State()
    largest = 0
    for u in modulator.sine(0.8, 1 / 512, 8192, seed=4):
        state, _ = modulator.step(state, u)
        largest = max(largest, abs(state.x1), abs(state.x2))
    assert largest < 2


def test_sources_are_seeded():
    assert modulator.dc(0.1, 50, seed=9) == modulator.dc(0.1, 50, seed=9)
    assert modulator.dc(0.1, 50, seed=9) != modulator.dc(0.1, 50, seed=10)
    assert modulator.sine(0.5, 0.01, 50, seed=9) == modulator.sine(0.5, 0.01, 50, seed=9)


def test_sine_has_its_amplitude_and_period():
    wave = modulator.sine(0.5, 1 / 100, 400, seed=1, dither=0)
    assert max(wave) == pytest.approx(0.5)
    assert wave[25] == pytest.approx(0.5)
    assert wave[75] == pytest.approx(-0.5)


@pytest.mark.parametrize("u", [math.nan, math.inf])
def test_non_finite_input_raises(u):
    with pytest.raises(ValueError):
        modulator.step(modulator.State(), u)
