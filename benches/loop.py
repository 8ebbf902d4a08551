"""Phase margins of an OTA's loops in the integrators held in each phase, by Tian's injection."""

import os
import re
import subprocess
import sys

import numpy as np

import held
import loopgain

PHASES = held.PHASES



def nodes_of(template, instance, cell, netlist):
    """Outer node of each port net of the instance, so a probe's driving side can be read."""
    line = next((line for line in template.split("\n") if line.split()[:1] == [instance]), None)
    head = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist)
    if line is None or head is None:
        raise loopgain.BadLoop(f"no instance {instance} in the template, or no subcircuit {cell}")
    ports = [word for word in head[1].split() if "=" not in word]
    return dict(zip((port.lower() for port in ports), line.split()[1:1 + len(ports)]))


def parse_loop(text):
    """NAME=+net[,-net]: the nets whose gates are split, and the sign of each side's injection."""
    name, _, sides = text.partition("=")
    found = []
    for word in sides.split(","):
        if word[:1] not in "+-" or len(word) < 2:
            raise loopgain.BadLoop(f"loop {text}: write each side as +net or -net")
        found.append((1.0 if word[0] == "+" else -1.0, word[1:]))
    return name, found


def run(folder, name, text):
    try:
        held.ngspice(folder, name, text)
    except held.BadRun as error:
        raise loopgain.BadLoop(str(error)) from None
    return loopgain.read_ac(os.path.join(folder, name + ".txt"))


def margin(folder, header, netlist, template, instance, cell, phase, loop, nodeset):
    name, sides = loop
    outer = nodes_of(template, instance, cell, netlist)
    split = netlist
    for index, (_, net) in enumerate(sides):
        split = loopgain.split_gates(split, cell, net, f"s{index}")
    results = {}
    for injection in ("v", "i"):
        text = split
        for index, (sign, _) in enumerate(sides):
            text = text.replace(f"VAC_s{index}", f"{sign / len(sides) if injection == 'v' else 0}")
            text = text.replace(f"IAC_s{index}", f"{sign / len(sides) if injection == 'i' else 0}")
        driver = [outer.get(net.lower(), f"{instance}.{net}") for _, net in sides]
        gates = [f"{instance}.{net}_s{index}" for index, (_, net) in enumerate(sides)]
        probes = [f"v.{instance}.vtian_s{index}" for index in range(len(sides))]
        vectors = " ".join([f"v({node})" for node in driver + gates] + [f"i({probe})" for probe in probes])
        stem = f"{name}_{phase}_{injection}"
        deck = "\n".join([f"* {stem}", f".include {header}", "* cells with the probe", text, template,
                          f".param hold={PHASES[phase]}", *held.held_options(nodeset), ".control", "ac dec 20 10 1g", "set wr_singlescale",
                          "set wr_vecnames", f"wrdata {stem}.txt {vectors}", ".endc", ".end", ""])
        results[injection] = run(folder, stem, deck)
    signs = [sign for sign, _ in sides]

    def combine(table, nodes):
        return sum(sign * table[f"v({node.lower()})"] for sign, node in zip(signs, nodes))

    forward = combine(results["v"], gates)
    back = combine(results["v"], driver)
    voltage_ratio = -back / forward
    into_driver = sum(-sign * results["i"][f"i({probe})"] for sign, probe in zip(signs, probes))
    injected = sum(abs(sign) / len(sides) for sign in signs)
    into_gates = injected - into_driver
    current_ratio = into_driver / into_gates
    ratio = loopgain.tian(voltage_ratio, current_ratio)
    return loopgain.phase_margin(results["v"]["frequency"], ratio)


def main():
    template_path, instance, cell, *loops = sys.argv[1:]
    folder, header = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        netlist = stream.read()
    with open(template_path) as stream:
        template = re.sub(r"(?im)^\s*\.end\s*$", "", stream.read().split("\n", 1)[1])
    with open(header) as stream:
        header_text = stream.read()
    body = "\n".join([f".include {header}", netlist, template])
    try:
        nodesets, _ = held.settle(folder, "loop", body, header_text, PHASES)
    except held.BadRun as error:
        raise loopgain.BadLoop(str(error)) from None
    margins = {}
    for loop in map(parse_loop, loops):
        for phase in PHASES:
            found, crossover = margin(folder, header, netlist, template, instance, cell, phase, loop, nodesets[phase])
            margins[(loop[0], phase)] = found
            print(f"{loop[0]}_{phase}_pm_deg = {found:.3f}")
            print(f"{loop[0]}_{phase}_cross_hz = {crossover:.5g}")
    dm = [value for (name, _), value in margins.items() if name == "dm"]
    others = [value for (name, _), value in margins.items() if name != "dm"]
    if not dm or not others:
        raise loopgain.BadLoop("name one loop dm and at least one other")
    print(f"pm_deg = {min(dm):.3f}")
    print(f"cm_pm_deg = {min(others):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (loopgain.BadLoop, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"loop: {error}")
