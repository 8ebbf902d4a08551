"""Post-processing of mod_dc: bitstream density, start-up time and power."""

import os
import sys

import numpy as np

import waves

# start-up ends within 14 cycles at every corner, so the counted window starts at cycle 24
START, FIRST, COUNT = 2e-6, 24, 256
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
    """Every cycle's bit, and each integrator's differential output and common mode, from one run's table."""
    wanted = ["v(dout)", "v(vdd)"] + [name for pair in INTEGRATORS.values() for name in pair]
    table = waves.read_table(path, wanted)
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    stream = waves.bits(time, table["v(dout)"], waves.sample_times(START, period, 0, FIRST + COUNT), vdd / 2)
    outputs = {name: table[plus] - table[minus] for name, (plus, minus) in INTEGRATORS.items()}
    modes = [(table[plus] + table[minus]) / 2 for plus, minus in INTEGRATORS.values()]
    return time, stream, outputs, modes


def compare(reference_path, run_path, period, vcm=0.6):
    """A run against a reference run of the same deck: the first cycle whose bit differs (None when every bit
    agrees), the bits that differ in the density window, each integrator's peak in the window in both runs,
    over the whole waveform and over the settled values at the end of each phase, x2 at each run's decision
    edge of the first differing cycle, and both start-up times."""
    runs = [run_record(path, period) for path in (reference_path, run_path)]
    (reference_time, reference_stream, _, _), (time, stream, _, _) = runs
    differ = np.nonzero(stream != reference_stream)[0]
    first = int(differ[0]) if differ.size else None
    window = (START + FIRST * period, START + (FIRST + COUNT) * period)
    ends = waves.phase_ends(START, period, FIRST + COUNT)
    ends = ends[ends >= window[0]]
    peaks, settled, startups = {}, {}, []
    for name in INTEGRATORS:
        peaks[name] = tuple(float(np.max(np.abs(outputs[name][(t >= window[0]) & (t <= window[1])])))
                            for t, _, outputs, _ in runs)
        settled[name] = tuple(float(np.max(np.abs(np.interp(ends, t, outputs[name])))) for t, _, outputs, _ in runs)
    for t, _, _, modes in runs:
        ready = RAMP_END * 0.9
        instants = np.concatenate((t[(t >= ready) & (t < START)], waves.phase_ends(START, period, FIRST + COUNT)))
        startups.append(waves.startup_time(t, modes, vcm, 0.030, ready, instants))
    edge = None
    if first is not None:
        instant = START + first * period
        edge = tuple(float(np.interp(instant, t, outputs["x2"])) for t, _, outputs, _ in runs)
    return {"first": first, "window_differ": int(np.sum(differ >= FIRST)), "peaks": peaks, "settled": settled,
            "x2_at_edge": edge, "startup": tuple(startups),
            "density": tuple(float(s[FIRST:FIRST + COUNT].mean()) for s in (reference_stream, stream))}


def report(result):
    first = result["first"]
    print(f"first differing cycle: {'none' if first is None else first}")
    print(f"differing bits in cycles {FIRST} to {FIRST + COUNT - 1}: {result['window_differ']}")
    print(f"density: reference {result['density'][0]:.6f}, run {result['density'][1]:.6f}")
    print(f"start-up: reference {result['startup'][0] * 1e6:.4f} us, run {result['startup'][1] * 1e6:.4f} us")
    for kind in ("peaks", "settled"):
        for name, (reference, run) in result[kind].items():
            label = "peak" if kind == "peaks" else "settled peak"
            print(f"{name} {label}: reference {reference * 1e3:.2f} mV, run {run * 1e3:.2f} mV, "
                  f"{100 * (run - reference) / reference:+.2f} %")
    if result["x2_at_edge"]:
        reference, run = result["x2_at_edge"]
        print(f"x2 at the decision edge of cycle {first}: reference {reference * 1e3:.3f} mV, run {run * 1e3:.3f} mV")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--compare"]:
            if len(sys.argv) not in (5, 6):
                sys.exit("usage: mod_dc.py --compare REFERENCE.txt RUN.txt FCLK [VCM]")
            report(compare(sys.argv[2], sys.argv[3], 1 / float(sys.argv[4]), *map(float, sys.argv[5:])))
        else:
            main()
    except (waves.BadWaveform, KeyError, ValueError) as error:
        sys.exit(f"mod_dc: {error}")
