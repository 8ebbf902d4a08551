import dataclasses
import math
import os
import re
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import agree  # noqa: E402
import make_agree_case  # noqa: E402
import waves  # noqa: E402
from model import loop, modulator  # noqa: E402

IDEAL = loop.Parameters()

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1 / 2.56e6
VREFP, VREFN, VCM = 0.9, 0.3, 0.6
CYCLES = agree.FIRST + agree.COUNT
NAMES = ["time", "v(dout)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]


def ideal_run(level=0.3, cycles=CYCLES + 1):
    """Every cycle's state at its start and its decision, from the ideal loop started slightly off zero."""
    state, states, decisions = modulator.State(0.05, -0.02), [], []
    for _ in range(cycles):
        states.append((state.x1, state.x2))
        state, v = modulator.step(state, level)
        decisions.append(v)
    return np.array(states), np.array(decisions)


def write_run(path, states, decisions, cycles=CYCLES + 1):
    """A table shaped like the bench's: dout follows each decision 3 ns after the rising clock edge, and each
    integrator moves to its next state over the first 60 ns of p2."""
    time, dout, x1, x2 = [0.0], [0.0], [0.0], [0.0]
    for cycle in range(cycles):
        edge = agree.START + cycle * PERIOD
        level = 1.2 if decisions[cycle] > 0 else 0.0
        now, after = states[cycle], states[cycle + 1] if cycle + 1 < len(states) else states[cycle]
        for instant, bit, (first, second) in [(edge + 3e-9, dout[-1], now), (edge + 4e-9, level, now),
                                              (edge + PERIOD / 2 + 5e-9, level, now), (edge + PERIOD / 2 + 65e-9, level, after)]:
            time.append(instant)
            dout.append(bit)
            x1.append(first)
            x2.append(second)
    span = VREFP - VREFN
    x1, x2 = np.array(x1) * span, np.array(x2) * span
    columns = [time, dout, VCM + x1 / 2, VCM - x1 / 2, VCM + x2 / 2, VCM - x2 / 2]
    np.savetxt(path, np.column_stack(columns), header=" ".join(NAMES), comments="")
    return str(path)


def read(path):
    return agree.read_run(path, PERIOD, 0.6, VREFP, VREFN)


def read_states(path):
    return agree.read_states(path, PERIOD, 0.6, VREFP, VREFN)


def row_limit(configuration, figure):
    with open(os.path.join(ROOT, "signoff", configuration), "rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["figure"] == figure]
    assert len(rows) == 1
    return rows[0]["max"]


def step_limit():
    return row_limit("modulator.toml", "agree.step_error")


def density_diff(parameters, din, decisions, x1, x2):
    model = agree.model_decisions(parameters, [din] * agree.COUNT, float(x1[0]), float(x2[0]))
    return agree.agreement(decisions, model)[2]


def recorded():
    """din, the tt parameters and the tt run's decisions and states, from the case files."""
    din, parameters = make_agree_case.read_parameters(os.path.join(CASES, "agree_tt_parameters.json"))
    return (din, parameters, *make_agree_case.read_states(os.path.join(CASES, "agree_tt_states.txt")))


def model_states(parameters, din=0.3, x1=0.05, x2=-0.02):
    """Decisions of the counted cycles and the states before each and after the last, from the quiet model."""
    result = loop.run(agree.quiet(parameters), [din] * (agree.COUNT + 1), x1, x2)
    return result.decisions[:-1].astype(float), result.x1, result.x2


def planted(parameters, din, decisions, errors1, errors2, x1=0.05, x2=-0.02):
    """States that take the model's step plus the given error in every cycle."""
    states1, states2 = [x1], [x2]
    for k, v in enumerate(decisions):
        first, second = loop.step(parameters, states1[-1], states2[-1], v, din)
        states1.append(first + errors1[k])
        states2.append(second + errors2[k])
    return np.array(states1), np.array(states2)


def test_states_and_decisions_of_the_counted_cycles(tmp_path):
    states, decisions = ideal_run()
    first = agree.FIRST
    # the neighbouring cycles and the opposite signs must all read differently for the test to bite
    assert min(abs(states[first][0]), abs(states[first][1])) > 0.05
    assert not np.allclose(states[first], states[first - 1], atol=0.02)
    assert not np.allclose(states[first], states[first + 1], atol=0.02)
    read_decisions, x1, x2 = read(write_run(tmp_path / "run.txt", states, decisions))
    assert (x1, x2) == pytest.approx(tuple(states[first]), abs=1e-6)
    assert list(read_decisions) == list(decisions[first:first + agree.COUNT])


def test_model_from_the_read_state_repeats_the_run(tmp_path):
    states, decisions = ideal_run()
    transistor, x1, x2 = read(write_run(tmp_path / "run.txt", states, decisions))
    model = agree.model_decisions(IDEAL, [0.3] * agree.COUNT, x1, x2)
    assert list(model) == list(transistor)
    assert agree.agreement(transistor, model)[2] == 0
    assert agree.differing(transistor, model) == 0


def test_model_decisions_by_hand():
    assert list(agree.model_decisions(IDEAL, [0.2, 0.2], 0.0, 0.0)) == [1, -1]
    assert list(agree.model_decisions(IDEAL, [0.2, 0.2], 0.0, -0.01)) == [-1, 1]


def test_a_state_read_one_cycle_late_breaks_the_agreement(tmp_path):
    states, decisions = ideal_run()
    transistor, _, _ = read(write_run(tmp_path / "run.txt", states, decisions))
    x1, x2 = states[agree.FIRST + 1]
    model = agree.model_decisions(IDEAL, [0.3] * agree.COUNT, x1, x2)
    assert list(model) != list(transistor)


def test_units_are_the_reference_span():
    assert agree.to_units(0.3, VREFP, VREFN) == pytest.approx(0.5)
    assert agree.to_units(-0.15, VREFP, VREFN) == pytest.approx(-0.25)
    with pytest.raises(agree.BadRun):
        agree.to_units(0.3, VREFN, VREFP)


def capacitor_areas(path):
    """Total cap_cmim area between each pair of nets, and the set of unit sizes, of one cell."""
    areas, sizes = {}, set()
    with open(path) as stream:
        for line in stream:
            match = re.match(r"^x\w+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
            if match:
                pair = (match[1], match[2])
                areas[pair] = areas.get(pair, 0.0) + float(match[3]) * float(match[4])
                sizes.add((match[3], match[4]))
    return areas, sizes


def test_scaling_matches_the_capacitor_ratios():
    first, first_sizes = capacitor_areas(os.path.join(ROOT, "cells", "sc1.spice"))
    second, second_sizes = capacitor_areas(os.path.join(ROOT, "cells", "sc2.spice"))
    # equal unit capacitors, so that the fringe cancels in every ratio
    assert len(first_sizes) == 1 and len(second_sizes) == 1
    span = VREFP - VREFN
    sampling, integrating = first[("topp", "bottomp")], first[("sump", "outp")]
    assert first[("topn", "bottomn")] == sampling and first[("sumn", "outn")] == integrating
    state, dac, integrating_2 = second[("topp", "bottomxp")], second[("topp", "bottomdp")], second[("sump", "outp")]

    # a cycle with u - v = 1 moves x1 by Cs1/Ci1 of the span, and a decision moves x2 by Cs2d/Ci2 of it
    assert agree.to_units(sampling / integrating * span, VREFP, VREFN) == pytest.approx(modulator.A1)
    assert agree.to_units(dac / integrating_2 * span, VREFP, VREFN) == pytest.approx(modulator.A2)

    # one unit of x1 moves x2 by Cs2x/Ci2 of the span
    x1_volts = span
    assert agree.to_units(state / integrating_2 * x1_volts, VREFP, VREFN) == pytest.approx(modulator.C2)


def test_agreement_is_a_size_in_both_orders():
    higher, lower = np.array([1, 1, 1, -1]), np.array([1, -1, 1, -1])
    assert agree.agreement(higher, lower) == pytest.approx((0.5, 0.0, 0.5))
    assert agree.agreement(lower, higher) == pytest.approx((0.0, 0.5, 0.5))


def test_differing_decisions_are_counted():
    assert agree.differing(np.array([1, 1, -1, -1]), np.array([1, -1, -1, 1])) == 2
    assert agree.differing(np.ones(256), np.ones(256)) == 0
    with pytest.raises(agree.BadRun):
        agree.differing(np.ones(256), np.ones(255))


def test_unequal_or_empty_streams_fail():
    with pytest.raises(agree.BadRun):
        agree.agreement(np.ones(256), np.ones(255))
    with pytest.raises(agree.BadRun):
        agree.agreement(np.array([]), np.array([]))


def test_the_deck_input_is_read_once():
    with open(agree.DECK) as stream:
        assert agree.deck_input(stream.read()) == pytest.approx(0.3)
    with pytest.raises(agree.BadRun):
        agree.deck_input("* deck\n.param tstart=2u\n")
    with pytest.raises(agree.BadRun):
        agree.deck_input("* deck\n.param din=0.3\n.param din=0.5\n")


def test_the_deck_solves_as_mod_dc_does():
    with open(agree.DECK) as stream:
        deck = stream.read()
    with open(os.path.join(ROOT, "benches", "mod_dc.sp")) as stream:
        reference = stream.read()
    for text in (deck, reference):
        assert ".include modulator_dc.inc" in text
        assert ".option" not in text
    assert re.findall(r"(?m)^tran .*$", deck) == re.findall(r"(?m)^tran .*$", reference)


def test_the_read_out_follows_the_deck_clock():
    with open(agree.DECK) as stream:
        deck = stream.read()
    assert re.search(r"(?m)^\.param .*\btstart=2u\b", deck) and agree.START == pytest.approx(2e-6)
    stop = float(re.search(r"(?m)^tran \S+ ([\d.]+)u ", deck)[1]) * 1e-6
    assert agree.START + (agree.FIRST + agree.COUNT) * PERIOD <= stop


def test_missing_run_fails(tmp_path):
    with pytest.raises(waves.BadWaveform):
        read(str(tmp_path / "absent.txt"))


def test_garbled_run_fails():
    with pytest.raises(waves.BadWaveform):
        read(os.path.join(CASES, "agree_garbled.txt"))


def test_run_without_a_state_column_fails(tmp_path):
    states, decisions = ideal_run()
    path = write_run(tmp_path / "run.txt", states, decisions)
    with open(path) as stream:
        text = stream.read().replace("v(xdut.x2n)", "v(xdut.x2m)", 1)
    with open(path, "w") as stream:
        stream.write(text)
    with pytest.raises(waves.BadWaveform):
        read(path)


def test_run_cut_short_fails(tmp_path):
    states, decisions = ideal_run()
    with pytest.raises(waves.BadWaveform):
        read(write_run(tmp_path / "run.txt", states, decisions, cycles=CYCLES - 1))


def test_run_that_ends_before_the_first_counted_cycle_fails(tmp_path):
    states, decisions = ideal_run()
    with pytest.raises((waves.BadWaveform, agree.BadRun)):
        read(write_run(tmp_path / "run.txt", states, decisions, cycles=agree.FIRST - 2))


def test_model_decisions_take_the_corner_parameters():
    inputs = [0.3] * agree.COUNT
    ideal = agree.model_decisions(IDEAL, inputs, 0.05, -0.02)
    leaky = agree.model_decisions(dataclasses.replace(IDEAL, gain1=20.0, gain2=20.0), inputs, 0.05, -0.02)
    assert list(leaky) != list(ideal)


def test_model_decisions_leave_out_noise_and_ripple():
    inputs = [0.3] * agree.COUNT
    ideal = agree.model_decisions(IDEAL, inputs, 0.05, -0.02)
    noisy = dataclasses.replace(IDEAL, noise=0.05, supply_to_x1=0.5, supply_to_input=0.5)
    assert list(agree.model_decisions(noisy, inputs, 0.05, -0.02)) == list(ideal)


def test_agree_measures_the_quiet_model_only(tmp_path, monkeypatch, capsys):
    states, decisions = ideal_run()
    table = write_run(tmp_path / "agree.txt", states, decisions)
    asked = []

    def measure(folder, notes=None, quiet=False):
        asked.append(quiet)
        return IDEAL

    monkeypatch.setattr(agree.model_blocks, "measure", measure)
    monkeypatch.setattr(agree, "simulate", lambda folder, header, netlist: table)
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": str(VREFP),
                        "SIGNOFF_VREFN": str(VREFN), "SIGNOFF_FCLK": "2.56e6", "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice"}.items():
        monkeypatch.setenv(name, value)
    agree.main()
    assert asked == [True]
    printed = capsys.readouterr().out
    assert "density_diff = 0.000000" in printed
    for name in ("step_error", "step_error_x1", "step_error_x2"):
        assert f"\n{name} = 0.000000\n" in printed


def test_the_states_of_every_counted_cycle_and_the_last_are_read(tmp_path):
    states, decisions = ideal_run()
    read_decisions, x1, x2 = read_states(write_run(tmp_path / "run.txt", states, decisions))
    first = agree.FIRST
    wanted = states[first:first + agree.COUNT + 1]
    assert len(x1) == len(x2) == agree.COUNT + 1 == len(read_decisions) + 1
    assert x1 == pytest.approx(wanted[:, 0], abs=1e-9) and x2 == pytest.approx(wanted[:, 1], abs=1e-9)
    assert list(read_decisions) == list(decisions[first:first + agree.COUNT])


def test_states_made_by_the_model_give_no_step_error(tmp_path):
    din, parameters, _, _, _ = recorded()
    decisions, x1, x2 = model_states(parameters, din)
    assert agree.one_step(parameters, din, decisions, x1, x2) == (0.0, 0.0, 0.0)

    # the ideal loop's states, through a table shaped like the bench's
    states, decisions = ideal_run()
    error1, error2, worse = agree.one_step(IDEAL, 0.3, *read_states(write_run(tmp_path / "run.txt", states, decisions)))
    assert max(error1, error2, worse) < 1e-9


def test_step_error_by_hand():
    # u = 0: x1 steps -0.25 and +0.25 in the model but -0.24 and +0.26 in the states, so each step misses by
    # 0.01 and x2, which follows from the states' own x1, is met exactly
    found = agree.one_step(IDEAL, 0.0, [1, -1], [0.0, -0.24, 0.02], [0.0, -0.25, -0.12])
    expected = 0.01 / math.sqrt((0.24 ** 2 + 0.26 ** 2) / 2)
    assert found == pytest.approx((expected, 0.0, expected), abs=1e-12)


def test_a_planted_step_error_gives_its_size():
    din, parameters, decisions, _, _ = recorded()
    signs = np.random.default_rng(3).choice([-1.0, 1.0], agree.COUNT)
    x1, x2 = planted(parameters, din, decisions, 0.004 * signs, np.zeros(agree.COUNT))
    error1, error2, worse = agree.one_step(parameters, din, decisions, x1, x2)
    assert error1 == pytest.approx(0.004 / np.sqrt(np.mean(np.diff(x1) ** 2)), rel=1e-9)
    assert error1 == pytest.approx(0.004 / 0.24, rel=0.1)
    assert error2 == pytest.approx(0.0, abs=1e-12) and worse == error1


@pytest.mark.parametrize("larger", ["x1", "x2"])
def test_the_worse_integrator_is_the_figure(larger):
    din, parameters, decisions, _, _ = recorded()
    alternating = (-1.0) ** np.arange(agree.COUNT)
    big, small = 0.01 * alternating, 0.002 * alternating
    errors = (big, small) if larger == "x1" else (small, big)
    error1, error2, worse = agree.one_step(parameters, din, decisions, *planted(parameters, din, decisions, *errors))
    assert worse == max(error1, error2) == (error1 if larger == "x1" else error2)
    assert min(error1, error2) < worse / 3


def test_the_recorded_run_meets_the_row():
    din, parameters, decisions, x1, x2 = recorded()
    error1, error2, worse = agree.one_step(parameters, din, decisions, x1, x2)
    assert (error1, error2, worse) == pytest.approx((0.000516, 0.001004, 0.001004), abs=2e-6)
    assert worse <= step_limit()


def test_c2_halved_fails_the_row():
    din, parameters, decisions, x1, x2 = recorded()
    halved = dataclasses.replace(parameters, c2=parameters.c2 / 2)
    _, error2, worse = agree.one_step(halved, din, decisions, x1, x2)
    assert worse == error2 > step_limit()
    # the density row does not see it
    assert density_diff(halved, din, decisions, x1, x2) <= row_limit("modulator.limits.toml", "agree.density_diff")


def test_ota1_bandwidth_over_ten_fails_the_row():
    din, parameters, decisions, x1, x2 = recorded()
    slow = dataclasses.replace(parameters, bandwidth1=parameters.bandwidth1 / 10,
                               bandwidth1_p1=parameters.bandwidth1_p1 / 10)
    error1, _, worse = agree.one_step(slow, din, decisions, x1, x2)
    assert worse == error1 > step_limit()
    assert density_diff(slow, din, decisions, x1, x2) <= row_limit("modulator.limits.toml", "agree.density_diff")


def test_a_swapped_decision_shows():
    din, parameters, decisions, x1, x2 = recorded()
    assert agree.one_step(parameters, din, -decisions, x1, x2)[2] > 1
    made = model_states(parameters, din)
    assert agree.one_step(parameters, din, -made[0], made[1], made[2])[2] > 1


@pytest.mark.parametrize("shift", [1, -1])
def test_decisions_one_cycle_off_the_states_show(shift):
    din, parameters, decisions, x1, x2 = recorded()
    if shift > 0:
        found = agree.one_step(parameters, din, decisions[1:], x1[:-1], x2[:-1])
    else:
        found = agree.one_step(parameters, din, decisions[:-1], x1[1:], x2[1:])
    assert found[2] > 1


def test_the_prediction_takes_din():
    din, parameters, decisions, x1, x2 = recorded()
    assert agree.one_step(parameters, -din, decisions, x1, x2)[2] > 10 * step_limit()


def test_noise_and_ripple_leave_the_prediction_alone():
    din, parameters, decisions, x1, x2 = recorded()
    noisy = dataclasses.replace(parameters, noise=0.05, supply_to_x1=0.5, supply_to_input=0.5)
    assert agree.one_step(noisy, din, decisions, x1, x2) == agree.one_step(parameters, din, decisions, x1, x2)


@pytest.mark.parametrize("change", ["short", "long", "nan", "zero", "flat"])
def test_bad_states_fail(change):
    din, parameters, decisions, x1, x2 = recorded()
    x1, decisions = x1.copy(), decisions.copy()
    if change == "short":
        x1 = x1[:-1]
    elif change == "long":
        decisions = decisions[:-1]
    elif change == "nan":
        x1[100] = float("nan")
    elif change == "zero":
        decisions[10] = 0.0
    elif change == "flat":
        x1[:] = 0.1
    with pytest.raises(agree.BadRun):
        agree.one_step(parameters, din, decisions, x1, x2)


def test_step_error_of_unequal_or_empty_inputs_fails():
    with pytest.raises(agree.BadRun):
        agree.step_error([0.0, 0.1, 0.2], [0.1])
    with pytest.raises(agree.BadRun):
        agree.step_error([0.0], [])
    with pytest.raises(agree.BadRun):
        agree.one_step(IDEAL, 0.3, [], [0.0], [0.0])


def test_missing_or_garbled_run_fails_the_state_reading(tmp_path):
    with pytest.raises(waves.BadWaveform):
        read_states(str(tmp_path / "absent.txt"))
    with pytest.raises(waves.BadWaveform):
        read_states(os.path.join(CASES, "agree_garbled.txt"))


def test_run_that_ends_before_the_last_state_fails(tmp_path):
    states, decisions = ideal_run()
    path = write_run(tmp_path / "run.txt", states, decisions)
    # the last decision is read 0.75 of a period after its edge, and the last state 5 ns before the next edge
    end = agree.START + (agree.FIRST + agree.COUNT - 0.1) * PERIOD
    with open(path) as stream:
        lines = stream.readlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end]
    with open(path, "w") as stream:
        stream.writelines([lines[0], *kept, f"{end:.9e} " + kept[-1].split(" ", 1)[1]])
    with pytest.raises(agree.BadRun):
        read_states(path)


def test_the_recorded_case_is_checked_when_read(tmp_path):
    source = os.path.join(CASES, "agree_tt_states.txt")
    with pytest.raises(OSError):
        make_agree_case.read_states(str(tmp_path / "absent.txt"))
    with open(source) as stream:
        text = stream.read()
    for broken in (text.replace("\n100 ", "\n100 x", 1), text.replace("\n101 ", "\n102 ", 1),
                   text.rsplit("\n", 2)[0] + "\n", text.replace("cycle x1 x2 v", "cycle x1 x2", 1)):
        path = tmp_path / "broken.txt"
        path.write_text(broken)
        with pytest.raises(make_agree_case.BadCase):
            make_agree_case.read_states(str(path))
    assert len(make_agree_case.read_states(source)[1]) == agree.COUNT + 1
