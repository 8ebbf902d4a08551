"""Post-processing of bias: supply current, vcmi and the worst cascode headroom from the operating point."""

import os
import re
import subprocess
import sys
from collections import namedtuple

import held

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import probes  # noqa: E402

Cascode = namedtuple("Cascode", "name instance cell drain gate source model")

CURRENTS = ("ref", "pbias", "pcas", "nbias2")

# every cascode on pcas, and the bias cell's own
# an extracted cell splits each one into single-finger devices with new names, so they are found by their
# terminals and model in the netlist that is simulated
CASCODES = (
    Cascode("ota1_cas_p", "xota1", "ota1", "gp", "pcas", "sp", "sg13_lv_pmos"),
    Cascode("ota1_cas_n", "xota1", "ota1", "gn", "pcas", "sn", "sg13_lv_pmos"),
    Cascode("ota2_cas_p", "xota2", "ota2", "gp", "pcas", "sp", "sg13_lv_pmos"),
    Cascode("ota2_cas_n", "xota2", "ota2", "gn", "pcas", "sn", "sg13_lv_pmos"),
    Cascode("bias_ref_cas", "xbias", "bias", "nbias", "iref", "nref", "sg13_lv_nmos"),
    Cascode("bias_pbias_cas", "xbias", "bias", "pbias", "iref", "npbias", "sg13_lv_nmos"),
    Cascode("bias_nbias2_cas", "xbias", "bias", "nbias2", "vcm", "dnbias2", "sg13_lv_nmos"),
)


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


def mos_devices(netlist):
    """{cell: [(instance, (drain, gate, source, bulk), model)]} for the four-terminal devices of every subcircuit."""
    found, current = {}, None
    for line in probes.logical_lines(netlist):
        words = line.split()
        head = words[0]
        if head == ".subckt":
            if len(words) < 2:
                raise BadOperatingPoint(f"a .subckt line with no name: {line}")
            # ngspice keeps the first definition of a cell
            current = words[1] if words[1] not in found else None
            if current:
                found[current] = []
        elif head.startswith(".ends"):
            current = None
        elif current and head[0] in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if head[0] == "x" and len(plain) == 5:
                found[current].append((head, tuple(plain[:4]), plain[4]))
            elif head[0] == "m" and len(plain) >= 5:
                found[current].append((head, tuple(plain[:4]), plain[4]))
    return found


def find_cascodes(netlist, cascodes=CASCODES):
    """{name: [device path]} for each cascode, its devices in netlist order. A cascode with none raises."""
    cells = mos_devices(netlist)
    found = {}
    for cascode in cascodes:
        if cascode.cell not in cells:
            raise BadOperatingPoint(f"{cascode.name}: the netlist has no cell {cascode.cell}")
        # drain and source may come swapped from an extraction
        ends = {(cascode.drain, cascode.source), (cascode.source, cascode.drain)}
        devices = [f"{cascode.instance}.{instance}" for instance, (drain, gate, source, _), model in cells[cascode.cell]
                   if model == cascode.model and gate == cascode.gate and (drain, source) in ends]
        if not devices:
            raise BadOperatingPoint(f"{cascode.name}: no {cascode.model} in {cascode.cell} with drain {cascode.drain}, "
                                    f"gate {cascode.gate} and source {cascode.source}")
        found[cascode.name] = devices
    return found


def probe_lines(found, cascodes=CASCODES):
    """Control lines that append one 'cascode NAME DEVICE VDS VDSS' line a device to bias.txt."""
    models = {cascode.name: cascode.model for cascode in cascodes}
    lines, index = [], 0
    for name, devices in found.items():
        for device in devices:
            index += 1
            # the device is written with slashes, which the probe check does not read as a net
            label = device.replace(".", "/")
            lines += [f"let vds_{index} = @n.{device}.n{models[name]}[vds]",
                      f"let vdss_{index} = @n.{device}.n{models[name]}[vdss]",
                      f'echo "cascode {name} {label} $&vds_{index} $&vdss_{index}" >> bias.txt']
    return lines


def with_probes(body, lines):
    if not re.search(r"(?im)^\.endc\b", body):
        raise BadOperatingPoint("the deck has no .endc")
    return re.sub(r"(?im)^\.endc\b", lambda match: "\n".join(lines + [match[0]]), body, count=1)


def read_point(path, names=tuple(cascode.name for cascode in CASCODES)):
    """Branch currents, vcmi and each cascode's {device: (vds, vdss)} from the file that the deck writes."""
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
            elif words[0] == "cascode" and len(words) == 5 and words[1] in names:
                values = (number(words[3], line.strip()), number(words[4], line.strip()))
                cascodes.setdefault(words[1], {})[words[2]] = values
            else:
                raise BadOperatingPoint(f"{path}: unreadable line: {line.strip()}")
    missing = [name for name in CURRENTS if name not in currents] + [name for name in names if name not in cascodes]
    if vcmi is None:
        missing.append("vcmi")
    if missing:
        raise BadOperatingPoint(f"{path}: missing {', '.join(missing)}")
    return currents, vcmi, cascodes


def headroom(devices):
    """The smallest margin |vds| - |vdss| over {device: (vds, vdss)}, and the device that sets it."""
    # psp reports vds and vdss of a pmos with the nmos sign
    margins = {name: abs(vds) - abs(vdss) for name, (vds, vdss) in devices.items()}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def run_held(path, phase):
    """Runs the deck, with a probe of every cascode device, on the operating point held in phase."""
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as stream:
        header_text = stream.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        found = find_cascodes(stream.read())
    body = held.deck_body(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    body = with_probes(body, probe_lines(found))
    name = os.path.splitext(os.path.basename(path))[0]
    nodesets, _ = held.settle(folder, name, body, header_text, [phase])
    held_lines = [f".param hold={held.PHASES[phase]}", *held.held_options(nodesets[phase]), ".control"]
    held.ngspice(folder, name, re.sub(r"(?im)^\.control\b", "\n".join(held_lines), body, count=1))
    return folder, found


def main():
    """python3 bias.py DECK PHASE: the bias figures on the operating point held in PHASE."""
    if len(sys.argv) != 3 or sys.argv[2] not in held.PHASES:
        raise BadOperatingPoint("usage: bias.py DECK p1|p2")
    folder, found = run_held(sys.argv[1], sys.argv[2])
    report(folder, found)


def report(folder, found=None):
    currents, vcmi, cascodes = read_point(os.path.join(folder, "bias.txt"))

    # every device that was probed must have answered
    if found is not None:
        for name, devices in found.items():
            lost = sorted({device.replace(".", "/") for device in devices} - set(cascodes[name]))
            if lost:
                raise BadOperatingPoint(f"{name}: no operating point for {', '.join(lost)}")

    for name in CURRENTS:
        print(f"{name}_ua = {currents[name] * 1e6:.4f}")
    print(f"supply_ua = {sum(abs(currents[name]) for name in CURRENTS) * 1e6:.4f}")
    print(f"vcmi_v = {vcmi:.5f}")
    worst = {name: headroom(devices) for name, devices in cascodes.items()}
    for name, (margin, _) in worst.items():
        print(f"headroom_{name}_mv = {margin * 1e3:.2f}")
    least = min(worst, key=lambda name: worst[name][0])
    print(f"headroom_mv = {worst[least][0] * 1e3:.2f}")
    print(f"bias: least headroom in {least} ({worst[least][1]}), "
          f"{sum(map(len, cascodes.values()))} cascode devices read", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BadOperatingPoint, held.BadRun, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"bias: {error}")
