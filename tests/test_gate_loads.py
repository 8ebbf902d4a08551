import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import gate_loads  # noqa: E402

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")


@pytest.mark.parametrize("name", ["phase_loads.inc", "decision_loads.inc"])
def test_committed_loads_match_the_cells(tmp_path, name):
    gate_loads.main(str(tmp_path))
    with open(os.path.join(BENCHES, name)) as committed:
        assert committed.read() == (tmp_path / name).read_text()


def test_comparator_clock_loads_p1():
    lines = gate_loads.phase_loads()
    p1 = lines[lines.index("* p1") + 1:lines.index("* p1b")]
    assert "xp1_comparator_tail sw p1 sw vss sg13_lv_nmos w=2u l=0.13u ng=2" in p1
    assert not any(line.startswith("x") and " clk " in line for line in lines)


def test_top_plate_switches_sit_at_vcmi():
    lines = gate_loads.phase_loads()
    top = [line for line in lines if line.split()[1:2] == ["top"]]
    assert top and all("_top_" in line for line in top)
    assert all(line.split()[2] in ("p1b", "p2b") for line in top)


def test_cell_without_devices_fails(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "sc1.spice").write_text(".subckt sc1 a b\nr1 a b 1k\n.ends\n")
    monkeypatch.setattr(gate_loads, "ROOT", str(tmp_path))
    with pytest.raises(SystemExit):
        gate_loads.gates("sc1")
