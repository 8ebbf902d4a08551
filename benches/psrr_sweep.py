"""PSRR of integrator 1 against frequency, from one run folder of the psrr bench (one corner and sample)."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import psrr
import waves

FREQUENCIES = (100e3, 200e3, 500e3, 1e6, 2e6, 2.558e6, 5e6, 10e6)
NAMES = ["v(x1p)", "v(x1n)", "v(vsupply)", "v(vrp_src)", "v(vrn_src)"]
TREF = 4.25e-6
SETTLE = 0.5e-6
MINIMUM_WINDOW = 2e-6
# the table is written with nine digits, so the run goes on past the supply window
OVERRUN = 0.1e-6
TIMEOUT = 1800
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error")


class BadSweep(Exception):
    pass


def timing(frequency):
    """tvdd, the reference and supply windows, and the stop time for a tone at frequency. Each window holds
    whole periods and at least 2 us, and tvdd - tref is whole periods, so the second reference source
    cancels the first exactly."""
    period = 1 / frequency
    periods = max(2, math.ceil(MINIMUM_WINDOW * frequency - 1e-9))
    window = periods * period
    tvdd = TREF + math.ceil((SETTLE + window) * frequency - 1e-9) * period
    reference = (tvdd - window, tvdd)
    supply = (tvdd + SETTLE, tvdd + SETTLE + window)
    return tvdd, reference, supply, supply[1]


def replace_once(text, pattern, new):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise BadSweep(f"the deck has {len(found)} matches of {pattern!r}")
    return re.sub(pattern, lambda _: new, text)


def deck(text, frequency):
    """The psrr bench's deck with its tone at frequency, its windows moved and its run lengthened to match."""
    tvdd, _, _, stop = timing(frequency)
    step = min(10e-9, 1 / frequency / 50)
    text = replace_once(text, r"fripple=1meg\b", f"fripple={frequency:.9g}")
    text = replace_once(text, r"tref=4\.25u tvdd=7\.25u", f"tref={TREF:.9g} tvdd={tvdd:.12g}")
    text = replace_once(text, r"(?m)^tran 2n 9\.75u 0 10n uic$", f"tran 2n {stop + OVERRUN:.12g} 0 {step:.6g} uic")
    return text


def rejection(table, frequency):
    """PSRR in dB, with the signal and supply gains, of one run at frequency."""
    _, reference_window, supply_window, _ = timing(frequency)
    time = table["time"]
    output = table["v(x1p)"] - table["v(x1n)"]
    reference = psrr.tone(time, table["v(vrp_src)"] - table["v(vrn_src)"], frequency, reference_window)
    supply = psrr.tone(time, table["v(vsupply)"], frequency, supply_window)
    if reference < 1e-4 or supply < 1e-4:
        raise BadSweep(f"{frequency:g} Hz: no tone on the references or the rail")
    signal_gain = psrr.tone(time, output, frequency, reference_window) / reference
    supply_gain = psrr.tone(time, output, frequency, supply_window) / supply
    if not signal_gain > 0 or not supply_gain > 0:
        raise BadSweep(f"{frequency:g} Hz: no tone at the output")
    return 20 * math.log10(signal_gain / supply_gain), signal_gain, supply_gain


def printed_psrr(folder):
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise BadSweep(f"{path}: no such file")
    with open(path) as stream:
        found = re.findall(r"(?m)^psrr_db = (\S+)$", stream.read())
    if len(found) != 1:
        raise BadSweep(f"{path}: {len(found)} lines give psrr_db")
    return float(found[0])


def start_file_folder(run):
    """The folder of the .spiceinit that the sign-off run wrote for its decks (kit models and options), which
    lies beside spec/ in the run's tree."""
    folder = os.path.abspath(run)
    while os.path.basename(folder) != "spec":
        parent = os.path.dirname(folder)
        if parent == folder:
            raise BadSweep(f"{run} is not inside the spec/ folder of a sign-off run")
        folder = parent
    found = os.path.join(os.path.dirname(folder), "spice")
    if not os.path.isfile(os.path.join(found, ".spiceinit")):
        raise BadSweep(f"{found}/.spiceinit: no such file")
    return found


def simulate(work, text, frequency, start_files):
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "psrr.sp"), "w") as stream:
        stream.write(deck(text, frequency))
    environment = dict(os.environ, SPICE_USERINIT_DIR=start_files)
    done = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=work, capture_output=True, text=True, timeout=TIMEOUT,
                          env=environment)
    log = done.stdout + done.stderr
    with open(os.path.join(work, "psrr.log"), "w") as stream:
        stream.write(log)
    bad = [line.strip() for line in log.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise BadSweep(f"{work}: ngspice: {(bad or ['exit code %d' % done.returncode])[0]}")
    return waves.read_table(os.path.join(work, "psrr.txt"), NAMES)


def main(run, out):
    """Reruns the deck of a psrr run folder at each frequency and writes psrr_sweep.txt in out. The 1 MHz
    point must agree with the figure that the bench printed for the same folder."""
    deck_path = os.path.join(run, "run.sp")
    if not os.path.isfile(deck_path):
        raise BadSweep(f"{deck_path}: no such file")
    with open(deck_path) as stream:
        text = stream.read()
    # the deck includes its header and cells by names relative to the run folder
    text = re.sub(r"(?m)^\.include (?!/)(\S+)$", lambda match: f".include {os.path.abspath(os.path.join(run, match[1]))}", text)
    bench = printed_psrr(run)
    start_files = start_file_folder(run)

    rows = []
    for frequency in FREQUENCIES:
        work = os.path.join(out, f"f_{frequency:.6g}")
        rows.append((frequency, *rejection(simulate(work, text, frequency, start_files), frequency)))
        print(f"{frequency:.6g} Hz: psrr {rows[-1][1]:.3f} dB", flush=True)

    at_1mhz = [row[1] for row in rows if row[0] == 1e6]
    if not at_1mhz or abs(at_1mhz[0] - bench) > 0.2:
        raise BadSweep(f"1 MHz reads {at_1mhz} dB where the bench printed {bench} dB for {run}")
    with open(os.path.join(out, "psrr_sweep.txt"), "w") as stream:
        stream.write(f"# {os.path.abspath(run)}, bench psrr_db {bench}\n")
        stream.write("frequency_hz psrr_db signal_gain supply_gain\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9g}" for value in row) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: psrr_sweep.py PSRR_RUN_FOLDER OUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except (BadSweep, waves.BadWaveform, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"psrr_sweep: {error}")
