import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopgain  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def two_pole(frequency, gain, first, second, sign=1.0):
    s = 2j * np.pi * frequency
    return sign * gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    grid = np.logspace(0, 10, 200001)
    ratio = two_pole(grid, gain, first, second)
    index = np.nonzero(np.abs(ratio) < 1)[0][0]
    return 180 + math.degrees(np.angle(ratio[index])), grid[index]


def test_tian_recovers_a_thevenin_loop():
    frequency = np.logspace(1, 9, 50)
    gain = two_pole(frequency, 1e4, 1e3, 1e7)
    source = 1e3 + 1 / (2j * np.pi * frequency * 1e-12)
    load = 1 / (2j * np.pi * frequency * 2e-12)
    voltage_ratio = gain + source / load
    current_ratio = (1 + gain) * load / source
    expected = gain * load / (source + load)
    assert np.allclose(loopgain.tian(voltage_ratio, current_ratio), expected, rtol=1e-9)


@pytest.mark.parametrize("second", [3e6, 30e6])
def test_phase_margin_of_two_pole_loop(second):
    frequency = np.logspace(1, 9, 321)
    found, crossover = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, second))
    expected, expected_crossover = exact_margin(1e4, 1e3, second)
    assert found == pytest.approx(expected, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.02)


def test_positive_loop_reads_negative_margin():
    frequency = np.logspace(1, 9, 321)
    found, _ = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 3e6, sign=-1))
    assert found < 0


def coupled(frequency, gain, zero, first, second, sign=1.0):
    s = 2j * np.pi * frequency
    return two_pole(frequency, gain, first, second, sign) * (s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * zero))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_capacitively_coupled_loop_reads_from_its_peak(sign):
    frequency = np.logspace(1, 9, 321)
    found, _ = loopgain.phase_margin(frequency, coupled(frequency, 300, 1e3, 1e5, 3e7, sign))
    reference, _ = loopgain.phase_margin(frequency, two_pole(frequency, 300, 1e5, 3e7, sign))
    assert found == pytest.approx(reference, abs=1.0)
    assert (found > 0) == (sign > 0)


def test_small_loop_gain_fails():
    frequency = np.logspace(1, 9, 81)
    with pytest.raises(loopgain.BadLoop):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 3e6))


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(loopgain.BadLoop):
        loopgain.phase_margin(frequency, two_pole(frequency, 1e6, 1e6, 1e7))


def test_split_gates_moves_only_that_nets_gates():
    text = open(os.path.join(CASES, "split_cell.spice")).read()
    split = loopgain.split_gates(text, "amp", "inp", "s0")
    lines = split.split("\n")
    assert "xm1 d1 inp_s0 tail vss sg13_lv_nmos w=10u l=1u" in lines
    assert "xm5 tail inp_s0 vss vss sg13_lv_nmos w=2u l=2u" in lines
    assert "xm2 out inn tail vss sg13_lv_nmos w=10u l=1u" in lines
    assert "vtian_s0 inp inp_s0 dc 0 ac VAC_s0" in lines
    assert lines.index("vtian_s0 inp inp_s0 dc 0 ac VAC_s0") < lines.index(".ends amp")


def test_split_gates_leaves_a_diode_alone():
    text = open(os.path.join(CASES, "split_cell.spice")).read()
    lines = loopgain.split_gates(text, "amp", "d1", "s0").split("\n")
    assert "xm3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=1u" in lines
    assert "xm4 out d1_s0 vdd vdd sg13_lv_pmos w=4u l=1u" in lines


def test_split_gates_unknown_net_fails():
    text = open(os.path.join(CASES, "split_cell.spice")).read()
    with pytest.raises(loopgain.BadLoop):
        loopgain.split_gates(text, "amp", "nothing", "s0")
    with pytest.raises(loopgain.BadLoop):
        loopgain.split_gates(text, "other", "inp", "s0")


def test_read_ac_pairs_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(a) v(a)\n 1 1 0\n 10 0.5 -0.5\n 100 0.1 -0.1\n")
    table = loopgain.read_ac(str(good))
    assert table["v(a)"][1] == pytest.approx(0.5 - 0.5j)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency v(a) v(a)\n 1 1 0\n 10 x -0.5\n 100 0.1 -0.1\n")
    with pytest.raises(loopgain.BadLoop):
        loopgain.read_ac(str(bad))
    with pytest.raises(loopgain.BadLoop):
        loopgain.read_ac(str(tmp_path / "absent.txt"))


def flattened(frequency, bump):
    """A two-pole loop that a resonance at 50 MHz lifts back above one after its first crossover."""
    s = 2j * np.pi * frequency
    centre = 2 * np.pi * 50e6
    return two_pole(frequency, 1e4, 1e3, 30e6) * (s ** 2 + 0.2 * centre * s * bump + centre ** 2) / (
        s ** 2 + 0.2 * centre * s + centre ** 2)


def crossings(frequency, ratio):
    above = np.abs(ratio) >= 1
    return frequency[1:][above[1:] != above[:-1]]


def test_second_crossing_is_worse():
    frequency = np.logspace(1, 10, 901)
    ratio = flattened(frequency, 20)
    assert crossings(frequency, ratio).size == 3
    found, crossover = loopgain.phase_margin(frequency, ratio)
    first, first_crossover = loopgain.phase_margin(frequency, two_pole(frequency, 1e4, 1e3, 30e6))
    assert first > 60
    assert crossover > 3 * first_crossover
    assert found < first - 30


def drawn(phases):
    """A loop drawn by its Bode plot: |T| crosses one near 4.6 MHz, 3.2 MHz and 16 MHz, with the phases given."""
    decades = np.linspace(1, 10, 91)
    gain = np.interp(decades, [1, 5, 6, 7, 8, 10], [4, 1, -0.5, 0.5, -2, -4])
    phase = np.interp(decades, [1, 5.3, 6.0, 6.3, 6.8, 7.0, 10], [0, phases[0], phases[0], phases[1], phases[1],
                                                                    phases[2], phases[2]])
    return 10 ** decades, 10 ** gain * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, expected, crossover", [
    ((-120, -150, -170), 10, 10 ** 7.2),
    ((-160, -110, -100), 20, 10 ** (5 + 1 / 1.5)),
    ((-100, -165, -110), 15, 10 ** 6.5),
])
def test_worst_of_three_crossings(phases, expected, crossover):
    found, where = loopgain.phase_margin(*drawn(phases))
    assert found == pytest.approx(expected, abs=0.01)
    assert where == pytest.approx(crossover, rel=1e-6)


def test_crossing_below_the_peak_reads_its_lead():
    frequency = np.logspace(1, 9, 81)
    ratio = coupled(frequency, 300, 1e5, 1e6, 1e9) * np.exp(1j * np.radians(70) * (frequency < 1e3))
    found, where = loopgain.phase_margin(frequency, ratio)
    assert where == pytest.approx(333, rel=0.02)
    assert found == pytest.approx(20, abs=0.5)
