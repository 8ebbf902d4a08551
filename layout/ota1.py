#!/usr/bin/env python3
import os
import sys

import klayout.db as db

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# sizes of cells/ota1.spice: kind, w (um, whole device), l (um), units drawn, drain, gate, source
MOS = {
    "in_p": ("nmos", 100, 4, 20, "gp", "inp", "tail"),
    "in_n": ("nmos", 100, 4, 20, "gn", "inn", "tail"),
    "tail": ("nmos", 128, 8, 16, "tail", "nbias", "vss"),
    "cas_p": ("pmos", 160, 0.3, 32, "gp", "pcas", "sp"),
    "cas_n": ("pmos", 160, 0.3, 32, "gn", "pcas", "sn"),
    "load_p": ("pmos", 100, 2, 6, "sp", "pbias", "rload_p"),
    "load_n": ("pmos", 100, 2, 6, "sn", "pbias", "rload_n"),
    "trim_p": ("pmos", 66.66, 2, 4, "sp", "ploc", "rtrim_p"),
    "trim_n": ("pmos", 66.66, 2, 4, "sn", "ploc", "rtrim_n"),
    "ref": ("pmos", 24, 0.5, 6, "pref", "pref", "vdd"),
    "ref_sink": ("nmos", 16, 8, 2, "pref", "nbias", "vss"),
    "sense_p": ("nmos", 4, 0.5, 2, "pmir", "gp", "ctail"),
    "sense_n": ("nmos", 4, 0.5, 2, "pmir", "gn", "ctail"),
    "sense_r1": ("nmos", 4, 0.5, 2, "ploc", "pref", "ctail"),
    "sense_r2": ("nmos", 4, 0.5, 2, "ploc", "pref", "ctail"),
    "ctail": ("nmos", 22, 8, 2, "ctail", "nbias", "vss"),
    "mir": ("pmos", 33.34, 2, 2, "pmir", "pmir", "rmir"),
    "diode": ("pmos", 33.34, 2, 2, "ploc", "ploc", "rdiode"),
    "drv_p": ("pmos", 240, 0.8, 60, "outp", "gp", "vdd"),
    "drv_n": ("pmos", 240, 0.8, 60, "outn", "gn", "vdd"),
    "scas_p": ("nmos", 80, 0.3, 20, "outp", "vcm", "dsink_p"),
    "scas_n": ("nmos", 80, 0.3, 20, "outn", "vcm", "dsink_n"),
    "sink_p": ("nmos", 40, 1, 20, "dsink_p", "cmfb", "vss"),
    "sink_n": ("nmos", 40, 1, 20, "dsink_n", "cmfb", "vss"),
}
SWITCHES = {
    "sa1": ("aop", "p1", "p1b", "vcm"), "sa2": ("aon", "p1", "p1b", "vcm"), "sa3": ("abg", "p1", "p1b", "nbias2"),
    "sa4": ("aop", "p2", "p2b", "outp"), "sa5": ("aon", "p2", "p2b", "outn"), "sa6": ("abg", "p2", "p2b", "cmfb"),
    "sb1": ("bop", "p2", "p2b", "vcm"), "sb2": ("bon", "p2", "p2b", "vcm"), "sb3": ("bbg", "p2", "p2b", "nbias2"),
    "sb4": ("bop", "p1", "p1b", "outp"), "sb5": ("bon", "p1", "p1b", "outn"), "sb6": ("bbg", "p1", "p1b", "cmfb"),
}
for name, (node, ngate, pgate, far) in SWITCHES.items():
    MOS[name + "n"] = ("nmos", 1, 1, 2, node, ngate, far)
    MOS[name + "p"] = ("pmos", 1, 1, 2, node, pgate, far)

# resistors: w, l (um), first end, second end
RES = {
    "rload_p": (3, 38.5, "vdd", "rload_p"),
    "rload_n": (3, 38.5, "vdd", "rload_n"),
    "rtrim_p": (2, 38.5, "vdd", "rtrim_p"),
    "rtrim_n": (2, 38.5, "vdd", "rtrim_n"),
    "rmir": (1, 38.5, "vdd", "rmir"),
    "rdiode": (1, 38.5, "vdd", "rdiode"),
}

# cmim: side of one unit (um), units, top plate, bottom plate
# cs_g takes two cs units, 0.5 % under its schematic area
# cc is 20.3 um because from 19.7 to 20 um the PCell insets its TopMetal1 past the reach of the top-plate tab
CAP = {
    "cc_p": (20.3, 6, "outp", "sp"),
    "cc_n": (20.3, 6, "outn", "sn"),
    "cref": (18.245, 4, "pref", "vdd"),
    "cs_p": (16.26, 1, "outp", "cmfb"),
    "cs_n": (16.26, 1, "outn", "cmfb"),
    "cs_g": (16.26, 2, "cmfb", "vss"),
    "ca_p": (8.2, 1, "aop", "abg"),
    "ca_n": (8.2, 1, "aon", "abg"),
    "cb_p": (8.2, 1, "bop", "bbg"),
    "cb_n": (8.2, 1, "bon", "bbg"),
}

PORTS = "vdd vss inp inn outp outn vcm nbias pcas pbias nbias2 p1 p1b p2 p2b".split()

MIRROR_FIRST = ["inp", "gp", "sp", "outp", "dsink_p", "rload_p", "rtrim_p", "aop", "bop"]
MIRROR_SECOND = ["inn", "gn", "sn", "outn", "dsink_n", "rload_n", "rtrim_n", "aon", "bon"]
MIRROR = {**dict(zip(MIRROR_FIRST, MIRROR_SECOND)), **dict(zip(MIRROR_SECOND, MIRROR_FIRST))}

# inner nets that benches probe by name: labelled too, so an extraction that fails to match still keeps them
PROBED = ["cmfb", "ploc"]


def interleave(first, second, count):
    # abba repeated: a common centroid in one row for an even count of each
    order = []
    for index in range(count):
        order.append(first if index % 4 in (0, 3) else second)
        order.append(second if index % 4 in (0, 3) else first)
    return order


# halves of one abba group, with other units between them
LOADS = interleave("load_p", "load_n", 6)
DRIVERS = interleave("drv_p", "drv_n", 60)

# rows from the bottom; "dummy" takes the size of its neighbour
ROWS = [
    ("caps", ["cs_g", "cs_p", "cs_n", "cs_g", "ca_p", "cb_p", "cb_n", "ca_n", "cref", "cref", "cref", "cref"]),
    ("caps", interleave("cc_p", "cc_n", 6)),
    ("nmos", ["dummy", *interleave("in_p", "in_n", 20), "dummy"]),
    ("nmos", ["dummy", "ctail", "ref_sink", *["tail"] * 16, "ref_sink", "ctail", "dummy"]),
    ("nmos", ["dummy", "sense_p", "sense_n", "sense_r1", "sense_r2", "sense_r2", "sense_r1", "sense_n", "sense_p",
              "dummy"]),
    ("nmos", ["dummy", *interleave("scas_p", "scas_n", 20), "dummy"]),
    ("nmos", ["dummy", *interleave("sink_p", "sink_n", 20), "dummy"]),
    ("nmos", [name + "n" for name in SWITCHES for _ in range(2)]),
    ("pmos", [name + "p" for name in SWITCHES for _ in range(2)]),
    ("pmos", ["dummy", *interleave("cas_p", "cas_n", 32), "dummy"]),
    ("pmos", ["dummy", "mir", "diode", *LOADS[:6], *interleave("trim_p", "trim_n", 4), *LOADS[6:], "diode", "mir",
              "dummy"]),
    ("pmos", ["dummy", *DRIVERS[:30], "ref", "ref", "ref", *DRIVERS[30:60], "dummy"]),
    ("pmos", ["dummy", *DRIVERS[60:90], "ref", "ref", "ref", *DRIVERS[90:], "dummy"]),
    ("res", ["rmir", "rload_p", "rtrim_p", "rtrim_n", "rload_n", "rdiode"]),
]

GAP = 0.5
TRACK = 0.3
PITCH = 0.8
STUB = 0.26
CHANNEL_GAP = 1.2
FLIP = False

L = {name: (number, datatype) for name, number, datatype in [
    ("activ", 1, 0), ("poly", 5, 0), ("cont", 6, 0), ("nwell", 31, 0), ("psd", 14, 0),
    ("m1", 8, 0), ("via1", 19, 0), ("m2", 10, 0), ("via2", 29, 0), ("m3", 30, 0), ("via3", 49, 0),
    ("m4", 50, 0), ("m4pin", 50, 2), ("via4", 66, 0), ("m5", 67, 0), ("topvia1", 125, 0), ("tm1", 126, 0),
]}


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ota1")
        self.cells = {}
        self.spans = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*L[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via(self, cut, x, y, size=0.19):
        self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:.4g}u"


def mos_row(block, kind, names, y, channels):
    units = []
    for index, name in enumerate(names):
        if name == "dummy":
            neighbour = names[index + 1] if index == 0 else names[index - 1]
            _, w, l, count, *_ = MOS[neighbour]
            rail = "vss" if kind == "nmos" else "vdd"
            units.append((w / count, l, rail, rail, rail))
        else:
            _, w, l, count, drain, gate, source = MOS[name]
            units.append((w / count, l, drain, gate, source))

    x = 0.0
    top = y + max(unit[0] for unit in units)
    for width, length, drain, gate, source in units:
        width = round(width, 2)
        cell = block.pcell(kind, w=um(width), l=um(length), ng="1")
        block.place(cell, x, y)
        source_x, drain_x = x + 0.15, x + length + 0.53

        # gate strap over the source end, where the source stub does not go
        block.box("poly", x, y + width + 0.14, x + 0.34 + length, y + width + 0.52)
        block.box("cont", source_x - 0.08, y + width + 0.25, source_x + 0.08, y + width + 0.41)
        block.box("m1", source_x - 0.15, y + width + 0.2, source_x + 0.15, y + width + 0.5)
        block.via("via1", source_x, y + width + 0.35)
        channels["up"].append((gate, source_x, y + width + 0.2))

        block.box("m1", drain_x - 0.15, y + width - 0.35, drain_x + 0.15, y + width - 0.05)
        block.via("via1", drain_x, y + width - 0.2)
        channels["up"].append((drain, drain_x, y + width - 0.35))

        block.box("m1", source_x - 0.15, y + 0.05, source_x + 0.15, y + 0.35)
        block.via("via1", source_x, y + 0.2)
        channels["down"].append((source, source_x, y + 0.35))

        x += length + 0.68 + GAP
    right = x - GAP
    return right, top


def tie_strip(block, kind, right, y, channels):
    rail = "vss" if kind == "nmos" else "vdd"
    width = round(right + 2.0, 2)
    if kind == "nmos":
        cell = block.pcell("ptap1", w=um(width), l=um(0.78))
        height = 0.78
    else:
        cell = block.pcell("ntap1", w=um(width), l=um(1.0))
        height = 1.0
    block.place(cell, -1.0, y)

    # taps at the strip ends only, clear of every source stub
    for spot in (-0.6, right + 0.6):
        block.via("via1", spot, y + height / 2)
        channels["down"].append((rail, spot, y + height / 2 + 0.15))
    return height


def res_row(block, names, y, channels):
    x = 0.0
    for name in names:
        width, length, first, second = RES[name]
        cell = block.pcell("rppd", w=um(width), l=um(length), b="0")
        block.place(cell, x, y)
        middle = x + width / 2
        block.via("via1", middle, y - 0.28)
        channels["down"].append((first, middle, y - 0.13))
        block.via("via1", middle, y + length + 0.28)
        channels["up"].append((second, middle, y + length + 0.13))
        x += width + 3.0
    return x - 3.0, y + length + 0.43


def cap_row(block, names, y, channels):
    counted = {}
    x = 0.6
    top = y
    for name in names:
        side, _, upper, lower = CAP[name]
        counted[name] = counted.get(name, 0) + 1
        cell = block.pcell("cmim", w=um(side), l=um(side))
        block.place(cell, x, y)

        # bottom plate tab on Metal5 at the left, top plate tab on TopMetal1 at the right
        block.box("m5", x + 0.2, y - 3.0, x + 1.2, y - 0.6)
        block.via("via4", x + 0.7, y - 2.8)
        channels["m4"].append((lower, x + 0.7, y - 2.65))

        block.box("tm1", x + side - 2.2, y + 0.38, x + side - 0.56, y - 2.83)
        block.box("m5", x + side - 1.88, y - 3.0, x + side - 0.88, y - 1.4)
        block.via("topvia1", x + side - 1.38, y - 2.2, 0.42)
        block.via("via4", x + side - 1.38, y - 2.8)
        channels["m4"].append((upper, x + side - 1.38, y - 2.65))

        x += side + 1.2 + 2.5
        top = max(top, y + side + 0.6)
    for name, (_, count, *_) in CAP.items():
        if name in counted:
            assert counted[name] == count, name
    return x - 2.5, top


def track_order(nets, flip=False):
    # shared nets nearest the row, then each pair of halves side by side between vss shields. A stub then
    # crosses both tracks of every pair nearer the row, so neither half couples more to the other pairs, and
    # supply ripple on the common mode does not turn differential
    halves = [net for net in nets if net in MIRROR and MIRROR[net] in nets]
    if not halves:
        return list(nets)
    shared = [net for net in nets if net not in halves and net != "vss"]
    order = [*shared, "vss"]
    for net in halves:
        if net in MIRROR_FIRST:
            order += [MIRROR[net], net, "vss"] if flip else [net, MIRROR[net], "vss"]
    return order


def channel(block, stubs, edge, direction, layer, far):
    nets = []
    for net, *_ in stubs:
        if net not in nets:
            nets.append(net)
    # the half nearer the row alternates from channel to channel
    global FLIP
    order = track_order(nets, FLIP)
    if any(net in MIRROR for net in nets):
        FLIP = not FLIP
    step = PITCH if direction == "up" else -PITCH
    track_y = {}
    for index, net in enumerate(order):
        y = edge + step * (index + 1)
        if net in nets and net not in track_y:
            track_y[net] = y
        else:
            # shield: no stubs, as long as the row
            block.spans.append((net, y, far, False))
    cut, width = ("via2", STUB) if layer == "m2" else ("via3", 0.3)
    for net, x, start in stubs:
        target = track_y[net]
        end = target + TRACK / 2 if direction == "up" else target - TRACK / 2
        block.box(layer, x - width / 2, start, x + width / 2, end)
        block.via(cut, x, target)
        block.spans.append((net, target, x, layer == "m4"))
    return edge + step * (len(order) + 1)


def count_tracks(nets):
    return len(track_order(list(dict.fromkeys(nets))))


def build(path):
    global FLIP
    FLIP = False
    block = Block()
    y = 0.0
    for kind, names in ROWS:
        channels = {"up": [], "down": [], "m4": []}
        if kind == "caps":
            below = count_tracks([net for name in names for net in CAP[name][2:]])
            start = y + PITCH * (below + 1) + 3.0 + 0.6
            right, top = cap_row(block, names, start, channels)
            channel(block, channels["m4"], start - 3.0 - 0.6, "down", "m4", right)
            y = top + CHANNEL_GAP
            continue

        if kind == "res":
            below = count_tracks([RES[name][2] for name in names] + ["vdd"])
            tie_y = y + PITCH * (below + 1) + 0.3
            start = tie_y + 1.0 + 1.5
            right, top = res_row(block, names, start, channels)
            tie_strip(block, "pmos", right, tie_y, channels)
            block.box("nwell", -1.4, tie_y - 0.5, right + 1.4, top + 0.5)
            channel(block, channels["down"], tie_y - 0.3, "down", "m2", right)
            y = channel(block, channels["up"], top + 0.3, "up", "m2", right) + CHANNEL_GAP
            continue

        # bottom channel, tie strip, devices, top channel
        rail = "vss" if kind == "nmos" else "vdd"
        below = count_tracks([MOS[name][6] if name != "dummy" else rail for name in names] + [rail])
        tie_y = y + PITCH * (below + 1) + 0.3
        height = 0.78 if kind == "nmos" else 1.0
        device_y = tie_y + height + 1.2
        right, top = mos_row(block, kind, names, device_y, channels)
        tie_strip(block, kind, right, tie_y, channels)
        if kind == "pmos":
            block.box("nwell", -1.4, tie_y - 0.5, right + 1.4, top + 1.0)
            block.box("psd", -0.18, device_y - 0.3, right + 0.18, top + 0.3)
        channel(block, channels["down"], tie_y - 0.3, "down", "m2", right)
        y = channel(block, channels["up"], top + 0.8, "up", "m2", right) + CHANNEL_GAP

    risers(block)
    labels(block)
    block.layout.write(path)
    return block


def risers(block):
    # the risers of each pair side by side and a vss shield after it, as in the channels
    used = {net for net, *_ in block.spans}
    shared = sorted((net for net in used if net not in MIRROR and net != "vss"),
                    key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
    columns = [*shared, "vss"]
    for net in MIRROR_FIRST:
        if net in used:
            columns += [net, MIRROR[net], None]
    block.riser_x = {}
    shields = []
    for index, net in enumerate(columns):
        x = -2.0 - PITCH * index
        if net is None:
            shields.append(x)
        else:
            block.riser_x[net] = x
    ends = {}
    for net, track_y, x, _ in block.spans:
        low, high, far = ends.get(net, (track_y, track_y, x))
        ends[net] = (min(low, track_y), max(high, track_y), max(far, x))
    tracks = {}
    for net, track_y, x, _ in block.spans:
        key = (net, round(track_y, 3))
        tracks[key] = max(tracks.get(key, x), x)
    for (net, track_y), far in tracks.items():
        riser = block.riser_x[net]
        start = min([riser, *shields]) if net == "vss" else riser
        block.box("m3", start - 0.15, track_y - TRACK / 2, far + 0.15, track_y + TRACK / 2)
        block.via("via3", riser, track_y)
        if net == "vss":
            for x in shields:
                block.via("via3", x, track_y)
    for net, (low, high, _) in ends.items():
        riser = block.riser_x[net]
        block.box("m4", riser - 0.15, min(low, high - 0.8) - 0.15, riser + 0.15, high + 0.15)
    bottom = min(low for low, _, _ in ends.values())
    top = max(high for _, high, _ in ends.values())
    for x in shields:
        block.box("m4", x - 0.15, bottom - 0.15, x + 0.15, top + 0.15)
    block.ends = ends


def labels(block):
    layer = block.layout.layer(*L["m4pin"])
    for net in PORTS + PROBED:
        riser = block.riser_x[net]
        _, high, _ = block.ends[net]
        block.box("m4pin", riser - 0.15, high - 0.6, riser + 0.15, high + 0.15)
        block.top.shapes(layer).insert(db.DText(net, db.DTrans(riser, high - 0.2)))


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota1.gds"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    build(target)
