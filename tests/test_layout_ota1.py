import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

pytestmark = pytest.mark.skipif("PDK_ROOT" not in os.environ, reason="the kit's PCells need PDK_ROOT")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    import ota1
    path = str(tmp_path_factory.mktemp("ota1") / "ota1.gds")
    ota1.build(path)
    return path


def test_rules_clean_on_ota1(drawn):
    found = rules.check(drawn)
    assert set(found) == {"LU.b", *(name for name, *_ in rules.SPACING_RULES)}
    assert sum(found.values()) == 0, found


def test_every_port_and_probed_net_labelled_in_top_cell(drawn):
    import ota1
    layout, top = rules.load(drawn)
    texts = {shape.text.string for shape in top.shapes(layout.find_layer(*ota1.L["m4pin"])).each() if shape.is_text()}
    assert texts == set(ota1.PORTS) | set(ota1.PROBED)


def test_ports_in_schematic_order():
    import ota1
    with open(os.path.join(ROOT, "cells", "ota1.spice")) as stream:
        head = next(line for line in stream if line.lower().startswith(".subckt"))
    assert head.split()[2:] == ota1.PORTS


def centroid(names, unit):
    places = [index for index, name in enumerate(names) if name == unit]
    return sum(places) / len(places)


def test_matched_rows_share_their_centroid():
    import ota1
    pairs = [("in_p", "in_n"), ("cas_p", "cas_n"), ("load_p", "load_n"), ("trim_p", "trim_n"), ("drv_p", "drv_n"),
             ("scas_p", "scas_n"), ("sink_p", "sink_n"), ("sense_p", "sense_n"), ("sense_r1", "sense_r2"),
             ("cc_p", "cc_n")]
    for first, second in pairs:
        row = next(names for _, names in ota1.ROWS if first in names)
        assert second in row, first
        assert centroid(row, first) == pytest.approx(centroid(row, second)), first


def test_single_units_mirror_about_their_group():
    import ota1
    row = next(names for kind, names in ota1.ROWS if "cs_p" in names)
    assert centroid(row, "cs_p") + centroid(row, "cs_n") == pytest.approx(2 * centroid(row, "cs_g"))
    assert centroid(row, "ca_p") + centroid(row, "ca_n") == pytest.approx(centroid(row, "cb_p") + centroid(row, "cb_n"))


def test_rows_hold_every_unit_of_the_schematic():
    import ota1
    counted = {}
    for kind, names in ota1.ROWS:
        for name in names:
            if name != "dummy":
                counted[name] = counted.get(name, 0) + 1
    for name, (_, _, _, units, *_) in ota1.MOS.items():
        assert counted.get(name) == units, name
    for name, (_, units, *_) in ota1.CAP.items():
        assert counted.get(name) == units, name
    for name in ota1.RES:
        assert counted.get(name) == 1, name


def test_interleave_is_abba():
    import ota1
    assert ota1.interleave("a", "b", 4) == ["a", "b", "b", "a", "b", "a", "a", "b"]


def test_tracks_of_the_two_halves_lie_side_by_side_between_shields():
    import ota1
    order = ota1.track_order(["vdd", "gp", "outp", "gn", "outn", "pref"])
    assert order == ["vdd", "pref", "vss", "gp", "gn", "vss", "outp", "outn", "vss"]
    assert ota1.track_order(["vdd", "gp", "outp", "gn", "outn", "pref"], flip=True) == \
        ["vdd", "pref", "vss", "gn", "gp", "vss", "outn", "outp", "vss"]

    # a stub of either half of outp/outn crosses both tracks of the gp/gn pair
    for net in ("outp", "outn"):
        assert {"gp", "gn"} <= set(order[:order.index(net)])


def test_channels_alternate_the_nearer_half():
    import ota1
    block = ota1.Block()
    ota1.FLIP = False
    orders = []
    for _ in range(2):
        start = len(block.spans)
        ota1.channel(block, [("gp", 1.0, 0.0), ("gn", 2.0, 0.0)], 0.0, "up", "m2", 3.0)
        tracks = {net: y for net, y, _, _ in block.spans[start:] if net != "vss"}
        orders.append(sorted(tracks, key=tracks.get))
    assert orders == [["gp", "gn"], ["gn", "gp"]]


def test_tracks_keep_their_order_unless_both_halves_are_there():
    import ota1
    assert ota1.track_order(["vdd", "gp", "pcas"]) == ["vdd", "gp", "pcas"]
    assert ota1.track_order(["vss", "sn", "sp"]) == ["vss", "sp", "sn", "vss"]
