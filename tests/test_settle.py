import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, BENCHES)
import settle  # noqa: E402
import waves  # noqa: E402

VDD, PERIOD = 1.2, 1 / 2.56e6
STEP_CYCLES = {"mid": 12, "top": 15, "bottom": 19}


def cycle(n):
    return settle.START + n * PERIOD


def uneven_time(stop=10.2e-6, seed=5):
    """Time points with the uneven steps of a transient run."""
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.3e-9, int(stop / 0.17e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def pulse(time, rise, fall):
    """1 ns edges, high from rise to fall."""
    return np.clip((time - rise) / 1e-9, 0, 1) * np.clip((fall - time) / 1e-9, 0, 1)


def bench(taus=None, ends=None, holds=("mid", "top", "bottom"), start=-0.14):
    """The bench's p2 and x1: p2 held high before the clock and from each step cycle's p2 for two cycles, and x1
    an exponential from each p2 edge, with the time constants and end levels given by step."""
    taus = {"mid": 12e-9, "top": 14e-9, "bottom": 16e-9} | (taus or {})
    time = uneven_time()
    p2 = pulse(time, 0.5e-6, settle.START + 5e-9)
    moves = [-0.015] * 12 + [0.285, 0.1875, 0.285, -0.3, -0.3, -0.285]
    cycles = list(range(13)) + [14, 15, 17, 18, 19]
    level, x1 = start, np.full(time.size, start)
    for n, move in zip(cycles, moves):
        name = next((name for name, held in STEP_CYCLES.items() if held == n), None)
        held = name in holds
        rise = cycle(n) + PERIOD / 2 + (-10e-9 if held else 10e-9)
        fall = (cycle(n + 2) if held else cycle(n + 1)) + 5e-9
        if name in holds and n == STEP_CYCLES["bottom"]:
            fall = math.inf
        p2 = p2 + pulse(time, rise, fall)
        if name and ends and name in ends:
            move = ends[name] - level
        tau, start = taus[name] if name else 10e-9, rise + 0.5e-9
        x1 = x1 + move * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
        level += move
    return time, x1, VDD * p2


def edge_of(time, p2, name):
    return waves.crossing(time, p2, VDD / 2, rising=True, after=cycle(STEP_CYCLES[name]) + PERIOD / 4)


def write_table(folder, time, x1, p2):
    path = os.path.join(folder, "settle.txt")
    with open(path, "w") as stream:
        stream.write(" time v(x1p) v(x1n) v(p2)\n")
        for row in zip(time, 0.6 + x1 / 2, 0.6 - x1 / 2, p2):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "SIGNOFF_FCLK": "2.56e6"}
    return subprocess.run([sys.executable, os.path.join(BENCHES, "settle.py")], env=environment,
                          capture_output=True, text=True)


def test_known_settling_of_each_step():
    time, x1, p2 = bench()
    results = settle.measure(time, x1, p2, VDD, PERIOD)
    assert list(results) == ["mid", "top", "bottom"]
    for name, tau, size, level in (("mid", 12e-9, 0.285, -0.035), ("top", 14e-9, 0.285, 0.4375),
                                   ("bottom", 16e-9, -0.285, -0.4475)):
        final, found_size, settling = results[name]
        assert settling == pytest.approx(tau * math.log(1000), abs=0.5e-9)
        assert found_size == pytest.approx(size, rel=1e-2)
        assert final == pytest.approx(level, abs=1e-4)


@pytest.mark.parametrize("start", [-0.12, -0.142])
def test_levels_of_every_corner_pass(start):
    time, x1, p2 = bench(start=start)
    results = settle.measure(time, x1, p2, VDD, PERIOD)
    assert results["top"][0] == pytest.approx(start + 0.5775, abs=1e-4)


def test_settling_counts_from_the_p2_edge():
    time, x1, p2 = bench()
    edges = [edge for edge, _ in settle.holds(time, p2, VDD, PERIOD)]
    assert edges == pytest.approx([edge_of(time, p2, name) for name in ("mid", "top", "bottom")], abs=0.2e-9)


def test_hold_before_the_clock_is_left_out():
    time, x1, p2 = bench()
    found = settle.holds(time, p2, VDD, PERIOD)
    assert len(found) == 3
    assert found[0][0] > settle.START


@pytest.mark.parametrize("slow", ["top", "bottom"])
def test_worst_step_in_both_orders(slow):
    fast = "bottom" if slow == "top" else "top"
    time, x1, p2 = bench(taus={slow: 20e-9, fast: 10e-9})
    results = settle.measure(time, x1, p2, VDD, PERIOD)
    assert settle.worst(results) == slow
    assert results[slow][2] == pytest.approx(20e-9 * math.log(1000), abs=0.5e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_times(order):
    values = [(0.4, 0.285, 95e-9), (-0.4, -0.285, 80e-9)]
    results = {name: values[index] for name, index in zip(("top", "bottom"), order)}
    assert settle.worst(results) == ("top" if order == (0, 1) else "bottom")


def test_main_prints_each_step_and_the_worst(tmp_path):
    write_table(tmp_path, *bench(taus={"bottom": 18e-9}))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["t_settle_bottom_ns"]) == pytest.approx(18 * math.log(1000), abs=0.5)
    assert float(figures["t_settle_ns"]) == float(figures["t_settle_bottom_ns"])
    assert float(figures["step_top_mv"]) == pytest.approx(285, rel=1e-2)
    assert float(figures["end_bottom_mv"]) == pytest.approx(-447.5, abs=0.1)


@pytest.mark.parametrize("name, level", [("top", 0.40), ("bottom", -0.40), ("mid", 0.01)])
def test_step_that_misses_its_level_fails(name, level):
    time, x1, p2 = bench(ends={name: level})
    with pytest.raises(waves.BadWaveform, match=name):
        settle.measure(time, x1, p2, VDD, PERIOD)


def test_missing_hold_fails():
    time, x1, p2 = bench(holds=("mid", "top"))
    with pytest.raises(waves.BadWaveform, match="2 held steps"):
        settle.measure(time, x1, p2, VDD, PERIOD)


def test_unsettled_step_fails():
    time, x1, p2 = bench()
    drift = np.where(time > cycle(19), 2e4 * (time - cycle(19)), 0.0)
    with pytest.raises(waves.BadWaveform, match="still outside"):
        settle.measure(time, x1 + drift, p2, VDD, PERIOD)


def test_missing_table_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "settle_garbled.txt"), tmp_path / "settle.txt")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path, *bench())
    with open(path) as stream:
        text = stream.read().replace("v(p2)", "v(p1)", 1)
    with open(path, "w") as stream:
        stream.write(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no column v(p2)" in done.stderr
