"""Operating points of the held-phase benches, taken from a transient that reaches the held phase."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import probes  # noqa: E402

# a run that needed any fallback of ngspice's operating-point search did not start from the settled state
FAILED = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|failed!\s*$|gmin stepping|source stepping|"
                    r"transient op|no convergence|singular matrix|interrupted due to error")
NODE = re.compile(r"^[A-Za-z0-9_.\[\]]+$")
FCLK = re.compile(r"(?im)^\.param\s+fclk\s*=\s*([-+0-9.eE]+)\s*$")
PHASES = {"p1": 1, "p2": 0}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
TIMEOUT = 1800
# clock cycles of held.inc before its hold in p2; a hold in p1 follows it
CYCLES = 16
CLOCK_START = 1.5e-6
WINDOW = 20e-9
# a row of the settled table is read at a phase's hold end, which is a corner of the clock and so a time point
ROW_TIME = 1e-12
# the settle run only seeds the held analyses, which keep held.inc's options, so it integrates with trap at reltol
# 5e-4 and a 10 ns step limit. trap at reltol 1e-3 stopped on the supply ramp at x_slow_bcs
SETTLE_OPTIONS = "option method=trap reltol=5e-4"
SETTLE_STEP = 10e-9
# a run whose phase edges are read keeps gear at reltol 3e-4. trap takes two to five points on a 0.5 ns phase
# edge, and read the model's transfer and sample times 0.2 to 0.3 ns long at ss_cold
EDGE_OPTIONS = "option method=gear reltol=3e-4"
# trap has no time-step guide here and can stop at a p1 edge, as it did at ff_cold with OTA1's input pair at
# minimum length (4.05 us, 1.25e-20 s). a settle run that stops so runs once more with EDGE_OPTIONS, which ran
# through at every corner before trap was taken; any other failure, or a second stop, fails the bench
STOPPED = re.compile(r"(?i)timestep too small")


class BadRun(Exception):
    pass


def hold_ends(header_text):
    """Time at which each phase's held state is read, in seconds, from the corner's fclk: p2 at the end of the
    last clock period, which it holds whole, and p1 after the half period that follows."""
    found = FCLK.search(header_text)
    if not found:
        raise BadRun("the header sets no fclk")
    period = 1 / float(found[1])
    end = CLOCK_START + CYCLES * period
    return {"p2": end, "p1": end + period / 2}


def strip_control(text):
    """The deck without its .control block and .end, so that a transient can run on the same circuit."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", text)
    return re.sub(r"(?im)^\s*\.end\s*$", "", text)


def settle_deck(title, body, phases, window, options=SETTLE_OPTIONS):
    """A transient from the supply ramp that holds p2 and then, if phases has it, p1, writing every node voltage
    over window."""
    start, stop = window
    hold = PHASES["p1"] if "p1" in phases else PHASES["p2"]
    return "\n".join([f"* {title}, reaching {' and '.join(phases)}", strip_control(body), f".param hold={hold}",
                      ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", options,
                      f"tran 1n {stop:.12g} {start:.12g} {SETTLE_STEP:.6g} uic", "wrdata settled.txt all", ".endc", ".end", ""])


def nodesets(path, at):
    """.nodeset lines from the row at time at of a wrdata table of node voltages. Branch currents are left out."""
    if not os.path.isfile(path):
        raise BadRun(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not rows or header[:1] != ["time"]:
        raise BadRun(f"{path}: not a transient table")
    try:
        times = [float(row[0]) for row in rows]
    except ValueError:
        raise BadRun(f"{path}: a time is not a number") from None
    near = [index for index, time in enumerate(times) if abs(time - at) < ROW_TIME]
    if not near:
        raise BadRun(f"{path}: no row at {at:.6g} s, the table runs from {times[0]:.6g} to {times[-1]:.6g} s")
    row = rows[near[-1]]
    if len(row) != len(header):
        raise BadRun(f"{path}: the row at {at:.6g} s has {len(row)} fields where the header has {len(header)}")
    lines = []
    for name, word in zip(header[1:], row[1:]):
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
    # ngspice would make a floating node of a probed name that an extraction lost, so the deck is checked first
    try:
        lost = probes.lost_in(text, folder)
    except (probes.ProbeError, KeyError) as error:
        raise BadRun(f"{name}: probes not checked: {error}") from None
    if lost:
        raise BadRun(f"{name}: probed names that the netlist lacks: {', '.join(lost)}")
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


def settle(folder, name, body, header_text, phases, before=WINDOW, options=SETTLE_OPTIONS):
    """Runs one transient into the phases and returns {phase: file of .nodeset lines for the held decks} and the
    run's folder, whose table starts before seconds ahead of the first hold end."""
    wanted = [phase for phase in ("p2", "p1") if phase in phases]
    if not wanted or len(wanted) != len(set(phases)):
        raise BadRun(f"phases {', '.join(phases)}: use p1, p2 or both")
    ends = hold_ends(header_text)
    work = os.path.join(folder, f"{name}_settle")
    os.makedirs(work, exist_ok=True)
    window = (ends[wanted[0]] - before, ends[wanted[-1]])
    try:
        ngspice(work, "settle", settle_deck(name, body, wanted, window, options))
    except BadRun as error:
        if options == EDGE_OPTIONS or not STOPPED.search(str(error)):
            raise
        # signoff reads every printed line as a figure, so the rerun is marked by its log beside the stopped one's
        ngspice(work, "settle_again", settle_deck(name, body, wanted, window, EDGE_OPTIONS))
    paths = {}
    for phase in wanted:
        paths[phase] = os.path.join(folder, f"{name}_{phase}.nodeset")
        with open(paths[phase], "w") as stream:
            stream.write("\n".join(nodesets(os.path.join(work, "settled.txt"), ends[phase])) + "\n")
    return paths, work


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
    nodesets, _ = settle(folder, name, body, header_text, [phase])
    held_lines = [f".param hold={PHASES[phase]}", *held_options(nodesets[phase]), ".control"]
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
