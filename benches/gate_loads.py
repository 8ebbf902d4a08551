"""Writes the gate loads of the clock and comparator benches from the cells that the phases and q drive."""

import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LOADED = ("sc1", "sc2", "ota1", "ota2", "comparator")
PHASES = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")
BULKS = {"sg13_lv_nmos": "vss", "sg13_lv_pmos": "vdd"}

# the comparator's clock is p1 in the modulator
RENAMED = {"comparator": {"clk": "p1"}}


def gates(cell):
    """(instance, gate net, model, parameters) of every MOS in a cell, with the gate net as the modulator names it."""
    path = os.path.join(ROOT, "cells", f"{cell}.spice")
    found = []
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in BULKS:
                continue
            gate = RENAMED.get(cell, {}).get(words[2], words[2])
            found.append((words[0].lower(), gate, words[5], " ".join(words[6:])))
    if not found:
        raise SystemExit(f"gate_loads: no MOS found in {path}")
    return found


def phase_loads():
    """Every gate on a phase line, its channel on 'top' for the top-plate switches (at vcmi) and on 'sw' otherwise."""
    lines = []
    for phase in PHASES:
        lines.append(f"* {phase}")
        for cell in LOADED:
            for instance, gate, model, parameters in gates(cell):
                if gate == phase:
                    channel = "top" if instance.startswith("xtop") else "sw"
                    lines.append(f"x{phase}_{cell}_{instance[1:]} {channel} {phase} {channel} {BULKS[model]} {model} {parameters}")
        lines.append("")
    return lines


def decision_loads():
    """Every gate on q and qb in sc1 and sc2, its channel tied to its own bulk."""
    lines = []
    for net in ("q", "qb"):
        lines.append(f"* {net}")
        for cell in ("sc1", "sc2"):
            for instance, gate, model, parameters in gates(cell):
                if gate == net:
                    bulk = BULKS[model]
                    lines.append(f"x{net}_{cell}_{instance[1:]} {bulk} {net} {bulk} {bulk} {model} {parameters}")
        lines.append("")
    return lines


def write(path, title, lines):
    with open(path, "w") as stream:
        stream.write(f"* {title}, written by benches/gate_loads.py from the cells\n\n")
        stream.write("\n".join(lines))


def main(folder=os.path.join(ROOT, "benches")):
    write(os.path.join(folder, "phase_loads.inc"), "gates on the clock phases", phase_loads())
    write(os.path.join(folder, "decision_loads.inc"), "gates on q and qb", decision_loads())


if __name__ == "__main__":
    main(*sys.argv[1:2])
