"""Post-processing of mod_dc: bitstream density, start-up time and power."""

import os
import sys

import numpy as np

import waves

START, FIRST, COUNT = 2e-6, 64, 256
RAMP_END = 1e-6

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    din = float(os.environ["SIGNOFF_DIN"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    names = ["v(dout)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
    sources = {"vsup": "v(vsupply)", "vrp": "v(vrp_src)", "vrn": "v(vrn_src)", "vcm": "v(vcm_src)",
               "vip": "v(vip_src)", "vin": "v(vin_src)", "vclk": "v(clk_src)"}
    table = waves.read_table(os.path.join(folder, "mod_dc.txt"), names + [f"i({name})" for name in sources] + list(sources.values()))
    time = table["time"]

    instants = waves.sample_times(START, period, FIRST, COUNT)
    stream = waves.bits(time, table["v(dout)"], instants, vdd / 2)
    density = stream.mean()

    modes = [(table["v(xdut.x1p)"] + table["v(xdut.x1n)"]) / 2, (table["v(xdut.x2p)"] + table["v(xdut.x2n)"]) / 2]
    ready = RAMP_END * 0.9
    instants = np.concatenate((time[(time >= ready) & (time < START)], waves.phase_ends(START, period, FIRST + COUNT)))
    startup = waves.startup_time(time, modes, vcm, 0.030, ready, instants)

    window = (START + FIRST * period, START + (FIRST + COUNT) * period)
    power = waves.average_power(time, [(table[volts], table[f"i({name})"]) for name, volts in sources.items()], *window)

    print(f"density = {density:.6f}")
    print(f"density_err = {abs(density - din):.6f}")
    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"mod_dc: {error}")
