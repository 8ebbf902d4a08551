import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mod_dc  # noqa: E402
import waves  # noqa: E402

PERIOD = 1 / 2.56e6
CYCLES = mod_dc.FIRST + mod_dc.COUNT


def write_run(path, flip=None, x1_scale=1.0, x2_scale=1.0, settle_at=0.0):
    """A run with a known bitstream (three ones and a zero, repeated) and sine-like integrator outputs.
    dout switches 20 ns after each rising edge; flip inverts one cycle's bit. x2's common mode sits 50 mV
    above 0.6 V until settle_at."""
    time = np.arange(0, mod_dc.START + (CYCLES + 1) * PERIOD, 2e-9)
    cycle = np.floor((time - mod_dc.START - 20e-9) / PERIOD).astype(int)
    pattern = np.where(np.arange(CYCLES + 2) % 4 == 3, 0.0, 1.2)
    if flip is not None:
        pattern[flip] = 1.2 - pattern[flip]
    dout = np.where(cycle >= 0, pattern[np.clip(cycle, 0, CYCLES + 1)], 0.0)
    x1 = x1_scale * 0.2 * np.sin(2 * np.pi * time / (7 * PERIOD))
    x2 = x2_scale * 0.1 * np.cos(2 * np.pi * time / (5 * PERIOD))
    mode2 = np.where(time < settle_at, 0.65, 0.6)
    columns = [time, dout, np.full_like(time, 1.2), 0.6 + x1 / 2, 0.6 - x1 / 2, mode2 + x2 / 2, mode2 - x2 / 2]
    names = ["time", "v(dout)", "v(vdd)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")
    return str(path)


def test_equal_runs_agree(tmp_path):
    reference = write_run(tmp_path / "reference.txt")
    result = mod_dc.compare(reference, reference, PERIOD)
    assert result["first"] is None
    assert result["window_differ"] == 0
    assert result["peaks"]["x1"][0] == pytest.approx(0.2, rel=1e-3)
    assert result["peaks"]["x2"][0] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("flip, in_window", [(10, 0), (100, 1)])
def test_first_differing_cycle(tmp_path, flip, in_window):
    reference = write_run(tmp_path / "reference.txt")
    run = write_run(tmp_path / "run.txt", flip=flip)
    result = mod_dc.compare(reference, run, PERIOD)
    assert result["first"] == flip
    assert result["window_differ"] == in_window
    assert result["x2_at_edge"][0] == pytest.approx(0.1 * np.cos(2 * np.pi * (mod_dc.START + flip * PERIOD) / (5 * PERIOD)), abs=1e-4)


@pytest.mark.parametrize("key, x1_scale, x2_scale", [("peaks", 1.02, 0.99), ("peaks", 0.99, 1.02),
                                                     ("settled", 1.03, 0.98), ("settled", 0.98, 1.03)])
def test_peaks_of_each_integrator(tmp_path, key, x1_scale, x2_scale):
    # peaks: of the whole waveform; settled: of the values 5 ns before each clock edge
    reference = write_run(tmp_path / "reference.txt")
    run = write_run(tmp_path / "run.txt", x1_scale=x1_scale, x2_scale=x2_scale)
    peaks = mod_dc.compare(reference, run, PERIOD)[key]
    assert peaks["x1"][1] / peaks["x1"][0] == pytest.approx(x1_scale, rel=1e-3)
    assert peaks["x2"][1] / peaks["x2"][0] == pytest.approx(x2_scale, rel=1e-3)
    if key == "settled":
        assert 0.15 < peaks["x1"][0] <= 0.2


@pytest.mark.parametrize("late", [0, 1])
def test_start_up_of_each_run(tmp_path, late):
    # x2's common mode returns to vcm 3.3 cycles after the first clock edge in one run; it is read at the
    # phase ends, so start-up ends at the next one, 3.5 cycles after the edge less 5 ns
    paths = [write_run(tmp_path / "reference.txt"), write_run(tmp_path / "run.txt", settle_at=mod_dc.START + 3.3 * PERIOD)]
    if late == 0:
        paths.reverse()
    result = mod_dc.compare(*paths, PERIOD)
    expected = mod_dc.START + 3.5 * PERIOD - 5e-9 - 0.9 * mod_dc.RAMP_END
    assert result["startup"][late] == pytest.approx(expected, abs=1e-12)
    assert result["startup"][1 - late] == 0.0


def test_density_of_each_run(tmp_path):
    reference = write_run(tmp_path / "reference.txt")
    run = write_run(tmp_path / "run.txt", flip=101)
    density = mod_dc.compare(reference, run, PERIOD)["density"]
    assert density[0] == pytest.approx(0.5)
    assert density[1] == pytest.approx(0.5 - 2 / mod_dc.COUNT)


def test_short_or_missing_run_fails(tmp_path):
    reference = write_run(tmp_path / "reference.txt")
    lines = open(reference).read().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(waves.BadWaveform):
        mod_dc.compare(reference, str(tmp_path / "short.txt"), PERIOD)
    with pytest.raises(waves.BadWaveform):
        mod_dc.compare(reference, str(tmp_path / "absent.txt"), PERIOD)
