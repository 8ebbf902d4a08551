import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, BENCHES)
import psrr  # noqa: E402
import waves  # noqa: E402

FREQUENCY = 1e6
VDD = 1.2


def uneven_time(stop, seed=3):
    """Time points with the uneven steps of a transient run."""
    steps = np.random.default_rng(seed).uniform(0.5e-9, 5e-9, int(stop / 2e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def gated(time, amplitude, start, stop, phase=0.0, frequency=FREQUENCY):
    on = (time >= start) & (time < stop)
    return np.where(on, amplitude * np.sin(2 * np.pi * frequency * (time - start) + phase), 0.0)


def table(supply_gains=None, levels=None, signal_gain=0.25, reference=10e-3, supply=20e-3, states=psrr.STATES,
          frequency=FREQUENCY, lead=psrr.LEAD):
    """Bench waveforms with a known signal gain, and for each state a held level and a supply gain, with a
    drift on each hold and steps between the holds. Each hold lasts 5 ns past its window, as the circuit
    answers the rising clock edge at the end of the window a few ns later."""
    supply_gains = supply_gains or [1e-3 * (index + 1) for index in range(len(states))]
    levels = levels or [state.target for state in states]
    holds, _ = psrr.schedule(states, frequency, lead)
    window, length = psrr.timing(frequency)
    tref = holds[0][0]
    tvdd = tref + length
    time = uneven_time(holds[-1][1][1] + 0.1e-6)
    ripple = gated(time, supply, tvdd, np.inf, frequency=frequency)
    tone = gated(time, reference, tref, tvdd, frequency=frequency)
    differential = 0.3 * np.sign(np.sin(2 * np.pi * 2.56e6 * time)) + signal_gain * tone
    p2 = np.where(np.sin(2 * np.pi * 2.56e6 * time) > 0, VDD, 0.0)
    q = np.where(np.sin(2 * np.pi * 1.28e6 * time) > 0, VDD, 0.0)
    for state, (start, (_, stop)), gain, level in zip(states, holds, supply_gains, levels):
        held = (time >= start) & (time <= stop + 5e-9)
        drift = 2e3 * (time - start)
        differential = np.where(held, level + drift - 2e3 * (stop - start - window / 2)
                                + gated(time, gain * supply, tvdd, np.inf, 0.7, frequency) + signal_gain * tone,
                                differential)
        p2 = np.where(held, VDD, p2)
        q = np.where(held, VDD if state.decision > 0 else 0.0, q)
    common = 0.6 + 0.01 * ripple
    return {"time": time, "v(x1p)": common + differential / 2, "v(x1n)": common - differential / 2,
            "v(vsupply)": VDD + ripple, "v(vrp_src)": 0.9 + tone / 2, "v(vrn_src)": 0.3 - tone / 2,
            "v(p2)": p2, "v(q)": q}


def by_name(held):
    return {found.state.name: found for found in held}


# tone fit

def test_tone_of_a_known_sine_with_offset_and_drift():
    time = uneven_time(6e-6)
    signal = 0.3 + 1e4 * (time - 3e-6) + 2.5e-3 * np.cos(2 * np.pi * FREQUENCY * time + 1.1)
    amplitude, level = psrr.tone(time, signal, FREQUENCY, (2e-6, 4e-6))
    assert amplitude == pytest.approx(2.5e-3, rel=1e-3)
    assert level == pytest.approx(0.3, abs=1e-5)
    amplitude, level = psrr.tone(time, signal, FREQUENCY, (3e-6, 4e-6))
    assert amplitude == pytest.approx(2.5e-3, rel=1e-3)
    assert level == pytest.approx(0.3 + 1e4 * 0.5e-6, abs=1e-5)


def test_window_of_part_periods_fails():
    time = uneven_time(6e-6)
    with pytest.raises(waves.BadWaveform):
        psrr.tone(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, (2e-6, 3.5e-6))


def test_window_outside_the_run_fails():
    time = uneven_time(3e-6)
    with pytest.raises(waves.BadWaveform):
        psrr.tone(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, (2.5e-6, 3.5e-6))


# each state's figure and the worst of them

def test_known_rejection_of_each_state():
    gains = [3.2e-5, 2e-3, 2.5e-3, 1e-4, 8e-4]
    levels = [-0.012, -0.405, -0.497, 0.418, 0.482]
    signal_gain, held = psrr.rejection(table(gains, levels))
    assert signal_gain == pytest.approx(0.25, rel=1e-3)
    assert [found.state.name for found in held] == [state.name for state in psrr.STATES]
    for found, gain, level in zip(held, gains, levels):
        assert found.supply_gain == pytest.approx(gain, rel=2e-3)
        assert found.psrr_db == pytest.approx(20 * math.log10(0.25 / gain), abs=0.02)
        assert found.level == pytest.approx(level, abs=2e-4)
    assert psrr.worst(held).state.name == "m049"
    assert psrr.worst(held).psrr_db == pytest.approx(40.0, abs=0.02)


def test_rejection_follows_the_signal_gain_and_the_stimuli():
    gains = [1e-3] * len(psrr.STATES)
    _, held = psrr.rejection(table(gains, signal_gain=0.125, reference=5e-3, supply=40e-3))
    assert all(found.psrr_db == pytest.approx(20 * math.log10(125), abs=0.02) for found in held)


@pytest.mark.parametrize("low, high", [(0, 4), (4, 0), (2, 3), (3, 2)])
def test_worst_is_the_lowest_rejection_in_either_order(low, high):
    gains = [1e-4] * len(psrr.STATES)
    gains[low], gains[high] = 2e-3, 1e-3
    _, held = psrr.rejection(table(gains))
    assert psrr.worst(held).state.name == psrr.STATES[low].name
    assert psrr.worst(held).psrr_db == pytest.approx(20 * math.log10(125), abs=0.02)


def test_worst_of_a_list_in_both_orders():
    state = psrr.STATES[0]
    high, low = psrr.Held(state, 0.0, 1e-4, 60.0), psrr.Held(state, 0.0, 1e-3, 41.5)
    assert psrr.worst([high, low]) is low and psrr.worst([low, high]) is low
    with pytest.raises(waves.BadWaveform):
        psrr.worst([])


@pytest.mark.parametrize("index, miss", [(0, 0.031), (4, -0.031), (3, 0.05)])
def test_held_level_off_its_target_fails(index, miss):
    levels = [state.target for state in psrr.STATES]
    levels[index] += miss
    with pytest.raises(waves.BadWaveform, match=psrr.STATES[index].name):
        psrr.rejection(table(levels=levels))


def test_held_level_inside_the_tolerance_passes():
    levels = [state.target + (0.029 if index % 2 else -0.029) for index, state in enumerate(psrr.STATES)]
    _, held = psrr.rejection(table(levels=levels))
    assert [found.level for found in held] == pytest.approx(levels, abs=2e-4)


def test_hold_with_the_wrong_decision_fails():
    waveforms = table()
    start, (_, stop) = psrr.schedule(psrr.STATES)[0][2]
    inside = (waveforms["time"] >= start) & (waveforms["time"] <= stop)
    waveforms["v(q)"] = np.where(inside, VDD - waveforms["v(q)"], waveforms["v(q)"])
    with pytest.raises(waves.BadWaveform, match=psrr.STATES[2].name):
        psrr.rejection(waveforms)


def test_window_where_the_clock_runs_fails():
    waveforms = table()
    _, (begin, stop) = psrr.schedule(psrr.STATES)[0][4]
    edge = (waveforms["time"] > (begin + stop) / 2) & (waveforms["time"] < (begin + stop) / 2 + 20e-9)
    waveforms["v(p2)"] = np.where(edge, 0.0, waveforms["v(p2)"])
    with pytest.raises(waves.BadWaveform, match="p2"):
        psrr.rejection(waveforms)


def test_missing_supply_tone_fails():
    waveforms = table()
    waveforms["v(vsupply)"] = np.full_like(waveforms["time"], VDD)
    with pytest.raises(waves.BadWaveform):
        psrr.rejection(waveforms)


def test_missing_reference_tone_fails():
    waveforms = table()
    waveforms["v(vrp_src)"] = np.full_like(waveforms["time"], 0.9)
    waveforms["v(vrn_src)"] = np.full_like(waveforms["time"], 0.3)
    with pytest.raises(waves.BadWaveform):
        psrr.rejection(waveforms)


def test_run_that_ends_before_the_last_window_fails():
    waveforms = table()
    short = waveforms["time"] < psrr.schedule(psrr.STATES)[0][-1][1][1] - 0.2e-6
    with pytest.raises(waves.BadWaveform):
        psrr.rejection({name: values[short] for name, values in waveforms.items()})


# the states and the deck

def test_states_land_on_their_targets():
    for state, (x1, x2) in zip(psrr.STATES, psrr.ideal_levels(psrr.STATES)):
        assert x1 == pytest.approx(state.target, abs=1e-4)
        assert abs(x2) <= 0.45 + 1e-9


def test_states_hold_the_decision_that_the_loop_has_there():
    for state in psrr.STATES:
        if state.target > 0.35:
            assert state.decision == -1
        if state.target < -0.35:
            assert state.decision == 1
    assert sorted(state.target for state in psrr.STATES) == [-0.49, -0.41, 0.0, 0.41, 0.49]
    assert [state.decision for state in psrr.STATES if state.target == 0] == [-1]


def test_ideal_levels_of_a_known_table():
    states = (psrr.State("up", 0.3, -1, (-1, -1), 0.0), psrr.State("down", -0.15, 1, (1, 1, 1), 0.0))
    # x1 steps by 0.15 against v, and x2 by half of x1 before the step, less 0.15 v
    found = psrr.ideal_levels(states, lead=())
    assert found[0] == pytest.approx((0.3, 0.375))
    assert found[1] == pytest.approx((-0.15, 0.15))


@pytest.mark.parametrize("state", [psrr.State("a", 0.0, 1, (1, -1), 0.0), psrr.State("a", 0.0, 2, (2,), 0.0),
                                   psrr.State("a", 0.0, 1, (), 0.0), psrr.State("a", 0.0, 1, (1,), 0.7)])
def test_bad_state_fails(state):
    with pytest.raises(ValueError):
        psrr.stimulus((state,))


def test_states_with_the_same_name_fail():
    with pytest.raises(ValueError):
        psrr.stimulus((psrr.STATES[0], psrr.STATES[0]))


def test_schedule_at_1mhz():
    holds, reference = psrr.schedule(psrr.STATES)
    first = 1.5e-6 + 5 / 2.56e6
    assert holds[0][0] == pytest.approx(first)
    assert reference == pytest.approx((first + 1e-6, first + 2e-6))
    assert holds[0][1] == pytest.approx((first + 2.5e-6, first + 3.5e-6))
    # m041 follows two cycles after the first hold ends
    assert holds[1][0] == pytest.approx(first + 3.5e-6 + 1.5 / 2.56e6)
    assert holds[1][1] == pytest.approx((holds[1][0] + 0.5e-6, holds[1][0] + 1.5e-6))
    for (start, (begin, stop)), after in zip(holds, holds[1:]):
        assert after[0] > stop and stop - begin == pytest.approx(1e-6)


@pytest.mark.parametrize("frequency", [1e5, 1e6, 2.558e6, 1e7])
def test_timing_holds_whole_periods(frequency):
    window, length = psrr.timing(frequency)
    holds, reference = psrr.schedule(psrr.STATES, frequency)
    tref = holds[0][0]
    for start, stop in [reference, (tref, tref + length)] + [hold[1] for hold in holds]:
        periods = (stop - start) * frequency
        assert periods == pytest.approx(round(periods), abs=1e-6) and round(periods) >= 1
    assert window >= 1e-6 - 1e-15 and reference[0] >= tref + psrr.SETTLE - 1e-15
    assert reference[1] == pytest.approx(tref + length)


def deck():
    with open(os.path.join(BENCHES, "psrr.sp")) as stream:
        return stream.read()


def test_deck_holds_the_schedule_of_the_table():
    assert psrr.with_states(deck(), psrr.STATES) == deck()


def evaluate(expression, values):
    for suffix, scale in (("meg", "e6"), ("u", "e-6"), ("n", "e-9"), ("m", "e-3")):
        expression = re.sub(rf"(?<=\d){suffix}\b", scale, expression)
    return eval(expression, {"__builtins__": {}}, values)


def deck_values(text):
    values = {"fclk": 2.56e6, "vdd": VDD, "vcm": 0.6}
    for line in text.split("\n"):
        if line.startswith(".param") and not re.search(r"\bvdd=", line):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                values[name] = evaluate(value.strip("{}"), values)
    return values


def pwl(text, name, values):
    found = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)\)\s*$", text)
    words = re.findall(r"\{[^}]*\}|\S+", found[1].replace("\n+", " "))
    numbers = [evaluate(word.strip("{}"), values) for word in words]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_sources_hold_each_state_over_its_window():
    text = deck()
    values = deck_values(text)
    holds, _ = psrr.schedule(psrr.STATES)
    clock_time, clock = pwl(text, "vclk", values)
    q_time, q = pwl(text, "vq", values)
    plus_time, plus = pwl(text, "vip", values)
    minus_time, minus = pwl(text, "vin", values)
    assert np.all(np.diff(clock_time) > 0) and np.all(np.diff(q_time) > 0)
    for state, (start, (begin, stop)) in zip(psrr.STATES, holds):
        inside = np.linspace(start + 2e-9, stop, 50)
        assert np.all(np.interp(inside, clock_time, clock) == 0), state.name
        assert np.all(np.interp(inside, q_time, q) == (VDD if state.decision > 0 else 0)), state.name
    # each cycle of a state samples its input, which changes only inside p1
    falls = clock_time[:-1][np.diff(clock) < 0]
    assert len(falls) == len(psrr.LEAD) + sum(len(state.decisions) for state in psrr.STATES)
    assert falls[-1] == pytest.approx(holds[-1][0])
    inputs = np.interp(falls - 10e-9, plus_time, plus) - np.interp(falls - 10e-9, minus_time, minus)
    expected = [0.0] * len(psrr.LEAD) + [state.input for state in psrr.STATES for _ in state.decisions]
    assert inputs == pytest.approx(expected, abs=1e-6)
    decisions = np.where(np.interp(falls + 10e-9, q_time, q) > VDD / 2, 1, -1)
    assert list(decisions) == list(psrr.LEAD) + [v for state in psrr.STATES for v in state.decisions]


def test_deck_runs_past_the_last_window():
    stop = float(re.search(r"(?m)^tran 2n (\S+)u 0 10n uic$", deck())[1]) * 1e-6
    assert psrr.schedule(psrr.STATES)[0][-1][1][1] < stop < psrr.schedule(psrr.STATES)[0][-1][1][1] + 0.1e-6


def test_retimed_deck_at_another_frequency():
    text = psrr.retimed(deck(), 2.558e6)
    window, length = psrr.timing(2.558e6)
    assert "fripple=2558000 " in text and f" window={window:.12g} " in text and f" reference={length:.12g}\n" in text
    stop = float(re.search(r"(?m)^tran 2n (\S+)u 0 7.81861n uic$", text)[1]) * 1e-6
    assert stop > psrr.schedule(psrr.STATES, 2.558e6)[0][-1][1][1]
    assert "1meg" not in text


@pytest.mark.parametrize("cut", [psrr.BLOCK_START, psrr.BLOCK_END, "tran 2n"])
def test_deck_without_its_schedule_or_run_fails(cut):
    with pytest.raises(ValueError):
        psrr.with_states(deck().replace(cut, ""), psrr.STATES)


# the post

def write(path, waveforms):
    names = list(waveforms)
    rows = np.column_stack([waveforms[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(BENCHES, "psrr.py")], env=environment,
                          capture_output=True, text=True)


def test_post_prints_each_state_and_the_worst(tmp_path):
    gains = [1e-4, 1e-3, 2e-3, 3.2e-5, 8e-4]
    write(tmp_path / "psrr.txt", table(gains))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    for state, gain in zip(psrr.STATES, gains):
        assert float(figures[f"psrr_x1_{state.name}_db"]) == pytest.approx(20 * math.log10(0.25 / gain), abs=0.02)
        assert float(figures[f"x1_{state.name}_v"]) == pytest.approx(state.target, abs=2e-4)
    assert float(figures["psrr_db"]) == pytest.approx(20 * math.log10(125), abs=0.02)
    assert float(figures["supply_gain"]) == pytest.approx(2e-3, rel=2e-3)
    assert float(figures["signal_gain"]) == pytest.approx(0.25, rel=1e-3)


def test_post_fails_on_a_held_level_off_target(tmp_path):
    levels = [state.target for state in psrr.STATES]
    levels[0] = 0.05
    write(tmp_path / "psrr.txt", table(levels=levels))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "state zero" in done.stderr
    assert "psrr_db" not in done.stdout


def test_post_fails_on_a_missing_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "psrr_db" not in done.stdout


def test_post_fails_on_a_missing_column(tmp_path):
    waveforms = table()
    del waveforms["v(q)"]
    write(tmp_path / "psrr.txt", waveforms)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "psrr_db" not in done.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    with open(os.path.join(CASES, "psrr_garbled.txt")) as stream:
        (tmp_path / "psrr.txt").write_text(stream.read())
    done = run_post(tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr
    assert "psrr_db" not in done.stdout
