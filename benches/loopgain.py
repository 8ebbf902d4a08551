"""Return ratios by Tian's double injection at the gates that one net drives, and their phase margins."""

import math
import os
import re

import numpy as np


class BadLoop(Exception):
    pass


MOS = re.compile(r"(?i)^([xmn]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$")


def split_gates(netlist, cell, net, side):
    """Move the gates that net drives inside subcircuit cell onto a new net, and put a probe between the two.

    A diode-connected device keeps its gate, since its gm acts as a conductance of the node.
    The probe is a voltage source vtian_SIDE from net (the driving side) to net_SIDE (the gates) and a current
    source itian_SIDE into the gates' side. Their ac values are the words VAC_SIDE and IAC_SIDE, filled in later.
    """
    lines = netlist.split("\n")
    inside, moved, done = False, 0, []
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[:1] and words[0].lower().startswith(".ends"):
            if moved == 0:
                raise BadLoop(f"no transistor gate on net {net} in {cell}")
            gates = f"{net}_{side}"
            done += [f"vtian_{side} {net} {gates} dc 0 ac VAC_{side}", f"itian_{side} 0 {gates} dc 0 ac IAC_{side}"]
            inside = False
        elif inside and (match := MOS.match(line.strip())) and match[3].lower() == net.lower() != match[2].lower():
            line = " ".join([match[1], match[2], f"{net}_{side}", match[4], match[5], match[6]]) + match[7]
            moved += 1
        done.append(line)
    if moved == 0:
        raise BadLoop(f"no subcircuit {cell} with gates on net {net}")
    return "\n".join(done)


def read_ac(path):
    """{name: complex array} from an ac wrdata file (single scale, names; complex values as two columns)."""
    if not os.path.isfile(path):
        raise BadLoop(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if len(rows) < 3 or header[:1] != ["frequency"] or len(header) % 2 == 0:
        raise BadLoop(f"{path}: not an ac table")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise BadLoop(f"{path}: a field is not a number") from None
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BadLoop(f"{path}: ragged or not finite")
    found = {"frequency": table[:, 0]}
    for column in range(1, len(header), 2):
        if header[column] != header[column + 1]:
            raise BadLoop(f"{path}: {header[column]} is not a complex pair")
        found[header[column].lower()] = table[:, column] + 1j * table[:, column + 1]
    return found


def tian(voltage_ratio, current_ratio):
    """Return ratio from the voltage injection's Tv = -v(driver side)/v(gate side) and the current
    injection's Ti = i(into driver side)/i(into gate side): 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, ratio):
    """(margin in degrees, crossover in Hz) at the worst of the return ratio's unity crossings.

    The sign is read where the return ratio peaks, which is the lowest frequency for a dc-coupled loop and
    mid-band for one coupled through capacitors; there it is positive and real for a negative loop, and a positive
    loop reads a negative margin. A crossing above the peak lags, so its margin is 180 deg plus its phase; one
    below the peak leads, and its margin is 180 deg less its phase. A loop that falls back towards one after its
    first crossover and crosses again is judged at every crossing, since the last one is often the worst.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    peak = int(np.argmax(np.abs(ratio)))
    if np.abs(ratio[peak]) <= 1:
        raise BadLoop(f"the return ratio peaks at {np.abs(ratio[peak]):.3g} near {frequency[peak]:.3g} Hz, not above one")
    if np.any(np.abs(ratio) == 0) or np.any(frequency <= 0):
        raise BadLoop("a zero return ratio or frequency")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    start = phase[peak] % 360
    phase += (start - 360 if start > 90 else start) - phase[peak]
    if not np.any(np.abs(ratio[peak:]) < 1):
        raise BadLoop("the return ratio never falls below one")

    gain = np.log10(np.abs(ratio))
    above = gain >= 0
    worst = None
    for index in np.nonzero(above[1:] != above[:-1])[0] + 1:
        share = gain[index - 1] / (gain[index - 1] - gain[index])
        low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
        crossover = 10 ** (low + share * (high - low))
        angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
        margin = 180 + angle if index > peak else 180 - angle
        if worst is None or margin < worst[0]:
            worst = (margin, crossover)
    return worst
