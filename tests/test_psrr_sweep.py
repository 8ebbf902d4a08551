import math
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.dirname(__file__))
import datasheet  # noqa: E402
import psrr  # noqa: E402
import psrr_sweep  # noqa: E402
from test_psrr import table  # noqa: E402


def deck():
    with open(os.path.join(ROOT, "benches", "psrr.sp")) as stream:
        return stream.read()


# held levels for the rejection against x1

def test_level_targets_take_the_loop_decision_at_the_peaks():
    targets = psrr_sweep.level_targets()
    assert len(targets) == 18 and len({name for name, _, _ in targets}) == 18
    for _, level, decision in targets:
        assert not (level > 0.35 and decision > 0) and not (level < -0.35 and decision < 0)
    assert sorted(decision for _, level, decision in targets if level == 0) == [-1, 1]
    # the largest levels come first and the sign alternates between them
    assert [level for _, level, _ in targets[:4]] == [-0.49, 0.49, -0.41, 0.41]


def test_level_names():
    assert psrr_sweep.level_name(-0.41, 1) == "m041_vpos"
    assert psrr_sweep.level_name(0.3, -1) == "p030_vneg"
    assert psrr_sweep.level_name(0.0, -1) == "p000_vneg"


def test_moves_of_a_known_step():
    found = psrr_sweep.moves(0.0, 0.0, "a", 0.15, -1)
    single = [state for state, _, _ in found if len(state.decisions) == 1]
    assert len(single) == 1 and single[0].input == pytest.approx(0.0)
    # +0.15 with v = +1 last needs a cycle of v = -1 first
    assert all(len(state.decisions) > 1 for state, _, _ in psrr_sweep.moves(0.0, 0.0, "b", 0.15, 1))


def test_plan_lands_every_level_within_the_swing():
    targets = psrr_sweep.level_targets()
    states = psrr_sweep.plan(targets)
    assert [(state.name, state.target, state.decision) for state in states] == targets
    x1 = x2 = 0.0
    for v in psrr_sweep.LEAD:
        x1, x2 = psrr.step(x1, x2, v, 0.0)
    for state in states:
        assert abs(state.input) <= 0.6 and state.decisions[-1] == state.decision
        for v in state.decisions:
            x1, x2 = psrr.step(x1, x2, v, state.input)
            assert abs(x2) <= psrr_sweep.SWING + 1e-9
        assert x1 == pytest.approx(state.target, abs=1e-5)


def test_plan_without_a_move_fails():
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.plan([("far", -0.49, 1), ("back", 0.49, -1)], swing=0.2)


# the bench's own figures

def post(values, worst=40.0):
    lines = ["signal_gain = 0.25"]
    for state in psrr.STATES:
        lines += [f"x1_{state.name}_v = {state.target:.4f}", f"psrr_x1_{state.name}_db = {values[state.name]:.4f}"]
    return "\n".join(lines + ["supply_gain = 0.0025", f"psrr_db = {worst:.4f}"]) + "\n"


def test_printed_figures_of_the_bench(tmp_path):
    values = {state.name: 40.0 + index for index, state in enumerate(psrr.STATES)}
    (tmp_path / "post.log").write_text(post(values))
    worst, states = psrr_sweep.printed(str(tmp_path))
    assert worst == 40.0 and states == values


@pytest.mark.parametrize("cut", [None, "psrr_db = ", "psrr_x1_m049_db", "garble"])
def test_printed_figures_missing_or_garbled_fail(tmp_path, cut):
    values = {state.name: 45.0 for state in psrr.STATES}
    text = post(values)
    if cut == "garble":
        text = text.replace("psrr_db = 40.0000", "psrr_db = 4o.0")
    elif cut:
        text = "\n".join(line for line in text.split("\n") if not line.startswith(cut))
    if cut is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises((psrr_sweep.BadSweep, ValueError)):
        psrr_sweep.printed(str(tmp_path))


# the sweep and the level run, on known waveforms

GAINS = [2e-3, 1e-4, 5e-4, 1e-3, 8e-4] + [6e-4] * 20


def fake_simulate(monkeypatch, states_of):
    def simulate(work, text, start_files):
        states = states_of(text)
        frequency = 1e6 if "fripple=1meg " in text else float(re.search(r"fripple=(\S+) ", text)[1])
        lead = psrr_sweep.LEAD if states is not psrr.STATES else psrr.LEAD
        return table(GAINS[:len(states)], states=states, frequency=frequency, lead=lead)
    monkeypatch.setattr(psrr_sweep, "simulate", simulate)


def bench_figures():
    return {state.name: 20 * math.log10(0.25 / gain) for state, gain in zip(psrr.STATES, GAINS)}


def test_sweep_of_known_waveforms(monkeypatch, tmp_path):
    fake_simulate(monkeypatch, lambda text: psrr.STATES)
    rows = psrr_sweep.sweep(deck(), "start", str(tmp_path), (40.0, bench_figures()))
    assert [row[0] for row in rows] == list(psrr_sweep.FREQUENCIES)
    for row in rows:
        assert row[1] == pytest.approx(20 * math.log10(125), abs=0.03) and row[4] == psrr.STATES[0].name
        assert row[5:] == pytest.approx(list(bench_figures().values()), abs=0.03)


def test_sweep_that_disagrees_with_the_bench_fails(monkeypatch, tmp_path):
    fake_simulate(monkeypatch, lambda text: psrr.STATES)
    figures = bench_figures()
    figures[psrr.STATES[2].name] += 0.5
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.sweep(deck(), "start", str(tmp_path), (40.0, figures))


def test_level_run_of_known_waveforms(monkeypatch, tmp_path):
    states = psrr_sweep.plan(psrr_sweep.level_targets())
    fake_simulate(monkeypatch, lambda text: states)
    rows = psrr_sweep.levels(deck(), "start", str(tmp_path), states)
    assert [row[0] for row in rows] == [state.name for state in states]
    for row, state, gain in zip(rows, states, GAINS):
        assert row[1] == pytest.approx(state.target, abs=2e-4) and row[2] == state.decision
        assert row[3] == pytest.approx(20 * math.log10(0.25 / gain), abs=0.03)


def test_level_deck_holds_its_own_schedule():
    states = psrr_sweep.plan(psrr_sweep.level_targets())
    text = psrr.with_states(deck(), states, lead=psrr_sweep.LEAD)
    assert text.count(".param hold") == len(states) and f"end{len(states)}" in text
    assert psrr.with_states(text, psrr.STATES) == deck()


def signoff_deck(text):
    """The deck as a sign-off run writes it: no comments, and each continuation joined to its line."""
    lines = [line for line in text.split("\n") if not line.startswith("*")]
    return re.sub(r"\n\+", "  ", "\n".join(lines))


def test_sweep_moves_the_deck_of_a_signoff_run():
    text = signoff_deck(deck())
    states = psrr_sweep.plan(psrr_sweep.level_targets())
    moved = psrr.with_states(text, states, lead=psrr_sweep.LEAD)
    assert moved.count(".param hold") == len(states) and "hold schedule" not in moved
    assert psrr.tran(states, lead=psrr_sweep.LEAD) in moved
    assert "fripple=2558000 " in psrr.retimed(text, 2.558e6)


def test_bench_deck_has_the_lines_that_the_sweep_moves():
    text = psrr.retimed(deck(), 2e6)
    assert "fripple=2000000 " in text and " window=1e-06 " in text and " reference=1.5e-06\n" in text


def test_run_folder_without_a_deck_fails(tmp_path):
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.main(str(tmp_path), str(tmp_path / "out"))


def test_start_file_folder_lies_beside_spec(tmp_path):
    run = tmp_path / "modulator" / "spec" / "psrr" / "ss_cold_sample_20"
    run.mkdir(parents=True)
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.start_file_folder(str(run))
    (tmp_path / "modulator" / "spice").mkdir()
    (tmp_path / "modulator" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    assert psrr_sweep.start_file_folder(str(run)) == str(tmp_path / "modulator" / "spice")
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.start_file_folder(str(tmp_path))


def test_written_tables_read_back_in_the_datasheet(tmp_path):
    source = "/runs/modulator/spec/psrr/ss_cold_sample_20, bench psrr_db 40"
    psrr_sweep.write_table(str(tmp_path / "psrr_sweep.txt"), source,
                           "frequency_hz psrr_db signal_gain supply_gain state",
                           [(1e5, 52.5, 0.25, 6e-4, "m049"), (1e6, 40.0, 0.25, 2.5e-3, "m049")])
    psrr_sweep.write_table(str(tmp_path / "psrr_levels.txt"), source,
                           "state x1_v decision psrr_db signal_gain supply_gain",
                           [("m049_vpos", -0.4917, 1, 40.0, 0.25, 2.5e-3), ("p000_vpos", 0.0012, 1, 53.0, 0.25, 5.6e-4),
                            ("p049_vneg", 0.4878, -1, 44.0, 0.25, 1.6e-3)])
    assert datasheet.psrr_sweep(str(tmp_path))[1] == [(1e5, 52.5), (1e6, 40.0)]
    found, levels = datasheet.psrr_levels(str(tmp_path))
    assert found == source
    assert levels == {1: [(-0.4917, 40.0), (0.0012, 53.0)], -1: [(0.4878, 44.0)]}
    assert datasheet.source_name(found) == "ss_cold, mismatch sample 20"
    assert datasheet.source_name("/runs/spec/psrr/tt, bench psrr_db 52") == "tt, no mismatch"


@pytest.mark.parametrize("text", [None, "", "# run\nstate x1_v decision psrr_db\n",
                                  "# run\nstate x1_v decision psrr_db\na -0.49 1 40\nb 0.49 2 44\n",
                                  "# run\nstate x1_v decision psrr_db\na -0.49 1 40\nb 0.49 1 4x\n",
                                  "# run\nstate x1_v decision psrr_db\na -0.49 1 40\nb 0.49 1 44\n",
                                  "state x1_v decision psrr_db\na -0.49 1 40\nb 0.49 -1 44\nc 0 1 50\n"])
def test_levels_missing_or_garbled_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "psrr_levels.txt").write_text(text)
    with pytest.raises(datasheet.BadInput):
        datasheet.psrr_levels(str(tmp_path))


def test_source_without_a_psrr_run_fails():
    with pytest.raises(datasheet.BadInput):
        datasheet.source_name("/runs/noise/tt, bench psrr_db 40")
