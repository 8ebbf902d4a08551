"""SNDR and supply spur of the model, with its parameters from block simulations at the corner."""

import dataclasses
import json
import math
import os
import subprocess
import sys

import numpy as np

# this file shares its name with the model package, so the project's root goes ahead of benches/
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop, spectrum  # noqa: E402

import held  # noqa: E402
import loopgain  # noqa: E402
import model_blocks  # noqa: E402
import noise  # noqa: E402
import waves  # noqa: E402

COUNT = 2 ** 16
# the first clocks leave the states' start behind; a coherent tone is periodic in COUNT, so the record
# that follows them still holds whole periods
LEAD = 1024
AMPLITUDE = 0.5
TONE = 1e3
RIPPLE = 0.02
RIPPLE_OFFSET = 2e3


def tone_run(parameters, bin, seed):
    index = np.arange(-LEAD, COUNT)
    inputs = AMPLITUDE * np.sin(2 * np.pi * bin * index / COUNT)
    return loop.run(parameters, inputs, seed=seed)


def ripple_run(parameters, seed):
    ripple = (RIPPLE, parameters.clock - RIPPLE_OFFSET)
    return loop.run(parameters, np.zeros(LEAD + COUNT), seed=seed, ripple=ripple)


def figures(parameters):
    p = parameters
    return [("a1", p.a1), ("c2", p.c2), ("a2", p.a2), ("ota1_gain_db", 20 * math.log10(p.gain1)), ("ota2_gain_db", 20 * math.log10(p.gain2)),
            ("ota1_beta_gbw_mhz", p.bandwidth1 / 1e6), ("ota1_p1_beta_gbw_mhz", p.bandwidth1_p1 / 1e6),
            ("ota2_beta_gbw_mhz", p.bandwidth2 / 1e6), ("ota1_slew_v_per_us", p.slew1 / 1e6),
            ("ota2_slew_v_per_us", p.slew2 / 1e6), ("ota1_swing_v", p.swing1), ("ota2_swing_v", p.swing2),
            ("transfer_ns", p.transfer_time * 1e9), ("sample_ns", p.sample_time * 1e9),
            ("noise_per_sample_uvrms", p.noise * 1e6), ("hvdd", p.supply_to_x1),
            ("supply_rejection_db", -20 * math.log10(p.supply_to_input))]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    notes = {}
    parameters = model_blocks.measure(folder, notes)
    with open(os.path.join(folder, "parameters.json"), "w") as stream:
        json.dump({"parameters": dataclasses.asdict(parameters), "notes": notes}, stream, indent=1)
    for name, value in figures(parameters):
        print(f"{name} = {value:.5g}")
    print(f"psrr_seed = {notes['psrr_seed']}")

    bin = spectrum.coherent_bin(TONE, COUNT, parameters.clock)
    result = tone_run(parameters, bin, seed=1)
    print(f"tone_hz = {bin * parameters.clock / COUNT:.6g}")
    print(f"x1_peak_v = {np.max(np.abs(result.x1)) * parameters.reference:.4f}")
    print(f"x2_peak_v = {np.max(np.abs(result.x2)) * parameters.reference:.4f}")
    print(f"sndr_db = {spectrum.sndr(result.decisions[LEAD:], bin, parameters.clock):.3f}")

    result = ripple_run(parameters, seed=2)
    print(f"spur_dbfs = {spectrum.spur_dbfs(result.decisions[LEAD:], RIPPLE_OFFSET, parameters.clock):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (model_blocks.BadBlock, held.BadRun, loopgain.BadLoop, noise.BadNoise, waves.BadWaveform, ValueError, KeyError, OSError,
            subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
