"""Post-processing of psrr: the 1 MHz tone at integrator 1's output, from the references and from vdd."""

import os
import sys

import numpy as np

import waves

FREQUENCY = 1e6
HELD_WINDOW = (3.75e-6, 4.25e-6)
REFERENCE_WINDOW = (4.75e-6, 6.75e-6)
SUPPLY_WINDOW = (7.75e-6, 9.75e-6)
POINTS_PER_PERIOD = 400


def tone(time, signal, frequency, window):
    """Amplitude of the tone at frequency over a window of whole periods, fitted with an offset and a drift."""
    start, stop = window
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise waves.BadWaveform(f"window {start:g} to {stop:g} s is not a whole number of periods")
    if start < time[0] or stop > time[-1]:
        raise waves.BadWaveform(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, int(round(periods)) * POINTS_PER_PERIOD, endpoint=False)
    values = np.interp(grid, time, signal)
    angle = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - grid.mean(), np.sin(angle), np.cos(angle)])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def rejection(table):
    """PSRR in dB and the held output's differential and common-mode levels before the tones."""
    time = table["time"]
    output = table["v(x1p)"] - table["v(x1n)"]
    reference = table["v(vrp_src)"] - table["v(vrn_src)"]
    supply = table["v(vsupply)"]
    stimuli = {"reference": tone(time, reference, FREQUENCY, REFERENCE_WINDOW),
               "supply": tone(time, supply, FREQUENCY, SUPPLY_WINDOW)}
    for name, amplitude in stimuli.items():
        if amplitude < 1e-4:
            raise waves.BadWaveform(f"no {name} tone in its window ({amplitude:.3g} V)")
    signal_gain = tone(time, output, FREQUENCY, REFERENCE_WINDOW) / stimuli["reference"]
    supply_gain = tone(time, output, FREQUENCY, SUPPLY_WINDOW) / stimuli["supply"]
    if supply_gain <= 0:
        raise waves.BadWaveform("no supply tone at the output")
    held = (time >= HELD_WINDOW[0]) & (time < HELD_WINDOW[1])
    if not held.any():
        raise waves.BadWaveform("no time points before the tones")
    levels = (float(output[held].mean()), float((table["v(x1p)"][held] + table["v(x1n)"][held]).mean() / 2))
    return 20 * np.log10(signal_gain / supply_gain), signal_gain, supply_gain, levels


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = ["v(x1p)", "v(x1n)", "v(vsupply)", "v(vrp_src)", "v(vrn_src)"]
    table = waves.read_table(os.path.join(folder, "psrr.txt"), names)
    psrr_db, signal_gain, supply_gain, (differential, common) = rejection(table)
    print(f"signal_gain = {signal_gain:.6g}")
    print(f"supply_gain = {supply_gain:.6g}")
    print(f"x1_dm_v = {differential:.6f}")
    print(f"x1_cm_v = {common:.6f}")
    print(f"psrr_db = {psrr_db:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"psrr: {error}")
