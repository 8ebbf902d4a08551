"""The modulator loop with the circuit's own limits, stepped one clock at a time.

States and inputs are in units of full scale, the 0.6 V differential reference, as in model.modulator.
Every voltage parameter is differential, in volts, and every time in seconds.
"""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from model import modulator


@dataclass(frozen=True)
class Parameters:
    reference: float = 0.6
    clock: float = 2.56e6

    # loop coefficients
    a1: float = modulator.A1
    c2: float = modulator.C2
    a2: float = modulator.A2

    # DC gain of each OTA (V/V)
    gain1: float = math.inf
    gain2: float = math.inf

    # beta GBW in Hz: OTA1 in p2 (charge transfer) and p1 (driving Cs2x), OTA2 in p2
    bandwidth1: float = math.inf
    bandwidth1_p1: float = math.inf
    bandwidth2: float = math.inf

    # slew rate (V/s) and output swing (V) of each OTA
    slew1: float = math.inf
    slew2: float = math.inf
    swing1: float = math.inf
    swing2: float = math.inf

    # time that each phase's switches conduct
    transfer_time: float = 0.5 / 2.56e6
    sample_time: float = 0.5 / 2.56e6

    # input-referred noise of one sample (V rms)
    noise: float = 0.0

    # rail ripple to x1 in p2 (Hvdd, V/V), and the same referred to the input (Hvdd / Hsig)
    supply_to_x1: float = 0.0
    supply_to_input: float = 0.0


class Result(NamedTuple):
    decisions: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


def settle(step, time, bandwidth, slew):
    """The part of an output step that an OTA completes in time: slewing at slew while the linear slope
    step / tau would exceed it, then a single-pole exponential with tau = 1 / (2 pi bandwidth)."""
    if math.isinf(bandwidth):
        return step
    tau = 1 / (2 * math.pi * bandwidth)
    size = abs(step)
    if size <= slew * tau:
        return step * (1 - math.exp(-time / tau))
    slewing = size / slew - tau
    if time <= slewing:
        return math.copysign(slew * time, step)
    return math.copysign(size - slew * tau * math.exp(-(time - slewing) / tau), step)


def leak(coefficient, gain):
    """Pole of a switched-capacitor integrator whose sampling capacitors sum to coefficient times Ci."""
    return 1.0 if math.isinf(gain) else 1 - coefficient / gain


def clip(value, swing):
    return min(max(value, -swing), swing)


def step(parameters, x1, x2, v, u, ripple=0.0):
    """The states one clock later, from the states x1 and x2 at a clock edge, the decision v taken there and the
    input u of the cycle, which carries the cycle's noise and input-referred ripple. ripple is the rail's ripple
    on OTA1's output while Cs2x samples it, in units of full scale."""
    p = parameters
    scale = p.reference
    slew1, slew2 = p.slew1 / scale, p.slew2 / scale

    # p1: OTA1 charges Cs2x to x1, plus the ripple that its output carries
    seen = settle(x1, p.sample_time, p.bandwidth1_p1, slew1) + ripple

    # p2: both integrators take their charge
    step1 = p.a1 * (u - v)
    step2 = p.c2 * seen - p.a2 * v
    x1 = clip(leak(p.a1, p.gain1) * x1 + settle(step1, p.transfer_time, p.bandwidth1, slew1), p.swing1 / scale)
    x2 = clip(leak(p.c2 + p.a2, p.gain2) * x2 + settle(step2, p.transfer_time, p.bandwidth2, slew2), p.swing2 / scale)
    return x1, x2


def run(parameters, inputs, x1=0.0, x2=0.0, seed=0, ripple=None):
    """Decisions (+1 or -1) for a sequence of inputs in units of full scale, with the states x1 and x2 that
    the comparator sees at each clock. ripple is (amplitude in V, frequency in Hz) on the rail."""
    p = parameters
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a sequence of finite numbers")
    count = len(inputs)
    scale = p.reference

    # noise and ripple, drawn ahead
    generator = np.random.default_rng(seed)
    noise = generator.normal(0.0, p.noise / scale, count) if p.noise > 0 else np.zeros(count)
    ripple_p1 = np.zeros(count)
    ripple_p2 = np.zeros(count)
    if ripple is not None:
        amplitude, frequency = ripple
        start = np.arange(count) / p.clock
        ripple_p1 = amplitude / scale * np.sin(2 * np.pi * frequency * (start + 0.5 / p.clock))
        ripple_p2 = amplitude / scale * np.sin(2 * np.pi * frequency * (start + 1 / p.clock))

    decisions = np.empty(count, dtype=int)
    states1 = np.empty(count)
    states2 = np.empty(count)
    for k in range(count):
        states1[k], states2[k] = x1, x2
        v = 1 if x2 >= 0 else -1
        decisions[k] = v
        u = inputs[k] + noise[k] + p.supply_to_input * ripple_p2[k]
        x1, x2 = step(p, x1, x2, v, u, p.supply_to_x1 * ripple_p1[k])

    return Result(decisions, states1, states2)
