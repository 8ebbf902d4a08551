"""PSRR of integrator 1 against frequency and against the held x1, from one run folder of the psrr bench (one
corner and sample)."""

import itertools
import os
import re
import subprocess
import sys

import psrr
import waves

FREQUENCIES = (100e3, 200e3, 500e3, 1e6, 2e6, 2.558e6, 5e6, 10e6)
# held x1 for the rejection against x1, in volts, each with the decisions that the loop has there
LEVELS = (-0.49, -0.41, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.41, 0.49)
# the loop holds x1 beyond 0.35 V of either sign with one decision only
PEAK = 0.35
# the first hold of the level run comes after twelve cycles, so that its common mode has settled as far as that of
# the holds that follow it. the groups of four bring x2 back to zero
LEAD = (-1, 1, 1, -1) * 3
SWING = 0.45
CYCLES = 4
BEAM = 40
TIMEOUT = 3600
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error")
FIGURE = re.compile(r"(?m)^(psrr_db|psrr_x1_(\w+)_db) = (\S+)$")


class BadSweep(Exception):
    pass


def level_name(target, decision):
    sign = "m" if target < 0 else "p"
    return f"{sign}{round(abs(target) * 100):03d}_v{'pos' if decision > 0 else 'neg'}"


def level_targets(levels=LEVELS):
    """(name, x1, decision) for every level and each decision that the loop has there. The order alternates
    the sign of x1, from the largest levels down, since x2 runs away from zero while x1 stays on one side."""
    found = []
    for size in sorted({abs(level) for level in levels}, reverse=True):
        for level, decision in ((-size, 1), (size, -1), (size, 1), (-size, -1)):
            if level in levels and (decision > 0 and level <= PEAK or decision < 0 and level >= -PEAK):
                if (level_name(level, decision), level, decision) not in found:
                    found.append((level_name(level, decision), level, decision))
    return found


def moves(x1, x2, name, target, decision, swing=SWING, cycles=CYCLES):
    """(state, x1, x2) for every move of up to cycles cycles at one DC input within +-0.6 V that reaches the
    target with the decision and keeps x2 within swing."""
    found = []
    for count in range(1, cycles + 1):
        for head in itertools.product((-1, 1), repeat=count - 1):
            decisions = head + (decision,)
            inputs = round((4 * (target - x1) + 0.6 * sum(decisions)) / count, 6)
            if abs(inputs) > 0.6:
                continue
            a, b, inside = x1, x2, True
            for v in decisions:
                a, b = psrr.step(a, b, v, inputs)
                inside = inside and abs(b) <= swing
            if inside:
                found.append((psrr.State(name, target, decision, decisions, inputs), a, b))
    return found


def plan(targets, lead=LEAD, beam=BEAM, swing=SWING):
    """States that reach each (name, x1, decision) in turn by the integrator equations, in the fewest cycles
    over the whole table that a beam search finds, with x2 nearest zero between equals."""
    x1 = x2 = 0.0
    for v in lead:
        x1, x2 = psrr.step(x1, x2, v, 0.0)
    paths = [(0, (), x1, x2)]
    for name, target, decision in targets:
        grown = [(cycles + len(state.decisions), states + (state,), a, b)
                 for cycles, states, x1, x2 in paths for state, a, b in moves(x1, x2, name, target, decision, swing)]
        if not grown:
            raise BadSweep(f"no move of up to {CYCLES} cycles reaches x1 = {target:+.2f} V with v = {decision:+d}")
        paths = sorted(grown, key=lambda path: (path[0], abs(path[3])))[:beam]
    return paths[0][1]


def printed(folder):
    """The bench's worst figure and each state's, from the post log of a psrr run folder."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise BadSweep(f"{path}: no such file")
    with open(path) as stream:
        found = FIGURE.findall(stream.read())
    worst = [value for name, _, value in found if name == "psrr_db"]
    states = {state: float(value) for name, state, value in found if state}
    if len(worst) != 1 or set(states) != {state.name for state in psrr.STATES}:
        raise BadSweep(f"{path}: not one psrr_db and a figure for each state of the bench")
    return float(worst[0]), states


def start_file_folder(run):
    """The folder of the .spiceinit that the sign-off run wrote for its decks (kit models and options), which
    lies beside spec/ in the run's tree."""
    folder = os.path.abspath(run)
    while os.path.basename(folder) != "spec":
        parent = os.path.dirname(folder)
        if parent == folder:
            raise BadSweep(f"{run} is not inside the spec/ folder of a sign-off run")
        folder = parent
    found = os.path.join(os.path.dirname(folder), "spice")
    if not os.path.isfile(os.path.join(found, ".spiceinit")):
        raise BadSweep(f"{found}/.spiceinit: no such file")
    return found


def simulate(work, text, start_files):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "psrr.sp"), "w") as stream:
        stream.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=start_files)
    done = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=work, capture_output=True, text=True, timeout=TIMEOUT,
                          env=environment)
    log = done.stdout + done.stderr
    with open(os.path.join(work, "psrr.log"), "w") as stream:
        stream.write(log)
    bad = [line.strip() for line in log.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise BadSweep(f"{work}: ngspice: {(bad or ['exit code %d' % done.returncode])[0]}")
    return waves.read_table(os.path.join(work, "psrr.txt"), psrr.NAMES)


def run_deck(run):
    """The deck of a psrr run folder, with its includes made absolute."""
    path = os.path.join(run, "run.sp")
    if not os.path.isfile(path):
        raise BadSweep(f"{path}: no such file")
    with open(path) as stream:
        text = stream.read()
    return re.sub(r"(?m)^\.include (?!/)(\S+)$",
                  lambda match: f".include {os.path.abspath(os.path.join(run, match[1]))}", text)


def write_table(path, source, header, rows):
    with open(path, "w") as stream:
        stream.write(f"# {source}\n{header}\n")
        for row in rows:
            stream.write(" ".join(value if isinstance(value, str) else f"{value:.9g}" for value in row) + "\n")


def sweep(text, start_files, out, bench):
    """One row a frequency: the worst state's PSRR, signal and supply gains and name, then every state's PSRR.
    The 1 MHz run must give the bench's own figures."""
    rows = []
    for frequency in FREQUENCIES:
        try:
            deck = psrr.retimed(text, frequency)
        except ValueError as error:
            raise BadSweep(f"{frequency:g} Hz: {error}") from None
        table = simulate(os.path.join(out, f"f_{frequency:.6g}"), deck, start_files)
        signal_gain, held = psrr.rejection(table, frequency=frequency)
        worst = psrr.worst(held)
        rows.append((frequency, worst.psrr_db, signal_gain, worst.supply_gain, worst.state.name,
                     *[found.psrr_db for found in held]))
        print(f"{frequency:.6g} Hz: psrr {worst.psrr_db:.3f} dB at {worst.state.name}", flush=True)
        if frequency == 1e6:
            figures = {found.state.name: found.psrr_db for found in held}
            if any(abs(figures[name] - value) > 0.2 for name, value in bench[1].items()):
                raise BadSweep(f"1 MHz reads {figures} where the bench printed {bench[1]}")
    if 1e6 not in FREQUENCIES:
        raise BadSweep("the sweep has no 1 MHz point to check against the bench")
    return rows


def levels(text, start_files, out, states):
    """One row a held state at 1 MHz: its held x1, decision, PSRR, signal and supply gains."""
    deck = psrr.with_states(text, states, lead=LEAD)
    table = simulate(os.path.join(out, "levels"), deck, start_files)
    signal_gain, held = psrr.rejection(table, states, lead=LEAD)
    for found in held:
        print(f"x1 {found.level:+.4f} V, v = {found.state.decision:+d}: psrr {found.psrr_db:.3f} dB", flush=True)
    return [(found.state.name, found.level, found.state.decision, found.psrr_db, signal_gain, found.supply_gain)
            for found in held]


def main(run, out):
    """Writes psrr_sweep.txt and psrr_levels.txt in out from the deck of a psrr run folder."""
    text = run_deck(run)
    bench = printed(run)
    start_files = start_file_folder(run)
    source = f"{os.path.abspath(run)}, bench psrr_db {bench[0]}"
    rows = sweep(text, start_files, out, bench)
    write_table(os.path.join(out, "psrr_sweep.txt"), source,
                " ".join(["frequency_hz psrr_db signal_gain supply_gain state"]
                         + [f"psrr_x1_{state.name}_db" for state in psrr.STATES]), rows)
    found = levels(text, start_files, out, plan(level_targets()))
    write_table(os.path.join(out, "psrr_levels.txt"), source, "state x1_v decision psrr_db signal_gain supply_gain",
                found)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: psrr_sweep.py PSRR_RUN_FOLDER OUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except (BadSweep, waves.BadWaveform, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"psrr_sweep: {error}")
