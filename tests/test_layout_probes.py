import glob
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import probes  # noqa: E402

PROBES = os.path.join(ROOT, "layout", "probes.py")

CELL = """.subckt amp vdd vss inp inn out
xin_p gp inp tail vss sg13_lv_nmos w=2u l=1u
xin_n gn inn tail vss sg13_lv_nmos w=2u l=1u
xload out gp vdd vdd sg13_lv_pmos w=2u l=1u
+ ng=1
xcc out cmfb cap_cmim w=5u l=5u
.ends amp
.subckt pair vdd vss a b
xa vdd vss a b y1 y2 amp
.ends pair
"""

DECK = """* bench
xdut vdd vss inp inn out amp
lcmfb dcmfb xdut.cmfb 1e12
.control
op
print v(xdut.gp) @m.xdut.xin_p[gm]
.endc
.end
"""


def run(tmp_path, deck, netlist, *args):
    deck_path, netlist_path = tmp_path / "deck.sp", tmp_path / "cells.spice"
    deck_path.write_text(deck)
    netlist_path.write_text(netlist)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, PROBES, *args], capture_output=True, text=True, env=environment)


def test_present_nets_pass():
    assert probes.missing(DECK, CELL) == []


def test_lost_net_is_named():
    lost = probes.missing(DECK, CELL.replace("cmfb", "net_3_5"))
    assert lost == ["xdut.cmfb (no net cmfb in amp)"]


def test_net_on_a_continuation_line_counts():
    assert probes.missing("xdut vdd vss a b c amp\nv1 xdut.ng 0 0\n", CELL) == ["xdut.ng (no net ng in amp)"]
    assert probes.missing("xdut vdd vss a b c amp\nv1 xdut.gn 0 0\n", CELL) == []


def test_nested_path():
    deck = "xtop vdd vss a b pair\nv1 xtop.xa.gp 0 0\nv2 xtop.xa.gq 0 0\nv3 xtop.xb.gp 0 0\n"
    assert probes.missing(deck, CELL) == ["xtop.xa.gq (no net gq in amp)", "xtop.xb.gp (no instance xb of a known subcircuit)"]


def test_unknown_instance_and_cell():
    deck = "xdut vdd vss a b c nothing\nv1 xdut.gp 0 0\nv2 xother.gp 0 0\n"
    assert len(probes.missing(deck, CELL)) == 2


def test_first_definition_wins():
    # the deck's own copy of the cell would hold the net, the netlist that ngspice reads first does not
    lost = probes.missing(CELL + DECK, CELL.replace("cmfb", "net_3_5"))
    assert lost == ["xdut.cmfb (no net cmfb in amp)"]


def test_device_and_source_names_are_no_nets():
    assert probes.references("print @m.xdut.xin_p[gm] i(v.xdut.vtian)\nwrdata out.txt v(xdut.gp)\n") == ["xdut.gp"]


def test_comment_is_ignored():
    assert probes.missing("xdut vdd vss a b c amp\n* v1 xdut.lost 0 0\n", CELL) == []


def test_command_line_passes_and_fails(tmp_path):
    assert run(tmp_path, DECK, CELL, str(tmp_path / "deck.sp")).returncode == 0
    failed = run(tmp_path, DECK, CELL.replace("cmfb", "net_3_5"), str(tmp_path / "deck.sp"))
    assert failed.returncode == 1
    assert "xdut.cmfb" in failed.stderr


def test_post_reads_the_run_deck(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert run(tmp_path, "* unused\n", CELL).returncode == 0
    (tmp_path / "run.sp").write_text(DECK.replace("xdut.cmfb", "xdut.cmfx"))
    assert run(tmp_path, "* unused\n", CELL).returncode == 1


def test_includes_are_followed(tmp_path):
    (tmp_path / "part.inc").write_text("lcmfb dcmfb xdut.cmfx 1e12\n")
    deck = "* bench\n.include part.inc\nxdut vdd vss inp inn out amp\n.end\n"
    assert run(tmp_path, deck, CELL, str(tmp_path / "deck.sp")).returncode == 1


@pytest.mark.parametrize("netlist", ["", "* no cells here\nr1 a b 1\n", ".subckt\n.ends\n"])
def test_missing_or_garbled_netlist_fails(tmp_path, netlist):
    assert run(tmp_path, DECK, netlist, str(tmp_path / "deck.sp")).returncode == 2


def test_unset_netlist_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = subprocess.run([sys.executable, PROBES, str(tmp_path / "deck.sp")], capture_output=True, text=True, env=environment)
    assert done.returncode == 2


def test_missing_deck_fails(tmp_path):
    assert run(tmp_path, DECK, CELL, str(tmp_path / "absent.sp")).returncode == 2


def test_missing_include_fails(tmp_path):
    assert run(tmp_path, "* bench\n.include absent.inc\n", CELL, str(tmp_path / "deck.sp")).returncode == 2


def test_project_benches_reach_their_nets_on_the_schematics():
    schematics = "\n".join(open(path).read() for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))))
    for deck in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))):
        assert probes.missing(probes.with_includes(deck), schematics) == [], deck


def test_nodesets_are_not_probes():
    deck = "xdut vdd vss a b c amp\n.nodeset v(xdut.xin_p.di)=0.3 v(xdut.lost)=0.1\n"
    assert probes.missing(deck, CELL) == []


def test_whole_deck_with_its_cells_included(tmp_path):
    (tmp_path / "cells.spice").write_text(CELL)
    deck = ".include cells.spice\n" + DECK
    assert probes.lost_in(deck, str(tmp_path)) == []
    assert probes.lost_in(deck.replace("xdut.cmfb", "xdut.cmfx"), str(tmp_path)) == ["xdut.cmfx (no net cmfx in amp)"]
    with pytest.raises(probes.ProbeError):
        probes.lost_in(".include absent.spice\n" + DECK, str(tmp_path))


def test_held_benches_refuse_a_lost_probe_before_ngspice(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import held
    (tmp_path / "cells.spice").write_text(CELL.replace("cmfb", "net_3_5"))
    with pytest.raises(held.BadRun, match="xdut.cmfb"):
        held.ngspice(str(tmp_path), "lost", ".include cells.spice\n" + DECK)
    assert not (tmp_path / "lost.sp").exists()
    with pytest.raises(held.BadRun, match="not checked"):
        held.ngspice(str(tmp_path), "absent", ".include absent.spice\n" + DECK)
