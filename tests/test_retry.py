import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import retry  # noqa: E402


def test_deck_text_puts_models_first_and_makes_includes_absolute(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.include held.inc\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    lines = retry.deck_text(str(deck), "/h/header.spice", "/h/cells.spice").split("\n")
    assert lines[:3] == ["* bench", ".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {tmp_path}/held.inc" in lines
    assert lines.index("* options of this try") == lines.index(".control") - 1


def test_failed_runs_are_told_from_warnings():
    assert retry.failed("Error: Transient op failed, timestep too small")
    assert retry.failed(" meas ac f3db_hz when gain_db=66.7 failed!")
    assert retry.failed("ac simulation(s) aborted")
    assert not retry.failed("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping")


def test_figures_take_only_whole_numbers():
    log = "psrr_db = 6.9404e+01\ndc_gain_db          =  6.668986e+01\nvn = nan\nnote: a = b\n"
    assert retry.figures(log) == [("psrr_db", "6.9404e+01"), ("dc_gain_db", "6.668986e+01")]
