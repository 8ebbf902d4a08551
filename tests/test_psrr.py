import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import psrr  # noqa: E402
import waves  # noqa: E402

FREQUENCY = 1e6


def uneven_time(stop=9.75e-6, seed=3):
    """Time points with the uneven steps of a transient run."""
    steps = np.random.default_rng(seed).uniform(0.5e-9, 5e-9, int(stop / 2e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def burst(time, amplitude, window, phase=0.0):
    """A 1 MHz tone that is on only from half a microsecond before the window to its end."""
    on = (time >= window[0] - 0.5e-6) & (time < window[1])
    return np.where(on, amplitude * np.sin(2 * np.pi * FREQUENCY * time + phase), 0.0)


def table(psrr_db=60.0, signal_gain=0.25, reference=10e-3, supply=20e-3, output_phase=0.7, swap=False):
    """Bench waveforms with a known signal gain and rejection, an offset and a slow drift on the output."""
    time = uneven_time()
    reference_window, supply_window = psrr.REFERENCE_WINDOW, psrr.SUPPLY_WINDOW
    if swap:
        reference_window, supply_window = supply_window, reference_window
    supply_gain = signal_gain / 10 ** (psrr_db / 20)
    differential = (0.004 + 2e3 * time + burst(time, signal_gain * reference, reference_window, output_phase)
                    + burst(time, supply_gain * supply, supply_window, -output_phase))
    common = 0.61 + 0.01 * burst(time, supply, supply_window)
    return {"time": time, "v(x1p)": common + differential / 2, "v(x1n)": common - differential / 2,
            "v(vsupply)": 1.2 + burst(time, supply, supply_window),
            "v(vrp_src)": 0.9 + burst(time, reference / 2, reference_window),
            "v(vrn_src)": 0.3 - burst(time, reference / 2, reference_window)}


def test_tone_amplitude_of_a_known_sine():
    time = uneven_time()
    signal = 0.3 + 1e-4 * time / time[-1] + 2.5e-3 * np.cos(2 * np.pi * FREQUENCY * time + 1.1)
    assert psrr.tone(time, signal, FREQUENCY, (2e-6, 4e-6)) == pytest.approx(2.5e-3, rel=1e-3)


def test_known_rejection():
    found, signal_gain, supply_gain, (differential, common) = psrr.rejection(table(psrr_db=60.0))
    assert found == pytest.approx(60.0, abs=0.05)
    assert signal_gain == pytest.approx(0.25, rel=1e-3)
    assert supply_gain == pytest.approx(0.25e-3, rel=1e-3)
    assert differential == pytest.approx(0.004 + 2e3 * 4.0e-6, abs=1e-4)
    assert common == pytest.approx(0.61, abs=1e-4)


def test_rejection_follows_the_supply_gain():
    assert psrr.rejection(table(psrr_db=40.0))[0] == pytest.approx(40.0, abs=0.05)
    assert psrr.rejection(table(psrr_db=46.0206))[0] == pytest.approx(46.02, abs=0.05)


def test_stimulus_amplitudes_are_measured_not_assumed():
    assert psrr.rejection(table(psrr_db=50.0, reference=5e-3, supply=40e-3))[0] == pytest.approx(50.0, abs=0.05)


def test_swapped_windows_fail():
    with pytest.raises(waves.BadWaveform):
        psrr.rejection(table(swap=True))


def test_missing_supply_tone_fails():
    waveforms = table()
    waveforms["v(vsupply)"] = np.full_like(waveforms["time"], 1.2)
    with pytest.raises(waves.BadWaveform):
        psrr.rejection(waveforms)


def test_window_outside_the_run_fails():
    waveforms = table()
    short = waveforms["time"] < 9e-6
    with pytest.raises(waves.BadWaveform):
        psrr.rejection({name: values[short] for name, values in waveforms.items()})


def test_window_of_part_periods_fails():
    time = uneven_time()
    with pytest.raises(waves.BadWaveform):
        psrr.tone(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, (2e-6, 3.5e-6))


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


def test_post_prints_the_figure(tmp_path):
    write(tmp_path / "psrr.txt", table(psrr_db=55.0))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["psrr_db"]) == pytest.approx(55.0, abs=0.05)


def test_post_fails_on_a_missing_file(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "psrr_db" not in done.stdout


def test_post_fails_on_a_missing_column(tmp_path):
    waveforms = table()
    del waveforms["v(vsupply)"]
    write(tmp_path / "psrr.txt", waveforms)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "psrr_db" not in done.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    write(tmp_path / "psrr.txt", table())
    with open(tmp_path / "psrr.txt", "a") as stream:
        stream.write("1.0e-5 0.6 garbled\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "psrr_db" not in done.stdout
