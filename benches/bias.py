"""Post-processing of bias: supply current, vcmi and the worst cascode headroom from the operating point."""

import os
import re
import subprocess
import sys

import held

CURRENTS = ("ref", "pbias", "pcas", "nbias2")
CASCODES = ("xota1.xcas_p", "xota1.xcas_n", "xota2.xcas_p", "xota2.xcas_n",
            "xbias.xref_cas", "xbias.xpbias_cas", "xbias.xnbias2_cas")


class BadOperatingPoint(Exception):
    pass


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise BadOperatingPoint(f"not a number in: {line}") from None
    if value != value or abs(value) == float("inf"):
        raise BadOperatingPoint(f"not finite in: {line}")
    return value


def read_point(path):
    """Branch currents, vcmi and each cascode's (vds, vdss) from the file that bias.sp writes."""
    if not os.path.isfile(path):
        raise BadOperatingPoint(f"{path}: no such file")
    currents, cascodes, vcmi = {}, {}, None
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "current" and len(words) == 3:
                currents[words[1]] = number(words[2], line.strip())
            elif words[0] == "level" and words[1:2] == ["vcmi"] and len(words) == 3:
                vcmi = number(words[2], line.strip())
            elif words[0] == "cascode" and len(words) == 4:
                cascodes[words[1]] = (number(words[2], line.strip()), number(words[3], line.strip()))
            else:
                raise BadOperatingPoint(f"{path}: unreadable line: {line.strip()}")
    missing = [name for name in CURRENTS if name not in currents] + [name for name in CASCODES if name not in cascodes]
    if vcmi is None:
        missing.append("vcmi")
    if missing:
        raise BadOperatingPoint(f"{path}: missing {', '.join(missing)}")
    return currents, vcmi, cascodes


def headroom(cascodes):
    """The smallest margin |vds| - |vdss| and the device that sets it."""
    margins = {name: abs(vds) - abs(vdss) for name, (vds, vdss) in cascodes.items()}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def run_held(path, phase):
    """Runs the deck on the operating point held in phase, started from a transient that reaches it."""
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as stream:
        header_text = stream.read()
    body = held.deck_body(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    name = os.path.splitext(os.path.basename(path))[0]
    nodeset = held.settle(folder, name, body, header_text, phase)
    held_lines = [f".param hold={held.PHASES[phase]}", *held.held_options(nodeset), ".control"]
    held.ngspice(folder, name, re.sub(r"(?im)^\.control\b", "\n".join(held_lines), body, count=1))
    return folder


def main():
    """python3 bias.py DECK PHASE: the bias figures on the operating point held in PHASE."""
    if len(sys.argv) != 3 or sys.argv[2] not in held.PHASES:
        raise BadOperatingPoint("usage: bias.py DECK p1|p2")
    report(run_held(sys.argv[1], sys.argv[2]))


def report(folder):
    currents, vcmi, cascodes = read_point(os.path.join(folder, "bias.txt"))
    margin, worst = headroom(cascodes)
    for name in CURRENTS:
        print(f"{name}_ua = {currents[name] * 1e6:.4f}")
    print(f"supply_ua = {sum(abs(currents[name]) for name in CURRENTS) * 1e6:.4f}")
    print(f"vcmi_v = {vcmi:.5f}")
    print(f"headroom_mv = {margin * 1e3:.2f}")
    print(f"bias: least headroom in {worst}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BadOperatingPoint, held.BadRun, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"bias: {error}")
