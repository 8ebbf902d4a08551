import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import model_blocks  # noqa: E402
import psrr  # noqa: E402
import test_psrr  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def sweep(gain=3000.0, swing=0.9, points=101, top=2.0):
    """A unity DC loop around an OTA whose output saturates smoothly at swing: output and OTA input."""
    drive = np.linspace(0, top, points)
    output = swing * np.tanh(drive / swing)
    # incremental gain gain * (1 - tanh^2), so the input grows as the gain falls
    error = np.concatenate(([0.0], np.cumsum(np.diff(output) / (gain * (1 - np.tanh(drive[1:] / swing) ** 2)))))
    return drive, output, error


def test_swing_is_where_the_gain_falls_to_a_tenth():
    drive, output, error = sweep()
    # 1 - tanh^2 = 0.1 at tanh = 0.949, so 0.854 V for a 0.9 V limit
    assert model_blocks.swing_of(drive, output, error) == pytest.approx(0.9 * math.sqrt(0.9), abs=0.01)
    assert model_blocks.swing_of(drive, -output, -error) == pytest.approx(0.9 * math.sqrt(0.9), abs=0.01)


def test_swing_scales_with_the_limit():
    drive, output, error = sweep(swing=0.45, top=1.0)
    assert model_blocks.swing_of(drive, output, error) == pytest.approx(0.45 * math.sqrt(0.9), abs=0.005)


def test_swing_that_never_falls_fails():
    drive, output, error = sweep(swing=50)
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.swing_of(drive, output, error)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_garbled_swing_sweep_fails(bad):
    drive, output, error = sweep()
    if bad == "short":
        drive, output, error = drive[:5], output[:5], error[:5]
    else:
        output[10] = np.nan
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.swing_of(drive, output, error)


def test_steepest_slope_of_a_ramp_then_flat():
    time = np.linspace(0, 100e-9, 2001)
    signal = np.clip((time - 20e-9) * 15e6, 0, 0.3)
    assert model_blocks.steepest(time, signal) == pytest.approx(15e6, rel=0.01)
    assert model_blocks.steepest(time, -2 * signal) == pytest.approx(30e6, rel=0.01)


def test_steepest_slope_skips_the_feedthrough_dip():
    time = np.linspace(0, 200e-9, 4001)
    dip = -0.2 * np.clip((time - 20e-9) / 1e-9, 0, 1)
    recovery = np.clip((time - 21e-9) * 15e6, 0, 0.5)
    assert model_blocks.steepest(time, dip + recovery) == pytest.approx(15e6, rel=0.01)
    assert model_blocks.steepest(time, -(dip + recovery)) == pytest.approx(15e6, rel=0.01)


def test_mismatch_header_takes_the_statistical_sections_and_the_seed():
    text = model_blocks.mismatch_header(HEADER, 3)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=3" in text and ".option seed=1" not in text


@pytest.mark.parametrize("cut", ["cornerCAP", ".option seed"])
def test_header_without_a_section_fails(cut):
    text = "\n".join(line for line in HEADER.split("\n") if cut not in line)
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.mismatch_header(text, 2)


def fake_psrr_runs(monkeypatch, gains):
    """Stands in for the psrr deck of each mismatch seed: waveforms whose states have the given supply gains
    at fs - 2 kHz and a signal gain of 0.25. Returns the decks that were run."""
    decks = []

    def ngspice(work, name, text):
        decks.append(text)
        seed = int(os.path.basename(work).split("_")[-1])
        test_psrr.write(os.path.join(work, "psrr.txt"), test_psrr.table(gains[seed], frequency=2.558e6))
        return ""
    monkeypatch.setattr(model_blocks.held, "ngspice", ngspice)
    return decks


def seed_gains(worst_seed, worst_state, value=3e-3):
    gains = {seed: [1e-3 * (1 + 0.1 * index) for index in range(len(psrr.STATES))]
             for seed in model_blocks.MISMATCH_SEEDS}
    gains[worst_seed][worst_state] = value
    return gains


@pytest.mark.parametrize("seed, state", [(1, 0), (3, len(psrr.STATES) - 1), (2, 2)])
def test_supply_coupling_takes_the_worst_state_of_the_worst_seed(monkeypatch, tmp_path, seed, state):
    decks = fake_psrr_runs(monkeypatch, seed_gains(seed, state))
    supply, signal, found_seed, found_state = model_blocks.supply_coupling(str(tmp_path), HEADER, "cells.spice", 2.56e6)
    assert (found_seed, found_state) == (seed, psrr.STATES[state].name)
    assert supply == pytest.approx(3e-3, rel=2e-3) and signal == pytest.approx(0.25, rel=1e-3)
    assert len(decks) == len(model_blocks.MISMATCH_SEEDS)
    # the tones at fs - 2 kHz, with whole periods in each window
    assert all("fripple=2558000 " in text and ".param vdd=1.2" not in text for text in decks)
    window, reference = psrr.timing(2.558e6)
    assert round(window * 2.558e6, 9) == 3 and round(reference * 2.558e6, 9) == 5


def test_supply_coupling_takes_a_state_off_target_where_it_is_held(monkeypatch, tmp_path):
    def ngspice(work, name, text):
        levels = [state.target for state in psrr.STATES]
        levels[1] += 0.2
        test_psrr.write(os.path.join(work, "psrr.txt"), test_psrr.table(levels=levels, frequency=2.558e6))
        return ""
    monkeypatch.setattr(model_blocks.held, "ngspice", ngspice)
    supply, signal, _, _ = model_blocks.supply_coupling(str(tmp_path), HEADER, "cells.spice", 2.56e6)
    assert supply > 0 and signal > 0


def test_supply_coupling_without_a_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_blocks.held, "ngspice", lambda work, name, text: "")
    with pytest.raises(model_blocks.waves.BadWaveform):
        model_blocks.supply_coupling(str(tmp_path), HEADER, "cells.spice", 2.56e6)


def test_swing_deck_puts_a_source_in_every_summing_path():
    text = model_blocks.swing_deck(model_blocks.held_template())
    for stage in "12":
        assert f"eswing{stage}p swing{stage}p dsum{stage}p sweep 0 0.5" in text
        assert f"eswing{stage}n swing{stage}n dsum{stage}n sweep 0 -0.5" in text
    assert "vsweep sweep 0 dc 0" in text


def test_missing_bench_line_fails():
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.slew_deck("* a deck with no references\n")


def cells_text():
    root = os.path.join(os.path.dirname(__file__), "..", "cells")
    return "".join(open(os.path.join(root, name)).read() for name in ("sc1.spice", "sc2.spice"))


def test_coefficients_from_the_capacitor_arrays():
    assert model_blocks.coefficients(cells_text()) == pytest.approx((0.25, 0.5, 0.25))


def test_coefficients_follow_a_missing_unit():
    # six of the eight sampling units on the p side of sc1, and one of the four integrating units of sc2 gone
    text = cells_text()
    for name in ("xcsp7 ", "xcsp8 ", "xcip4 sump outp cap_cmim w=12.91u"):
        text = "\n".join(line for line in text.split("\n") if not line.startswith(name))
    assert model_blocks.coefficients(text) == pytest.approx((6 / 32, 2 / 3, 1 / 3))


def test_coefficients_without_a_cell_or_a_size_fail():
    text = cells_text()
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.coefficients(text.replace(".subckt sc2", ".subckt other"))
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.coefficients(text.replace("xcsp1 topp bottomp cap_cmim w=18.26u l=18.26u", "xcsp1 topp bottomp cap_cmim l=18.26u"))
    with pytest.raises(model_blocks.BadBlock):
        model_blocks.coefficients("\n".join(line for line in text.split("\n") if not line.startswith("xcsd")))


def phase_lines(path, gap=4e-9, late=3e-9, delay=1e-9, vdd=1.2, period=1 / 2.56e6):
    """The settled cycles before stop with 1 ns edges. Each phase ends delay after the clock edge that closes
    it, the other opens gap after that edge, and each delayed phase follows its phase by late."""
    stop = 1.5e-6 + 16 * period
    time = np.arange(stop - 2.1 * period, stop, 0.05e-9)

    def active(start, end):
        return np.clip(np.minimum(time - start, end - time) / 1e-9, 0, 1) * vdd

    p1, p1d, p2, p2d = (np.zeros_like(time) for _ in range(4))
    for cycle in range(-3, 1):
        fall = stop + cycle * period
        rise = fall + period / 2
        p2 += active(fall + gap, rise + delay)
        p2d += active(fall + gap + late, rise + delay + late)
        p1 += active(rise + gap, fall + period + delay)
        p1d += active(rise + gap + late, fall + period + delay + late)
    names = ["time", "p1b", "p1d", "p2b", "p2d"]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(time, vdd - p1, p1d, vdd - p2, p2d):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return period


def test_phase_times_run_from_the_delayed_phase_to_the_end_of_the_phase(tmp_path):
    period = phase_lines(tmp_path / "settled.txt")
    transfer, sample = model_blocks.phase_times(str(tmp_path), 1.2, period, ".param fclk=2560000.0\n")
    # 10 % into the delayed phase's rising edge until 10 % before the end of the phase's falling edge
    expected = period / 2 + 1e-9 - 4e-9 - 3e-9 - 0.2e-9
    assert transfer == pytest.approx(expected, abs=0.05e-9)
    assert sample == pytest.approx(expected, abs=0.05e-9)
    longer = phase_lines(tmp_path / "settled.txt", late=6e-9)
    assert model_blocks.phase_times(str(tmp_path), 1.2, longer, ".param fclk=2560000.0\n")[0] == pytest.approx(
        expected - 3e-9, abs=0.05e-9)


def test_phase_times_of_a_stopped_clock_fail(tmp_path):
    path = tmp_path / "settled.txt"
    path.write_text("time p1b p1d p2b p2d\n0 1.2 0 1.2 0\n1e-6 1.2 0 1.2 0\n")
    with pytest.raises(Exception):
        model_blocks.phase_times(str(tmp_path), 1.2, 1 / 2.56e6, ".param fclk=2560000.0\n")


def fake_blocks(monkeypatch, tmp_path):
    """Stands in for every block simulation of measure(), and returns the names of those that ran."""
    ran = []
    header = tmp_path / "header.spice"
    header.write_text(HEADER + ".param fclk=2560000.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text())
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    def block(name, value):
        def run(*args, **kwargs):
            ran.append(name)
            if name == "settle":
                ran.extend(args[4:])
            return value
        return run

    monkeypatch.setattr(model_blocks.held, "settle", block("settle", ({"p1": "p1.nodeset", "p2": "p2.nodeset"}, "work")))
    monkeypatch.setattr(model_blocks, "phase_times", block("phase_times", (180e-9, 170e-9)))
    monkeypatch.setattr(model_blocks, "open_loop", block("open_loop", (3000.0, 25e6)))
    monkeypatch.setattr(model_blocks, "crossover", block("crossover", 8e6))
    monkeypatch.setattr(model_blocks, "swings", block("swings", (0.8, 0.7)))
    monkeypatch.setattr(model_blocks, "slews", block("slews", (20e6, 15e6)))
    monkeypatch.setattr(model_blocks, "sampled_noise", block("sampled_noise", (40e-6, 1.6e-9)))
    monkeypatch.setattr(model_blocks, "supply_coupling", block("supply_coupling", (2e-3, 0.25, 7, "m049")))
    return ran


def test_measure_takes_noise_and_supply_coupling(monkeypatch, tmp_path):
    ran = fake_blocks(monkeypatch, tmp_path)
    notes = {}
    found = model_blocks.measure(str(tmp_path), notes)
    assert ran.count("settle") == 1 and "sampled_noise" in ran and "supply_coupling" in ran
    # one run holds both phases, and the phase times are read from its edges
    assert set(ran[ran.index("settle") + 1]) == {"p1", "p2"} and model_blocks.held.EDGE_OPTIONS in ran
    assert found.noise == pytest.approx(40e-6)
    assert found.supply_to_x1 == pytest.approx(2e-3)
    assert found.supply_to_input == pytest.approx(8e-3)
    assert notes["psrr_seed"] == 7 and notes["psrr_state"] == "m049" and notes["psrr_signal_gain"] == pytest.approx(0.25)
    assert found.transfer_time == pytest.approx(180e-9) and found.sample_time == pytest.approx(170e-9)


def test_quiet_measure_runs_no_noise_or_psrr(monkeypatch, tmp_path):
    ran = fake_blocks(monkeypatch, tmp_path)
    notes = {}
    found = model_blocks.measure(str(tmp_path), notes, quiet=True)
    assert "sampled_noise" not in ran and "supply_coupling" not in ran
    assert found.noise == 0 and found.supply_to_x1 == 0 and found.supply_to_input == 0
    assert "psrr_seed" not in notes and notes["ota1_gbw_hz"] == pytest.approx(25e6)
    loud = model_blocks.measure(str(tmp_path))
    assert (found.gain1, found.bandwidth1, found.slew2, found.swing1) == (loud.gain1, loud.bandwidth1, loud.slew2, loud.swing1)
