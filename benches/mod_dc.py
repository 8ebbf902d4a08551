"""Post-processing of mod_dc: bitstream density, start-up time and power."""

import os
import sys

import numpy as np

import waves

START, FIRST, COUNT = 2e-6, 64, 256
RAMP_END = 1e-6
INTEGRATORS = {"x1": ("v(xdut.x1p)", "v(xdut.x1n)"), "x2": ("v(xdut.x2p)", "v(xdut.x2n)")}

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


def run_record(path, period):
    """Every cycle's bit, and each integrator's differential output, from one run's table."""
    wanted = ["v(dout)", "v(vdd)"] + [name for pair in INTEGRATORS.values() for name in pair]
    table = waves.read_table(path, wanted)
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    stream = waves.bits(time, table["v(dout)"], waves.sample_times(START, period, 0, FIRST + COUNT), vdd / 2)
    outputs = {name: table[plus] - table[minus] for name, (plus, minus) in INTEGRATORS.items()}
    return time, stream, outputs


def compare(reference_path, run_path, period):
    """A run against a reference run of the same deck: the first cycle whose bit differs (None when every bit
    of cycles 0 to 319 agrees), the bits that differ in the density window, each integrator's peak in the
    window in both runs, and x2 at each run's decision edge of the first differing cycle."""
    reference_time, reference_stream, reference_outputs = run_record(reference_path, period)
    time, stream, outputs = run_record(run_path, period)
    differ = np.nonzero(stream != reference_stream)[0]
    first = int(differ[0]) if differ.size else None
    window = (START + FIRST * period, START + (FIRST + COUNT) * period)
    peaks = {}
    for name in INTEGRATORS:
        inside = (time >= window[0]) & (time <= window[1])
        reference_inside = (reference_time >= window[0]) & (reference_time <= window[1])
        peaks[name] = (np.max(np.abs(reference_outputs[name][reference_inside])), np.max(np.abs(outputs[name][inside])))
    edge = None
    if first is not None:
        instant = START + first * period
        edge = (float(np.interp(instant, reference_time, reference_outputs["x2"])), float(np.interp(instant, time, outputs["x2"])))
    return {"first": first, "window_differ": int(np.sum(differ >= FIRST)), "peaks": peaks, "x2_at_edge": edge}


def report(result):
    first = result["first"]
    print(f"first differing cycle: {'none' if first is None else first}")
    print(f"differing bits in cycles {FIRST} to {FIRST + COUNT - 1}: {result['window_differ']}")
    for name, (reference, run) in result["peaks"].items():
        print(f"{name} peak: reference {reference * 1e3:.2f} mV, run {run * 1e3:.2f} mV, {100 * (run - reference) / reference:+.2f} %")
    if result["x2_at_edge"]:
        reference, run = result["x2_at_edge"]
        print(f"x2 at the decision edge of cycle {first}: reference {reference * 1e3:.3f} mV, run {run * 1e3:.3f} mV")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--compare"]:
            if len(sys.argv) != 5:
                sys.exit("usage: mod_dc.py --compare REFERENCE.txt RUN.txt FCLK")
            report(compare(sys.argv[2], sys.argv[3], 1 / float(sys.argv[4])))
        else:
            main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"mod_dc: {error}")
