#!/usr/bin/env python3
import os
import sys

import klayout.db as db

# layer/datatype from the kit's sg13g2.lyp
ACTIV = (1, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
METALS = {
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
    "TM2": (134, 0),
}

TIE_REACH = 20.0

# name, metal, width above, run above, space below (um)
SPACING_RULES = [
    ("M1.e", "M1", 0.3, 1.0, 0.22),
    ("M1.f", "M1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"M{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"M{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TM2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} has no shapes")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def dbu_count(layout, microns):
    return int(round(microns / layout.dbu))


def latchup(layout, top):
    # N+ outside a well is Activ under neither pSD nor nSD block, outside NWell and PWell block, as the
    # kit's DRC deck derives it (gate area included). A substrate tie is Activ under pSD in the same
    # substrate with at least one Cont on it, because an uncontacted tie ties nothing.
    activ = flat(layout, top, ACTIV)
    substrate = db.Region(top.bbox()) - flat(layout, top, NWELL) - flat(layout, top, PWELL_BLOCK)
    psd = flat(layout, top, PSD)
    nplus = (activ - psd - flat(layout, top, NSD_BLOCK)) & substrate
    ties = (activ & psd & substrate).interacting(flat(layout, top, CONT))

    # a 256-gon inscribed in the circle of reach undershoots by 0.008 %, so the check is
    # never looser than the rule
    reach = dbu_count(layout, TIE_REACH)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 256)
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle, False))
    covered.merge()
    return nplus - covered


def wide_spacing(layout, top, metal, width, run, space):
    region = flat(layout, top, METALS[metal])
    half = dbu_count(layout, width) // 2
    wide = region.sized(-half).sized(half) & region
    # unshielded: a wide part coincides with its own line, whose edges would otherwise shield it
    pairs = region.separation_check(
        wide,
        dbu_count(layout, space),
        False,
        db.Region.Projection,
        None,
        dbu_count(layout, run) + 1,
        None,
        False,
    )

    # two wide lines report each gap twice, once from either side
    markers = pairs.polygons(1)
    markers.merge()
    return markers


def check(path):
    layout, top = load(path)
    counts = {"LU.b": latchup(layout, top).count()}
    for name, metal, width, run, space in SPACING_RULES:
        counts[name] = wide_spacing(layout, top, metal, width, run, space).count()
    return counts


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        counts = check(argv[1])
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name:8s} {count}")
    total = sum(counts.values())
    print(f"violations {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
