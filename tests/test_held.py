import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import held  # noqa: E402


def test_settle_window_ends_six_clock_periods_after_the_ramp():
    start, stop = held.settle_times("* corner\n.param vdd=1.2\n.param fclk=2560000.0\n")
    assert stop == pytest.approx(1.5e-6 + 6 / 2.56e6)
    assert stop - start == pytest.approx(20e-9)


def test_settle_window_needs_the_clock_frequency():
    with pytest.raises(held.BadRun):
        held.settle_times("* corner\n.param vdd=1.2\n")


def test_settle_deck_replaces_the_measurement():
    body = "* bench\nv1 a 0 1\n.control\nac dec 10 1 10\n.endc\n.end\n"
    deck = held.settle_deck("bench", body, "p1", (1e-6, 2e-6))
    assert "ac dec" not in deck
    assert ".param hold=1" in deck
    assert "tran 1n 2e-06 1e-06 2n uic" in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")
    assert ".param hold=0" in held.settle_deck("bench", body, "p2", (1e-6, 2e-6))


def write(path, text):
    path.write_text(text)
    return str(path)


def test_nodesets_take_the_last_row_and_only_node_voltages(tmp_path):
    names = " ".join(f"n{index}" for index in range(10))
    values = " ".join(f"{index / 10}" for index in range(10))
    table = write(tmp_path / "settled.txt", f"time a xota1.gp vsup#branch i(vq) {names}\n"
                  f"1e-6 0.1 0.2 1e-3 2e-3 {values}\n2e-6 0.5 0.75 -2e-4 3e-3 {values}\n")
    lines = held.nodesets(table)
    assert lines[:2] == [".nodeset v(a)=0.5", ".nodeset v(xota1.gp)=0.75"]
    assert len(lines) == 12
    assert not any("branch" in line or "i(" in line or "time" in line for line in lines)


@pytest.mark.parametrize("text", [
    "time a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 zz\n",
    "time a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1\n",
    "time a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 250\n",
    "time a b\n1 0.1 0.2\n",
    "frequency a b c d e f g h i j k\n1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1\n",
    "",
])
def test_garbled_or_short_tables_fail(tmp_path, text):
    with pytest.raises(held.BadRun):
        held.nodesets(write(tmp_path / "settled.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(held.BadRun):
        held.nodesets(str(tmp_path / "none.txt"))


def test_every_fallback_of_the_operating_point_fails():
    for line in ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping", "Note: Transient op started",
                 "Error: no such vector", "ac simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                 " meas ac f3db_hz when gain_db=66.7 failed!", "Warning: singular matrix:  check node x"]:
        assert held.failures(line), line
    assert not held.failures("Note: vsup: dc value used for op instead of transient time=0 value.\nNo. of Data Rows : 81")


def test_deck_body_puts_models_first_and_makes_includes_absolute(tmp_path):
    deck = write(tmp_path / "bench.sp", "* bench\n.include held.inc\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    lines = held.deck_body(deck, "/h/header.spice", "/h/cells.spice").split("\n")
    assert lines[:3] == ["* bench", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {tmp_path}/held.inc" in lines


def test_figures_take_only_whole_numbers():
    log = "psrr_db = 6.9404e+01\ndc_gain_db          =  6.668986e+01\nvn = nan\nnote: a = b\n"
    assert held.figures(log) == [("psrr_db", "6.9404e+01"), ("dc_gain_db", "6.668986e+01")]
