import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

RULES = os.path.join(ROOT, "layout", "rules.py")


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def counts(tmp_path, shapes):
    return rules.check(write(tmp_path, shapes))


def tie(x, y):
    return [(rules.ACTIV, (x, y, x + 1, y + 1)), (rules.PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (rules.CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def nplus(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2))]


# latch-up tie distance

@pytest.mark.parametrize("distance, expected", [(19.9, 0), (20.1, 1)])
@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_distance(tmp_path, distance, expected, tie_left):
    if tie_left:
        shapes = tie(0, 0) + nplus(distance, 0, 1 + distance, 1)
    else:
        shapes = nplus(0, 0, 1, 1) + tie(distance, 0)
    assert counts(tmp_path, shapes)["LU.b"] == expected


def test_tie_distance_diagonal(tmp_path):
    # far corners 14.1 um and 14.2 um from the tie on each axis, 19.94 um and 20.08 um apart
    near = tie(0, 0) + nplus(14.1, 14.1, 15.1, 15.1)
    far = tie(0, 0) + nplus(14.2, 14.2, 15.2, 15.2)
    assert counts(tmp_path, near)["LU.b"] == 0
    assert counts(tmp_path, far)["LU.b"] == 1


def test_long_diffusion_judged_in_every_part(tmp_path):
    shapes = tie(0, 0) + nplus(1, 0, 31, 1)
    assert counts(tmp_path, shapes)["LU.b"] == 1
    shapes = tie(0, 0) + nplus(1, 0, 20.9, 1)
    assert counts(tmp_path, shapes)["LU.b"] == 0


def test_tie_needs_contact(tmp_path):
    bare = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (-0.2, -0.2, 1.2, 1.2))]
    assert counts(tmp_path, bare + nplus(25, 0, 26, 1))["LU.b"] == 1


def test_tie_needs_psd(tmp_path):
    unimplanted = [(rules.ACTIV, (0, 0, 1, 1)), (rules.CONT, (0.42, 0.42, 0.58, 0.58))]
    assert counts(tmp_path, unimplanted + nplus(25, 0, 26, 1))["LU.b"] == 2


def test_wells_and_pplus_exempt(tmp_path):
    in_well = nplus(40, 0, 41, 1) + [(rules.NWELL, (39, -1, 42, 2))]
    pplus = [(rules.ACTIV, (0, 40, 1, 41)), (rules.PSD, (-0.2, 39.8, 1.2, 41.2))]
    blocked = nplus(40, 40, 41, 41) + [(rules.PWELL_BLOCK, (39, 39, 42, 42))]
    assert counts(tmp_path, tie(0, 0) + in_well + pplus + blocked)["LU.b"] == 0


def test_tie_in_well_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [(rules.NWELL, (-1, -1, 2, 2))] + nplus(5, 0, 6, 1)
    assert counts(tmp_path, shapes)["LU.b"] == 1


# wide-line spacing

def pair(layer, wide, narrow, space, run, wide_left):
    # the narrow line sets the parallel run, centred on a longer wide line
    length = 2 * run + 10
    bottom, top = length / 2 - run / 2, length / 2 + run / 2
    if wide_left:
        return [(layer, (0, 0, wide, length)),
                (layer, (wide + space, bottom, wide + space + narrow, top))]
    return [(layer, (0, bottom, narrow, top)),
            (layer, (narrow + space, 0, narrow + space + wide, length))]


LIMITS = [
    ("M1.e", "M1", 0.3, 1.0, 0.22),
    *[(f"M{n}.e", f"M{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"M{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    ("TM2.bR", "TM2", 5.0, 50.0, 5.0),
]


@pytest.mark.parametrize("name, metal, width, run, space", LIMITS)
@pytest.mark.parametrize("wide_left", [True, False])
def test_space_limit(tmp_path, name, metal, width, run, space, wide_left):
    layer = rules.METALS[metal]
    narrow = 2.0 if metal == "TM2" else 0.2
    wider = width * 1.03 + 0.01

    def result(wide, gap, length):
        return counts(tmp_path, pair(layer, wide, narrow, gap, length, wide_left))[name]

    assert result(wider, space - 0.01, run * 1.1) == 1
    assert result(wider, space + 0.01, run * 1.1) == 0
    assert result(width, space - 0.01, run * 1.1) == 0
    assert result(wider, space - 0.01, run * 0.9) == 0


def test_narrow_lines_at_minimum_space(tmp_path):
    shapes = [(rules.METALS["M1"], (0, 0, 0.2, 5)), (rules.METALS["M1"], (0.38, 0, 0.58, 5))]
    result = counts(tmp_path, shapes)
    assert result["M1.e"] == 0
    assert sum(result.values()) == 0


def test_rules_apply_to_own_layer_only(tmp_path):
    shapes = [(rules.METALS["M1"], (0, 0, 1, 5)), (rules.METALS["M2"], (1.1, 0, 1.3, 5))]
    assert sum(counts(tmp_path, shapes).values()) == 0


def test_both_wide_counted_once(tmp_path):
    layer = rules.METALS["M2"]
    shapes = [(layer, (0, 0, 1, 5)), (layer, (1.2, 0, 2.2, 5))]
    assert counts(tmp_path, shapes)["M2.e"] == 1


def test_layers_match_kit_map():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    sources = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name] = (int(layer), int(datatype))
    assert sources["Activ.drawing"] == rules.ACTIV
    assert sources["NWell.drawing"] == rules.NWELL
    assert sources["PWell.block"] == rules.PWELL_BLOCK
    assert sources["pSD.drawing"] == rules.PSD
    assert sources["nSD.block"] == rules.NSD_BLOCK
    assert sources["Cont.drawing"] == rules.CONT
    for metal, name in [("M1", "Metal1"), ("M2", "Metal2"), ("M3", "Metal3"), ("M4", "Metal4"),
                        ("M5", "Metal5"), ("TM2", "TopMetal2")]:
        assert sources[f"{name}.drawing"] == rules.METALS[metal]


# command line

def run(path):
    return subprocess.run([sys.executable, RULES, path], capture_output=True, text=True)


def test_clean_layout_passes(tmp_path):
    result = run(write(tmp_path, tie(0, 0) + nplus(3, 0, 4, 1)))
    assert result.returncode == 0
    assert "violations 0" in result.stdout


def test_violation_fails(tmp_path):
    result = run(write(tmp_path, tie(0, 0) + nplus(30, 0, 31, 1)))
    assert result.returncode == 1
    assert "LU.b     1" in result.stdout


def test_missing_layout_fails(tmp_path):
    assert run(str(tmp_path / "absent.gds")).returncode == 2


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(str(path)).returncode == 2


def test_layout_without_shapes_fails(tmp_path):
    assert run(write(tmp_path, [])).returncode == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 40)
    assert run(str(path)).returncode == 2


def test_truncated_layout_fails(tmp_path):
    whole = open(write(tmp_path, tie(0, 0) + nplus(3, 0, 4, 1)), "rb").read()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run(str(path)).returncode == 2
