"""The ideal second-order loop of the modulator, stepped one clock at a time."""

import math
import random
from dataclasses import dataclass

A1 = 0.25
C2 = 0.5
A2 = 0.25


@dataclass(frozen=True)
class State:
    x1: float = 0.0
    x2: float = 0.0


def decision(state):
    return 1 if state.x2 >= 0 else -1


def step(state, u):
    """The next state and this clock's decision v (+1 or -1) for an input u in units of full scale."""
    if not math.isfinite(u):
        raise ValueError(f"input {u!r} is not a finite number")
    v = decision(state)
    x1 = state.x1 + A1 * (u - v)
    x2 = state.x2 + C2 * state.x1 - A2 * v
    return State(x1, x2), v


def bitstream(inputs, state=State()):
    """The bits, (v + 1) / 2, for a sequence of inputs, from the given state."""
    bits = []
    for u in inputs:
        state, v = step(state, u)
        bits.append((v + 1) // 2)
    return bits


def dc(level, count, seed, dither=1e-3):
    """A DC input with a small seeded Gaussian dither, which keeps rational levels off limit cycles."""
    noise = random.Random(seed)
    return [level + noise.gauss(0, dither) for _ in range(count)]


def sine(amplitude, cycles_per_sample, count, seed, dither=1e-3):
    noise = random.Random(seed)
    return [amplitude * math.sin(2 * math.pi * cycles_per_sample * index) + noise.gauss(0, dither)
            for index in range(count)]
