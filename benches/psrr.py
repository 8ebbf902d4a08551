"""Post-processing of psrr: integrator 1 held in p2 at each state of the table below, the 1 MHz tone at its
output from the references and from vdd."""

import math
import os
import re
import sys
from typing import NamedTuple

import numpy as np

import waves

FREQUENCY = 1e6
PERIOD = 1 / 2.56e6
START = 1.5e-6
SETTLE = 0.5e-6
WINDOW = 1e-6
# the harmonics of the ripple leak into a fundamental fitted with a drift over one period, so they are fitted too
HARMONICS = 3
# the table is written with nine digits, so the run goes on past the last window
OVERRUN = 0.05e-6
POINTS_PER_PERIOD = 400
# a held x1 further than this from its target fails the run. every hold of 30 samples at ss_cold landed within
# 7 mV of its target
TOLERANCE = 0.03
NAMES = ["v(x1p)", "v(x1n)", "v(vsupply)", "v(vrp_src)", "v(vrn_src)", "v(p2)", "v(q)"]
# the schedule starts with its first line of parameters, since a sign-off run drops the comments of its decks
BLOCK_START = ".param hold1="
BLOCK_END = "rin vin_src vinn 500\n"
TRAN = re.compile(r"(?m)^tran 2n \S+ 0 \S+ uic$")


class State(NamedTuple):
    name: str
    target: float
    decision: int
    decisions: tuple
    input: float


class Held(NamedTuple):
    state: State
    level: float
    supply_gain: float
    psrr_db: float


# decisions from the supply ramp at zero input, ahead of the first state's own cycles
LEAD = (-1, 1, -1, 1)

# x1 is differential, in volts. each p2 adds a1 (vin - 0.6 v) to it, with a1 = 1/4, vin the input sampled in
# the p1 before and v the decision, which sets the reference of each plate in p2 (q high for +1, with the p
# plate on vrefp). at its peaks the loop has just stepped outwards, so the model (model/loop.py, tones of 0.5
# and 0.75 of full scale) holds every x1 above +0.35 V with v = -1 and every x1 below -0.35 V with v = +1.
# near zero both decisions occur. zero with v = +1 read at least 8 dB above the worst state at each corner
# without mismatch, and 9.4 dB in each of 30 samples at ss_cold, while v = -1 came within 2.2 dB at ff_cold,
# so zero is held with v = -1 only.
# each state is reached by its decisions at one DC input from the one before, with x2 within 0.45 V. moving
# x2 by up to 0.3 V changed a held state's figure by at most 0.2 dB at ss_cold.
# x1's common mode is still 19 mV high after the first six cycles at ss_cold, so zero, the state furthest
# above the worst there, is held first. a run with eight more cycles ahead of the first hold read every figure
# at most 0.6 dB lower, and the worst state 0.3 dB lower (ss_cold, no mismatch)
STATES = (
    State("zero", 0.0, -1, (-1, -1), -0.6),
    State("m041", -0.41, 1, (1, 1), -0.22),
    State("m049", -0.49, 1, (1,), 0.28),
    State("p041", 0.41, -1, (-1, -1, -1), 0.6),
    State("p049", 0.49, -1, (-1,), -0.28),
)


def check_states(states):
    if not states or len({state.name for state in states}) != len(states):
        raise ValueError("the states need distinct names")
    for state in states:
        if state.decision not in (-1, 1) or not state.decisions or state.decisions[-1] != state.decision:
            raise ValueError(f"state {state.name}: its last decision must be its held decision, +1 or -1")
        if set(state.decisions) - {-1, 1} or abs(state.input) > 0.6:
            raise ValueError(f"state {state.name}: decisions of +1 or -1 and an input within +-0.6 V")


def step(x1, x2, v, inputs):
    """x1 and x2 one cycle on by the integrator equations, in volts."""
    return x1 + 0.25 * (inputs - 0.6 * v), x2 + 0.5 * x1 - 0.15 * v


def ideal_levels(states, lead=LEAD):
    """(x1, x2) at each hold, from both integrators at zero."""
    x1 = x2 = 0.0
    found = []
    for inputs, decisions in [(0.0, lead)] + [(state.input, state.decisions) for state in states]:
        for v in decisions:
            x1, x2 = step(x1, x2, v, inputs)
        found.append((x1, x2))
    return found[1:]


def timing(frequency):
    """(window, reference) for a tone at frequency: whole periods in each window and at least WINDOW, and the
    reference tone on for whole periods, so that the second reference source cancels the first exactly, with
    at least SETTLE ahead of the reference window."""
    window = math.ceil(WINDOW * frequency - 1e-9) / frequency
    return window, math.ceil((window + SETTLE) * frequency - 1e-9) / frequency


def schedule(states, frequency=FREQUENCY, lead=LEAD):
    """(hold start, window) of each state, and the reference window. The first state holds through the
    reference tone, which starts with the hold and ends at tvdd, and then through the ripple, which stays on
    from tvdd."""
    window, reference = timing(frequency)
    start = START + (len(lead) + len(states[0].decisions) - 1) * PERIOD
    tvdd = start + reference
    end = tvdd + SETTLE + window
    holds = [(start, (tvdd + SETTLE, end))]
    for state in states[1:]:
        start = end + (len(state.decisions) - 0.5) * PERIOD
        end = start + SETTLE + window
        holds.append((start, (start + SETTLE, end)))
    return holds, (tvdd - window, tvdd)


def tran(states, frequency=FREQUENCY, lead=LEAD):
    holds, _ = schedule(states, frequency, lead)
    stop = math.ceil((holds[-1][1][1] + OVERRUN) * 1e8) / 1e2
    step = min(10.0, 1e9 / frequency / 50)
    return f"tran 2n {stop:.12g}u 0 {step:.6g}n uic"


def stimulus(states, lead=LEAD):
    """The deck's hold schedule and its clock, decision and input sources. Each source changes a quarter
    period after a rising clock edge, inside p1, as the latch's decision does."""
    check_states(states)
    count = len(lead) + len(states[0].decisions)
    params = [f".param hold1={{t0+{count - 1}*tper}} tref={{hold1}} tvdd={{tref+reference}} "
              "end1={tvdd+settle+window}"]
    cycles = []
    for index, v in enumerate(lead + states[0].decisions):
        inputs = 0.0 if index < len(lead) else states[0].input
        cycles.append((f"t0+{index - 0.5:g}*tper" if index else None, f"t0+{index:g}*tper" if index else "t0",
                       v, inputs))
    for number, state in enumerate(states[1:], start=2):
        base = f"end{number - 1}"
        params.append(f".param hold{number}={{{base}+{len(state.decisions) - 0.5:g}*tper}} "
                      f"end{number}={{hold{number}+settle+window}}")
        for index, v in enumerate(state.decisions):
            cycles.append((f"{base}+{index:g}*tper" if index else base, f"{base}+{index + 0.5:g}*tper", v,
                           state.input))

    clock = ["0 0 1u {vdd}"]
    for rise, fall, _, _ in cycles:
        if rise:
            clock.append(f"{{{rise}}} 0 {{{rise}+1n}} {{vdd}}")
        clock.append(f"{{{fall}}} {{vdd}} {{{fall}+1n}} 0")

    def source(level):
        last = level(*cycles[0][2:])
        points = [f"0 0 1u {last}" if "vdd" in last else f"0 {last}"]
        for rise, _, v, inputs in cycles[1:]:
            if level(v, inputs) != last:
                points.append(f"{{{rise}+tq}} {last} {{{rise}+tq+1n}} {level(v, inputs)}")
                last = level(v, inputs)
        return points

    def pwl(name, nodes, points):
        lines = [f"{name} {nodes} pwl({points[0]}", *[f"+ {point}" for point in points[1:]]]
        return lines[:-1] + [lines[-1] + ")"]

    def input_side(sign):
        return lambda v, inputs: "{vcm}" if inputs == 0 else f"{{vcm{sign * inputs / 2:+.6g}}}"

    lines = [*params, "",
             "* p1 through the ramp, then the cycles of each state, each hold in p2 ending at a rising edge",
             *pwl("vclk", "clk_src 0", clock), "rclk clk_src clk 50", "",
             "* bench logic for v, and the differential input that each state's cycles sample",
             *pwl("vq", "q_src 0", source(lambda v, inputs: "{vdd}" if v > 0 else "0")), "rq q_src q 50",
             *pwl("vqb", "qb_src 0", source(lambda v, inputs: "0" if v > 0 else "{vdd}")), "rqb qb_src qb 50",
             *pwl("vip", "vip_src 0", source(input_side(1))), "rip vip_src vinp 500",
             *pwl("vin", "vin_src 0", source(input_side(-1))), BLOCK_END.rstrip("\n")]
    return "\n".join(lines) + "\n"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"the deck has {text.count(old)} copies of '{old.strip()}'")
    return text.replace(old, new)


def with_states(text, states, frequency=FREQUENCY, lead=LEAD):
    """The deck with its hold schedule for another table of states, and its run to match."""
    if text.count("\n" + BLOCK_START) != 1 or text.count(BLOCK_END) != 1:
        raise ValueError("the deck has no single hold schedule")
    start, stop = text.index("\n" + BLOCK_START) + 1, text.index(BLOCK_END) + len(BLOCK_END)
    if stop < start:
        raise ValueError("the deck's hold schedule ends before it starts")
    text = text[:start] + stimulus(states, lead) + text[stop:]
    if len(TRAN.findall(text)) != 1:
        raise ValueError("the deck has no single tran line")
    return TRAN.sub(tran(states, frequency, lead), text)


def retimed(text, frequency, states=STATES):
    """The deck with its tones at frequency and each window stretched to whole periods."""
    window, reference = timing(frequency)
    text = replace_once(text, "fripple=1meg ", f"fripple={frequency:.9g} ")
    text = replace_once(text, " window=1u ", f" window={window:.12g} ")
    text = replace_once(text, " reference=2u\n", f" reference={reference:.12g}\n")
    return with_states(text, states, frequency)


def tone(time, signal, frequency, window):
    """(amplitude, level) of the tone at frequency over a window of whole periods, fitted with an offset, a
    drift and the tone's harmonics. The level is the fitted offset, the signal's value at the middle of the
    window."""
    start, stop = window
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise waves.BadWaveform(f"window {start:g} to {stop:g} s is not a whole number of periods")
    if start < time[0] or stop > time[-1]:
        raise waves.BadWaveform(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, int(round(periods)) * POINTS_PER_PERIOD, endpoint=False)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), grid - (start + stop) / 2]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.sin(harmonic * angle), np.cos(harmonic * angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(np.hypot(fit[2], fit[3])), float(fit[0])


def check_hold(table, state, window):
    """The clock held in p2 over the window, with the state's decision on q."""
    inside = (table["time"] >= window[0]) & (table["time"] <= window[1])
    if not inside.any():
        raise waves.BadWaveform(f"state {state.name}: no time points in its window")
    half = table["v(vsupply)"][inside] / 2
    if np.any(table["v(p2)"][inside] < half):
        raise waves.BadWaveform(f"state {state.name}: p2 is not held from {window[0]:g} to {window[1]:g} s")
    high = table["v(q)"][inside] > half
    if not np.all(high == (state.decision > 0)):
        raise waves.BadWaveform(f"state {state.name}: q does not hold v = {state.decision:+d} in its window")


def worst(held):
    if not held:
        raise waves.BadWaveform("no held states")
    return min(held, key=lambda found: found.psrr_db)


def rejection(table, states=STATES, frequency=FREQUENCY, tolerance=TOLERANCE, lead=LEAD):
    """Signal gain from the reference tone, and for each state its held x1, supply gain and PSRR in dB."""
    time = table["time"]
    output = table["v(x1p)"] - table["v(x1n)"]
    holds, reference_window = schedule(states, frequency, lead)
    reference, _ = tone(time, table["v(vrp_src)"] - table["v(vrn_src)"], frequency, reference_window)
    if reference < 1e-4:
        raise waves.BadWaveform(f"no reference tone in its window ({reference:.3g} V)")
    signal_gain = tone(time, output, frequency, reference_window)[0] / reference
    if not signal_gain > 0:
        raise waves.BadWaveform("no reference tone at the output")

    held = []
    for state, (_, window) in zip(states, holds):
        check_hold(table, state, window)
        supply, _ = tone(time, table["v(vsupply)"], frequency, window)
        if supply < 1e-4:
            raise waves.BadWaveform(f"state {state.name}: no supply tone in its window ({supply:.3g} V)")
        amplitude, level = tone(time, output, frequency, window)
        if not abs(level - state.target) <= tolerance:
            raise waves.BadWaveform(f"state {state.name}: x1 held at {level:.4f} V, more than {tolerance:g} V "
                                    f"from its target {state.target:+.2f} V")
        if not amplitude > 0:
            raise waves.BadWaveform(f"state {state.name}: no supply tone at the output")
        supply_gain = amplitude / supply
        held.append(Held(state, level, supply_gain, 20 * math.log10(signal_gain / supply_gain)))
    return signal_gain, held


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = waves.read_table(os.path.join(folder, "psrr.txt"), NAMES)
    signal_gain, held = rejection(table)
    print(f"signal_gain = {signal_gain:.6g}")
    for found in held:
        print(f"x1_{found.state.name}_v = {found.level:.4f}")
        print(f"psrr_x1_{found.state.name}_db = {found.psrr_db:.4f}")
    print(f"supply_gain = {worst(held).supply_gain:.6g}")
    print(f"psrr_db = {worst(held).psrr_db:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"psrr: {error}")
