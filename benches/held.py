"""Operating points of the held-phase benches, taken from a transient that reaches the held phase."""

import os
import re
import subprocess
import sys

# a run that needed any fallback of ngspice's operating-point search did not start from the settled state
FAILED = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|failed!\s*$|gmin stepping|source stepping|"
                    r"transient op|no convergence|singular matrix|interrupted due to error")
NODE = re.compile(r"^[A-Za-z0-9_.\[\]]+$")
FCLK = re.compile(r"(?im)^\.param\s+fclk\s*=\s*([-+0-9.eE]+)\s*$")
PHASES = {"p1": 1, "p2": 0}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
TIMEOUT = 1800


class BadRun(Exception):
    pass


def settle_times(header_text):
    """(start, stop) of the window written at the end of the transient, in seconds, from the corner's fclk."""
    found = FCLK.search(header_text)
    if not found:
        raise BadRun("the header sets no fclk")
    period = 1 / float(found[1])
    stop = 1.5e-6 + 6 * period
    return stop - 20e-9, stop


def strip_control(text):
    """The deck without its .control block and .end, so that a transient can run on the same circuit."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", text)
    return re.sub(r"(?im)^\s*\.end\s*$", "", text)


def settle_deck(title, body, phase, window):
    """A transient from the supply ramp that ends held in phase, writing every node voltage over window."""
    start, stop = window
    return "\n".join([f"* {title}, reaching {phase}", strip_control(body), f".param hold={PHASES[phase]}", ".control",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      f"tran 1n {stop:.6g} {start:.6g} 2n uic", "wrdata settled.txt all", ".endc", ".end", ""])


def nodesets(path):
    """.nodeset lines from the last row of a wrdata table of node voltages. Branch currents are left out."""
    if not os.path.isfile(path):
        raise BadRun(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not rows or header[:1] != ["time"]:
        raise BadRun(f"{path}: not a transient table")
    last = rows[-1]
    if len(last) != len(header):
        raise BadRun(f"{path}: the last row has {len(last)} fields where the header has {len(header)}")
    lines = []
    for name, word in zip(header[1:], last[1:]):
        if "#" in name or name.lower() in ("time", "frequency") or name.lower().startswith("i(") or not NODE.match(name):
            continue
        try:
            value = float(word)
        except ValueError:
            raise BadRun(f"{path}: {name} is not a number") from None
        if abs(value) > 10:
            raise BadRun(f"{path}: {name} settled at {value:g} V")
        lines.append(f".nodeset v({name})={value:.9g}")
    if len(lines) < 10:
        raise BadRun(f"{path}: only {len(lines)} node voltages")
    return lines


def failures(log):
    return [line.strip() for line in log.split("\n") if FAILED.search(line)]


def ngspice(folder, name, text):
    """Runs one deck in folder and returns its log. Any error, or any fallback of the operating-point search, raises."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as stream:
        stream.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as stream:
        stream.write(log)
    bad = failures(log)
    if done.returncode != 0 or bad:
        raise BadRun(f"{name}: {(bad or ['exit code %d' % done.returncode])[0]} (see {name}.log)")
    return log


def settle(folder, name, body, header_text, phase):
    """Runs the transient into phase and returns the name of a file of .nodeset lines for the held decks."""
    work = os.path.join(folder, f"{name}_{phase}_settle")
    os.makedirs(work, exist_ok=True)
    ngspice(work, "settle", settle_deck(name, body, phase, settle_times(header_text)))
    path = os.path.join(folder, f"{name}_{phase}.nodeset")
    with open(path, "w") as stream:
        stream.write("\n".join(nodesets(os.path.join(work, "settled.txt"))) + "\n")
    return path


def held_options(nodeset_path):
    """Lines that start a held deck's operating point from the settled state, with no fallback."""
    return [f".include {nodeset_path}", ".option gminsteps=0 srcsteps=0"]


def deck_body(path, header, netlist):
    """The deck with the corner's models and cells first, and its includes made absolute."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as stream:
        title, body = stream.read().split("\n", 1)
    body = re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda match: f"{match[1]}{os.path.join(folder, match[2])}", body)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def figures(log):
    return [match.groups() for match in map(VALUE.match, log.split("\n")) if match]


def main():
    """python3 held.py DECK PHASE: the deck's figures, measured on the operating point held in PHASE."""
    path, phase = sys.argv[1:3]
    if phase not in PHASES:
        raise BadRun(f"phase {phase}: use one of {', '.join(PHASES)}")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as stream:
        header_text = stream.read()
    body = deck_body(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    name = os.path.splitext(os.path.basename(path))[0]
    nodeset = settle(folder, name, body, header_text, phase)
    held_lines = [f".param hold={PHASES[phase]}", *held_options(nodeset), ".control"]
    log = ngspice(folder, name, re.sub(r"(?im)^\.control\b", "\n".join(held_lines), body, count=1))
    values = figures(log)
    if not values:
        raise BadRun(f"{name}: ngspice printed no figure")
    for key, value in values:
        print(f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BadRun, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"held: {error}")
