#!/usr/bin/env python3
import os
import re
import sys

# ngspice makes a new, unconnected node of a hierarchical name that no subcircuit holds, and runs on.
# So a bench that probes xota1.cmfb must stop when an extraction has lost or renamed cmfb.

REFERENCE = re.compile(r"(?<![\w.@$/])(x\w*(?:\.[\w\[\]]+)+)", re.IGNORECASE)
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3, "j": 3}


class ProbeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def element_nodes(words):
    kind = words[0][0]
    plain = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        return plain[:-1]
    if kind in "eg" and len(plain) > 2 and plain[2] in ("poly", "value", "vol", "cur", "table"):
        return plain[:2]
    return plain[:NODE_COUNTS.get(kind, 0)]


def circuits(text):
    """{name: (nodes, {instance: subcircuit})} for every subcircuit, and "" for the top level."""
    found = {"": (set(), {})}
    current, control = "", False
    for line in logical_lines(text):
        words = line.replace("(", " ").replace(")", " ").split() if line.startswith(".") else line.split()
        head = words[0]
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"a .subckt line with no name: {line}")
            # ngspice keeps the first definition, so a later one is read and dropped
            current = words[1] if words[1] not in found else None
            circuit = ({word for word in words[2:] if "=" not in word}, {})
            if current:
                found[current] = circuit
        elif head.startswith(".ends"):
            current = ""
        elif not head.startswith("."):
            nodes, instances = found[current] if current is not None else circuit
            nodes.update(element_nodes(words))
            if head.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                if plain:
                    instances[head] = plain[-1]
    return found


def references(text):
    names = []
    for line in logical_lines(text):
        # nodesets come from a run of the same netlist and name nodes inside kit devices too
        if line.startswith((".inc", ".lib", ".nodeset")):
            continue
        names += REFERENCE.findall(line)
    return sorted(set(names))


def missing(deck, netlist):
    """The hierarchical names in the deck that name no net of the cells it instantiates."""
    held = circuits(netlist + "\n" + deck)
    lost = []
    for name in references(deck):
        *path, net = name.split(".")
        where = ""
        for instance in path:
            cell = held[where][1].get(instance)
            if cell is None or cell not in held:
                lost.append(f"{name} (no instance {instance} of a known subcircuit)")
                break
            where = cell
        else:
            if net not in held[where][0]:
                lost.append(f"{name} (no net {net} in {where})")
    return lost


def with_includes(path, seen=None):
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return ""
    seen.add(path)
    if not os.path.isfile(path):
        raise ProbeError(f"{path}: no such file")
    with open(path) as stream:
        text = stream.read()
    return expand(text, os.path.dirname(path), seen)


def expand(text, folder, seen=None):
    """The text with its .include files read in, relative ones from folder."""
    seen = set() if seen is None else seen
    parts = []
    for line in text.split("\n"):
        match = re.match(r"(?i)^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", line)
        if match:
            target = os.path.join(folder, match[1])
            # kit model files hold no bench cells
            if "/libs.tech/" not in target:
                parts.append(with_includes(target, seen))
        else:
            parts.append(line)
    return "\n".join(parts)


def lost_in(text, folder):
    """missing() for a whole deck whose includes hold the cells."""
    return missing(expand(text, folder), "")


def main(argv):
    if len(argv) > 2:
        print(f"usage: {argv[0]} [DECK]", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR", "")
        deck_path = argv[1] if len(argv) == 2 else os.path.join(folder, "run.sp")
        netlist_path = os.environ.get("SIGNOFF_NETLIST", "")
        if not netlist_path or not os.path.isfile(netlist_path):
            raise ProbeError(f"no netlist at SIGNOFF_NETLIST ({netlist_path or 'unset'})")
        with open(netlist_path) as stream:
            netlist = stream.read()
        if ".subckt" not in netlist.lower():
            raise ProbeError(f"{netlist_path}: no subcircuit")
        lost = missing(with_includes(deck_path), netlist)
    except (ProbeError, OSError, KeyError) as error:
        print(f"probes: {error}", file=sys.stderr)
        return 2
    if lost:
        for name in lost:
            print(f"probes: {name}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
