"""Agreement of the model with the transistors at +0.3 of full scale: bitstream density, and one step of the
integrator states."""

import dataclasses
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import held  # noqa: E402
import loopgain  # noqa: E402
from mod_dc import COUNT, FIRST, START  # noqa: E402
import model_blocks  # noqa: E402
import noise  # noqa: E402
import probes  # noqa: E402
import waves  # noqa: E402
from model import loop  # noqa: E402

DECK = os.path.join(ROOT, "benches", "agree.sp")
INTEGRATORS = {"x1": ("v(xdut.x1p)", "v(xdut.x1n)"), "x2": ("v(xdut.x2p)", "v(xdut.x2n)")}
# each state is read at the end of the p2 that precedes a clock edge, where both integrators have settled and the
# comparator has not yet been clocked
BEFORE_EDGE = 5e-9
TIMEOUT = 5700
DIN = re.compile(r"(?im)^\.param\s+din\s*=\s*([-+0-9.eE]+)\s*$")
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error|"
                    r"undefined parameter|unable to open|is not a valid|too (few|many) parameters|no such command")


class BadRun(Exception):
    pass


def deck_input(text):
    """The dc input of the deck, in units of full scale, which the model is given too."""
    found = DIN.findall(text)
    if len(found) != 1:
        raise BadRun(f"the deck sets din {len(found)} times")
    return float(found[0])


def to_units(volts, vrefp, vrefn):
    """A differential integrator output in the model's units, which are the span of the reference."""
    span = vrefp - vrefn
    if not span > 0:
        raise BadRun(f"reference span {span:g} V is not positive")
    return volts / span


def read_states(path, period, threshold, vrefp, vrefn):
    """The decisions (+1 or -1) of the counted cycles, and x1 and x2 in model units at the start of each counted
    cycle and at the end of the last, so one state more than decisions."""
    table = waves.read_table(path, ["v(dout)"] + [name for pair in INTEGRATORS.values() for name in pair])
    time = table["time"]
    decisions = waves.bits(time, table["v(dout)"], waves.sample_times(START, period, FIRST, COUNT), threshold)

    instants = START + (FIRST + np.arange(COUNT + 1)) * period - BEFORE_EDGE
    if not time[0] <= instants[0] <= instants[-1] <= time[-1]:
        raise BadRun(f"{path}: the starts of cycles {FIRST} to {FIRST + COUNT} do not all lie inside the run")
    states = []
    for plus, minus in INTEGRATORS.values():
        volts = np.interp(instants, time, table[plus]) - np.interp(instants, time, table[minus])
        states.append(to_units(volts, vrefp, vrefn))
    return decisions, states[0], states[1]


def read_run(path, period, threshold, vrefp, vrefn):
    """The decisions (+1 or -1) of the counted cycles, and x1 and x2 in model units at the start of the first."""
    decisions, x1, x2 = read_states(path, period, threshold, vrefp, vrefn)
    return decisions, float(x1[0]), float(x2[0])


def quiet(parameters):
    """The transistors are silent in a transient, so the model runs without its noise and ripple."""
    return dataclasses.replace(parameters, noise=0.0, supply_to_x1=0.0, supply_to_input=0.0)


def model_decisions(parameters, inputs, x1, x2):
    """The model's decisions for the inputs from the state (x1, x2)."""
    return loop.run(quiet(parameters), inputs, x1, x2).decisions.astype(float)


def predict(parameters, din, decisions, x1, x2):
    """The model's x1 and x2 one cycle after each of the transistors' states, from that state and the decision
    taken there. A single step carries no noise or ripple."""
    decisions, x1, x2 = (np.asarray(values, dtype=float) for values in (decisions, x1, x2))
    if decisions.ndim != 1 or decisions.size == 0 or x1.shape != x2.shape or x1.shape != (decisions.size + 1,):
        raise BadRun(f"{decisions.size} decisions against {x1.size} and {x2.size} states, where one state more "
                     "than decisions is needed")
    if not np.all(np.abs(decisions) == 1) or not np.all(np.isfinite(x1)) or not np.all(np.isfinite(x2)):
        raise BadRun("a decision is not +1 or -1, or a state is not a finite number")
    steps = [loop.step(parameters, x1[k], x2[k], decisions[k], din) for k in range(decisions.size)]
    return np.array([first for first, _ in steps]), np.array([second for _, second in steps])


def step_error(states, predicted):
    """rms of the model's one-step error over the rms of the step that the transistors' state takes from cycle to
    cycle, for one integrator."""
    states, predicted = np.asarray(states, dtype=float), np.asarray(predicted, dtype=float)
    if states.ndim != 1 or states.size < 2 or predicted.shape != (states.size - 1,):
        raise BadRun(f"{predicted.size} predictions against {states.size} states")
    if not np.all(np.isfinite(states)) or not np.all(np.isfinite(predicted)):
        raise BadRun("a state or a prediction is not a finite number")
    size = math.sqrt(np.mean(np.diff(states) ** 2))
    if not size > 0:
        raise BadRun("the state does not move from cycle to cycle")
    return math.sqrt(np.mean((predicted - states[1:]) ** 2)) / size


def one_step(parameters, din, decisions, x1, x2):
    """step_error of x1 and of x2, and the worse of the two."""
    predicted1, predicted2 = predict(parameters, din, decisions, x1, x2)
    error1, error2 = step_error(x1, predicted1), step_error(x2, predicted2)
    return error1, error2, max(error1, error2)


def agreement(transistor, model):
    """Both densities of +-1 decisions over the same cycles, and the size of their difference."""
    if len(transistor) != len(model) or len(model) == 0:
        raise BadRun(f"{len(transistor)} transistor decisions against {len(model)} of the model")
    density_transistor, density_model = float(np.mean(transistor)), float(np.mean(model))
    return density_transistor, density_model, abs(density_transistor - density_model)


def differing(transistor, model):
    """How many cycles the two decide differently."""
    if len(transistor) != len(model):
        raise BadRun(f"{len(transistor)} transistor decisions against {len(model)} of the model")
    return int(np.sum(np.asarray(transistor) != np.asarray(model)))


def simulate(folder, header, netlist):
    text = held.deck_body(DECK, header, netlist)
    try:
        lost = probes.lost_in(text, folder)
    except (probes.ProbeError, KeyError) as error:
        raise BadRun(f"probes not checked: {error}") from None
    if lost:
        raise BadRun(f"probed names that the netlist lacks: {', '.join(lost)}")
    with open(os.path.join(folder, "agree.sp"), "w") as stream:
        stream.write(text)
    done = subprocess.run(["ngspice", "-b", "agree.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "agree.log"), "w") as stream:
        stream.write(log)
    bad = [line.strip() for line in log.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise BadRun(f"ngspice: {(bad or ['exit code %d' % done.returncode])[0]} (see agree.log)")
    return os.path.join(folder, "agree.txt")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vrefp = float(os.environ["SIGNOFF_VREFP"])
    vrefn = float(os.environ["SIGNOFF_VREFN"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])

    with open(DECK) as stream:
        din = deck_input(stream.read())

    # block parameters first, since they take minutes where the transistor run takes a quarter of an hour
    parameters = model_blocks.measure(folder, quiet=True)

    table = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    transistor, states1, states2 = read_states(table, period, vdd / 2, vrefp, vrefn)
    x1, x2 = float(states1[0]), float(states2[0])
    model = model_decisions(parameters, [din] * COUNT, x1, x2)
    density_transistor, density_model, difference = agreement(transistor, model)
    error1, error2, worse = one_step(parameters, din, transistor, states1, states2)

    print(f"x1_start = {x1:.6f}")
    print(f"x2_start = {x2:.6f}")
    print(f"density_transistor = {density_transistor:.6f}")
    print(f"density_model = {density_model:.6f}")
    print(f"density_diff = {difference:.6f}")
    print(f"decisions_differ = {differing(transistor, model)}")
    print(f"step_error_x1 = {error1:.6f}")
    print(f"step_error_x2 = {error2:.6f}")
    print(f"step_error = {worse:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (BadRun, model_blocks.BadBlock, held.BadRun, loopgain.BadLoop, noise.BadNoise, waves.BadWaveform, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"agree: {error}")
