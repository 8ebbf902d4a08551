"""Icarus runs of the sinc3 testbench and reset test, as signoff benches: python3 tb/sinc3.py bench|reset [FOLDER]."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import sinc3_vectors  # noqa: E402

RTL = os.path.join(os.path.dirname(HERE), "rtl", "sinc3.sv")
FIGURES = {"bench": "failures", "reset": "unknowns"}
# lines of iverilog or vvp that void a run
FAILED = re.compile(r"(?i)^\s*fatal\b|\berror\b|\bsorry:|i give up")


class BadRun(Exception):
    pass


def count(log, name):
    """The one count printed as 'name = N'. None, two, or a value that is no count raises."""
    found = []
    for line in log.splitlines():
        if re.match(rf"^\s*{name}\b", line):
            match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
            if not match:
                raise BadRun(f"garbled line: {line.strip()!r}")
            found.append(int(match[1]))
    if len(found) != 1:
        raise BadRun(f"{len(found)} lines of '{name} = N' where one is needed")
    return found[0]


def check_log(log, returncode):
    bad = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if returncode != 0 or bad:
        raise BadRun((bad or [f"exit code {returncode}"])[0])


def run(command, folder, name):
    """Runs command in folder, keeps its output in name.log, and returns it; a failed tool raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BadRun(f"{command[0]}: {error}") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as stream:
        stream.write(log)
    try:
        check_log(log, done.returncode)
    except BadRun as error:
        raise BadRun(f"{name}: {error} (see {name}.log)") from None
    return log


def simulate(folder, top, plusargs=()):
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", f"{top}.vvp", "-s", top, os.path.join(HERE, f"{top}.sv"), RTL],
        folder, f"{top}.compile")
    return run(["vvp", "-n", f"{top}.vvp", *plusargs], folder, top)


def bench(folder):
    stimulus, expected, words = sinc3_vectors.write(folder)
    if words == 0:
        raise BadRun("no word expected")
    clocks = len(sinc3_vectors.read_stimulus(stimulus))
    log = simulate(folder, "sinc3_tb", [f"+stimulus={stimulus}", f"+expected={expected}"])
    if count(log, "clocks") != clocks:
        raise BadRun(f"the testbench ran {count(log, 'clocks')} of {clocks} clocks")
    return count(log, "failures")


def reset(folder):
    log = simulate(folder, "sinc3_reset_tb")
    if count(log, "words") == 0:
        raise BadRun("no valid after reset")
    return count(log, "unknowns")


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in FIGURES:
        raise BadRun("usage: sinc3.py bench|reset [FOLDER]")
    folder = sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder or not os.path.isdir(folder):
        raise BadRun(f"no folder {folder!r} (give one or set SIGNOFF_DIR)")
    folder = os.path.abspath(folder)
    figure = {"bench": bench, "reset": reset}[sys.argv[1]](folder)
    print(f"{FIGURES[sys.argv[1]]} = {figure}")


if __name__ == "__main__":
    try:
        main()
    except (BadRun, OSError, ValueError) as error:
        sys.exit(f"sinc3: {error}")
