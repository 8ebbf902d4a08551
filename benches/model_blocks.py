"""The model's parameters at one corner, from block simulations that this module runs itself."""

import math
import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.dirname(BENCHES))
import clockgen  # noqa: E402
import held  # noqa: E402
import loop as loop_bench  # noqa: E402
import loopgain  # noqa: E402
import noise  # noqa: E402
import psrr  # noqa: E402
import waves  # noqa: E402
from model import loop  # noqa: E402

OSR = 128
RIPPLE_OFFSET = 2e3
MISMATCH_SEEDS = (1, 2, 3)
# the swing ends where the OTA's incremental gain has fallen to this share of its gain at zero output
SWING_GAIN_SHARE = 0.1
SWEEP_STEP = 0.02
SLEW_STEP_AT = 20e-9
DIFFERENTIAL = ("dm", [(1.0, "inp"), (-1.0, "inn")])
MISMATCH_PARTS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")
HELD_SOURCES = ("vsup", "iref", "vclk", "vq", "vqb")


class BadBlock(Exception):
    pass


def held_template():
    with open(os.path.join(BENCHES, "held.inc")) as stream:
        return re.sub(r"(?im)^\s*\.end\s*$", "", stream.read().split("\n", 1)[1])


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise BadBlock(f"the bench text has {text.count(old)} copies of '{old}'")
    return text.replace(old, new)


def held_deck(title, header, netlist, template, phase, nodeset, control):
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", template,
                      f".param hold={held.PHASES[phase]}", *held.held_options(nodeset), ".control", *control,
                      ".endc", ".end", ""])


# loop coefficients

CAPACITORS = {"sc1": {"sampling": ("topp", "bottomp"), "integrating": ("sump", "outp")},
              "sc2": {"sampling": ("topp", "bottomxp"), "dac": ("topp", "bottomdp"), "integrating": ("sump", "outp")}}
SIZE = re.compile(r"(?i)\b([wl])\s*=\s*([0-9.eE+-]+)(u?)")


def capacitor_areas(netlist_text, cell):
    """Total cap_cmim area in um2 between each pair of nodes of a cell, on its p side."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist_text)
    if not found:
        raise BadBlock(f"the netlist has no subcircuit {cell}")
    areas = {}
    for line in found[0].split("\n"):
        words = line.split()
        if len(words) < 4 or "cap_cmim" not in (word.lower() for word in words):
            continue
        sizes = {}
        for name, value, micro in SIZE.findall(line):
            sizes[name.lower()] = float(value) * (1.0 if micro else 1e6)
        if set(sizes) != {"w", "l"}:
            raise BadBlock(f"{cell}: no w and l in '{line.strip()}'")
        pair = tuple(words[1:3])
        areas[pair] = areas.get(pair, 0.0) + sizes["w"] * sizes["l"]
    return areas


def coefficients(netlist_text):
    """(a1, c2, a2) from the capacitor arrays of sc1 and sc2, whose units are alike within each cell."""
    found = {}
    for cell, roles in CAPACITORS.items():
        areas = capacitor_areas(netlist_text, cell)
        for role, pair in roles.items():
            area = areas.get(pair, 0.0) + areas.get(pair[::-1], 0.0)
            if area <= 0:
                raise BadBlock(f"{cell}: no capacitor between {pair[0]} and {pair[1]}")
            found[(cell, role)] = area
    # rounded, so that the arrays as drawn give exactly the loop's fractions
    return (round(found[("sc1", "sampling")] / found[("sc1", "integrating")], 9),
            round(found[("sc2", "sampling")] / found[("sc2", "integrating")], 9),
            round(found[("sc2", "dac")] / found[("sc2", "integrating")], 9))


# phase times

def phase_times(work, vdd, period, header_text):
    """Time that p2 transfers charge (p2d on until p2b off) and that p1 samples x1 (p1d on until p1b off), read
    from the last full cycle before the hold in p2 of the settle run, with the clock generator's own edges and loads."""
    names = ["p1b", "p1d", "p2b", "p2d"]
    table = waves.read_table(os.path.join(work, "settled.txt"), names)
    time = table["time"]
    p2_edge = held.hold_ends(header_text)["p2"] - 2 * period
    p1_edge = p2_edge + period / 2
    end = p1_edge + period / 2
    transfer = (clockgen.enter_off(time, table["p2b"], True, vdd, p1_edge, end)
                - clockgen.leave_off(time, table["p2d"], False, vdd, p2_edge, p1_edge))
    sample = (clockgen.enter_off(time, table["p1b"], True, vdd, end, end + period / 2)
              - clockgen.leave_off(time, table["p1d"], False, vdd, p1_edge, end))
    for name, value in (("transfer", transfer), ("sample", sample)):
        if not 0.3 * period < value < 0.5 * period:
            raise BadBlock(f"{name} time {value * 1e9:.1f} ns does not fit in half a clock period")
    return transfer, sample


# small-signal figures

def open_loop(folder, header, netlist, deck, nodeset):
    """(DC gain in V/V, gbw in Hz) of an OTA from its open-loop deck, held in p2."""
    body = held.deck_body(os.path.join(BENCHES, deck), header, netlist)
    held_lines = [".param hold=0", *held.held_options(nodeset), ".control"]
    name = os.path.splitext(deck)[0]
    log = held.ngspice(folder, name, re.sub(r"(?im)^\.control\b", "\n".join(held_lines), body, count=1))
    values = dict(held.figures(log))
    try:
        return 10 ** (float(values["dc_gain_db"]) / 20), float(values["gbw_hz"])
    except (KeyError, ValueError):
        raise BadBlock(f"{name}: no dc_gain_db or gbw_hz in its log") from None


def crossover(folder, header, netlist_text, template, instance, cell, phase, nodeset):
    """Unity crossing of an OTA's differential loop gain in its integrator, which is beta GBW."""
    work = os.path.join(folder, f"{cell}_loop")
    os.makedirs(work, exist_ok=True)
    try:
        _, found = loop_bench.margin(work, header, netlist_text, template, instance, cell, phase, DIFFERENTIAL, nodeset)
    except loopgain.BadLoop as error:
        raise BadBlock(f"{cell} loop in {phase}: {error}") from None
    if not math.isfinite(found) or found <= 0:
        raise BadBlock(f"{cell} loop in {phase}: no unity crossing")
    return found


def sampled_noise(folder, header, netlist, nodesets):
    """Input-referred noise of one sample in V rms: the noise left across the sampling capacitors by each phase,
    and the in-band noise of OTA1 spread over the Nyquist band."""
    body = held.deck_body(os.path.join(BENCHES, "noise.sp"), header, netlist)
    variance = 0.0
    for phase in ("p1", "p2"):
        work = os.path.join(folder, f"noise_{phase}")
        os.makedirs(work, exist_ok=True)
        held_lines = [f".param hold={held.PHASES[phase]}", *held.held_options(nodesets[phase]), ".control"]
        held.ngspice(work, "noise", re.sub(r"(?im)^\.control\b", "\n".join(held_lines), body, count=1))
        try:
            _, sampled, _ = noise.read_summary(os.path.join(work, "sampled.txt"))
            if phase == "p2":
                _, _, band = noise.read_summary(os.path.join(work, "band.txt"))
                variance += OSR * band
        except noise.BadNoise as error:
            raise BadBlock(str(error)) from None
        variance += sampled
    return math.sqrt(variance), variance


# large-signal figures

def swing_deck(template):
    """The held circuit with a swept source in each summing node's DC path, so the DC loop drives the
    differential outputs to -vsweep."""
    text = template
    for stage in ("1", "2"):
        for side, sign in (("p", 0.5), ("n", -0.5)):
            text = replace_once(text, f"lsum{stage}{side} dsum{stage}{side} s{stage}{side} 1e12",
                                f"eswing{stage}{side} swing{stage}{side} dsum{stage}{side} sweep 0 {sign}\n"
                                f"lsum{stage}{side} swing{stage}{side} s{stage}{side} 1e12")
    return text + "\nvsweep sweep 0 dc 0\n"


def read_sweep(path, names):
    """Columns by name from a wrdata file of a DC sweep."""
    if not os.path.isfile(path):
        raise BadBlock(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            rows = np.array([[float(word) for word in line.split()] for line in stream if line.strip()])
        except ValueError:
            raise BadBlock(f"{path}: a value is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or missing(names, header):
        raise BadBlock(f"{path}: not a table of {', '.join(names)}")
    return {name: rows[:, header.index(name)] for name in names}


def missing(names, header):
    return [name for name in names if name not in header]


def swing_of(sweep, output, error):
    """Differential output swing on one side: the last output before the incremental gain d(output) / d(error)
    falls below SWING_GAIN_SHARE of its gain at the first points of the sweep."""
    output, error = np.abs(output), np.abs(error)
    if len(output) < 20 or not len(sweep) == len(output) == len(error) or not np.all(np.isfinite(output + error)):
        raise BadBlock("the swing sweep has too few or bad points")
    gain = np.diff(output) / np.maximum(np.abs(np.diff(error)), 1e-15)
    small = np.median(gain[:5])
    if small <= 0:
        raise BadBlock("the OTA has no gain at the start of its swing sweep")
    low = np.nonzero(gain < SWING_GAIN_SHARE * small)[0]
    if low.size == 0:
        raise BadBlock(f"the gain did not fall within the sweep, up to {output[-1]:.3f} V")
    return float(output[low[0]])


def swings(folder, header, netlist, template, nodeset, vdd):
    """Differential output swing of OTA1 and OTA2, the smaller of the two directions."""
    work = os.path.join(folder, "swing")
    os.makedirs(work, exist_ok=True)
    vectors = "v(sweep) v(x1p) v(x1n) v(s1p) v(s1n) v(x2p) v(x2n) v(s2p) v(s2n)"
    control = ["option reltol=1e-5 vntol=1e-9", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"dc vsweep 0 {vdd} {SWEEP_STEP}", f"wrdata up.txt {vectors}",
               f"dc vsweep 0 {-vdd} {-SWEEP_STEP}", f"wrdata down.txt {vectors}"]
    held.ngspice(work, "swing", held_deck("model swing", header, netlist, swing_deck(template), "p2", nodeset, control))
    found = {"1": [], "2": []}
    for name in ("up", "down"):
        table = read_sweep(os.path.join(work, f"{name}.txt"), vectors.split())
        for stage in found:
            output = table[f"v(x{stage}p)"] - table[f"v(x{stage}n)"]
            error = table[f"v(s{stage}n)"] - table[f"v(s{stage}p)"]
            found[stage].append(swing_of(table["v(sweep)"], output, error - error[0]))
    return min(found["1"]), min(found["2"])


def slew_deck(template):
    """The held circuit with the decision v turned over in 1 ns, which moves each bottom plate of the DAC
    between the references through the switches meant for them, a step of a1 and a2 times 1.2 V at the outputs."""
    # a transient would replay the supply ramp and the clock, so every source keeps its held value
    lines = template.replace("\n+", " ").split("\n")
    for index, line in enumerate(lines):
        if line.split()[:1] and line.split()[0] in HELD_SOURCES:
            lines[index] = re.sub(r"\s+pwl\(.*$", "", line)
    turn = f"{SLEW_STEP_AT:.6g} {{A}} {SLEW_STEP_AT + 1e-9:.6g} {{B}}"
    text = replace_once("\n".join(lines), "vq q_src 0 dc {qhold*vdd}",
                        "vq q_src 0 dc {vdd} pwl(0 {vdd} " + turn.format(A="{vdd}", B="0") + ")")
    return replace_once(text, "vqb qb_src 0 dc {(1 - qhold)*vdd}",
                        "vqb qb_src 0 dc 0 pwl(0 0 " + turn.format(A="0", B="{vdd}") + ")")


def steepest(time, signal, span=1e-9):
    """Largest slope in V/s, over any span, towards the signal's final value and after its largest excursion the
    other way. The step reaches the output through the capacitors before the OTA answers it, so the OTA's
    own slewing is the recovery from that dip."""
    grid = np.arange(time[0], time[-1], span / 10)
    values = np.interp(grid, time, signal)
    direction = math.copysign(1.0, values[-1] - values[0])
    dip = int(np.argmin(direction * values))
    slopes = direction * (values[dip + 10:] - values[dip:-10]) / span
    if slopes.size == 0 or np.max(slopes) <= 0:
        raise BadBlock("the output never rises towards its final value")
    return float(np.max(slopes))


def slews(folder, header, netlist, template, nodeset):
    """Largest slope of each differential output after the decision step, in V/s."""
    work = os.path.join(folder, "slew")
    os.makedirs(work, exist_ok=True)
    vectors = "v(x1p) v(x1n) v(x2p) v(x2n)"
    control = ["tran 0.1n 300n 0 0.2n", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata slew.txt {vectors}"]
    held.ngspice(work, "slew", held_deck("model slew", header, netlist, slew_deck(template), "p2", nodeset, control))
    table = waves.read_table(os.path.join(work, "slew.txt"), vectors.split())
    time = table["time"]
    found = []
    for stage in ("1", "2"):
        output = table[f"v(x{stage}p)"] - table[f"v(x{stage}n)"]
        before = output[time < SLEW_STEP_AT].mean()
        if abs(output[-1] - before) < 0.1:
            raise BadBlock(f"OTA{stage} output moved {output[-1] - before:.3f} V after the decision step")
        found.append(steepest(time, output))
    return tuple(found)


# supply coupling from mismatch

def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    for part in MISMATCH_PARTS:
        text, count = re.subn(rf"(?m)^(\.lib \S*corner{part}\.lib \S+?)(_mismatch)?$", r"\1_mismatch", text)
        if count != 1:
            raise BadBlock(f"the header has {count} .lib lines for corner{part}")
    text, count = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if count != 1:
        raise BadBlock("the header has no .option seed line")
    return text


def supply_coupling(folder, header_text, netlist, clock):
    """(Hvdd, Hsig, seed, state) of integrator 1 at fs - 2 kHz, for the mismatch sample and the held state with
    the largest Hvdd / Hsig. The psrr deck runs with its tones moved and each window stretched to whole periods."""
    frequency = clock - RIPPLE_OFFSET
    with open(os.path.join(BENCHES, "psrr.sp")) as stream:
        title, body = stream.read().split("\n", 1)
    body = re.sub(r"(?im)^\.param vdd=.*$", "", body, count=1)
    try:
        body = psrr.retimed(body, frequency)
    except ValueError as error:
        raise BadBlock(f"psrr deck: {error}") from None
    worst = None
    for seed in MISMATCH_SEEDS:
        work = os.path.join(folder, f"psrr_{seed}")
        os.makedirs(work, exist_ok=True)
        header = os.path.join(work, "header.spice")
        with open(header, "w") as stream:
            stream.write(mismatch_header(header_text, seed))
        held.ngspice(work, "psrr", "\n".join([title, f".include {header}", f".include {netlist}", body]))
        table = waves.read_table(os.path.join(work, "psrr.txt"), psrr.NAMES)
        # a state off its target still gives the coupling where x1 is held, so the model of a circuit whose
        # coefficients moved (a planted fault among them) keeps its figures
        signal, states = psrr.rejection(table, frequency=frequency, tolerance=math.inf)
        for found in states:
            if worst is None or found.supply_gain / signal > worst[0] / worst[1]:
                worst = (found.supply_gain, signal, seed, found.state.name)
    return worst


def measure(folder, notes=None, quiet=False):
    """Parameters of the model at the corner of $SIGNOFF_HEADER, from simulations run in folder. notes, a dict,
    receives the figures that are not parameters. quiet leaves out the sampled noise and the supply coupling, for
    a model that runs without its noise and ripple, and gives them as zero."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    with open(header) as stream:
        header_text = stream.read()
    with open(netlist) as stream:
        netlist_text = stream.read()
    found = re.search(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header_text)
    if not found:
        raise BadBlock("the header sets no vdd")
    vdd = float(found[1])
    found = held.FCLK.search(header_text)
    if not found:
        raise BadBlock("the header sets no fclk")
    clock = float(found[1])
    period = 1 / clock
    template = held_template()
    a1, c2, a2 = coefficients(netlist_text)

    # the settle run keeps its last two clock cycles before the hold in p2 for the phase times
    body = "\n".join([f".include {header}", f".include {netlist}", template])
    nodesets, work = held.settle(folder, "model", body, header_text, held.PHASES, 2.1 * period, held.EDGE_OPTIONS)
    transfer_time, sample_time = phase_times(work, vdd, period, header_text)

    gain1, gbw1 = open_loop(folder, header, netlist, "ota1_ol.sp", nodesets["p2"])
    gain2, gbw2 = open_loop(folder, header, netlist, "ota2_ol.sp", nodesets["p2"])
    bandwidth1 = crossover(folder, header, netlist_text, template, "xota1", "ota1", "p2", nodesets["p2"])
    bandwidth1_p1 = crossover(folder, header, netlist_text, template, "xota1", "ota1", "p1", nodesets["p1"])
    bandwidth2 = crossover(folder, header, netlist_text, template, "xota2", "ota2", "p2", nodesets["p2"])
    swing1, swing2 = swings(folder, header, netlist, template, nodesets["p2"], vdd)
    slew1, slew2 = slews(folder, header, netlist, template, nodesets["p2"])
    if notes is not None:
        notes.update(ota1_gbw_hz=gbw1, ota2_gbw_hz=gbw2)
    noise_rms = supply_to_x1 = supply_to_input = 0.0
    if not quiet:
        noise_rms, _ = sampled_noise(folder, header, netlist, nodesets)
        supply_to_x1, signal, seed, state = supply_coupling(folder, header_text, netlist, clock)
        supply_to_input = supply_to_x1 / signal
        if notes is not None:
            notes.update(psrr_seed=seed, psrr_state=state, psrr_signal_gain=signal)

    return loop.Parameters(clock=clock, a1=a1, c2=c2, a2=a2, gain1=gain1, gain2=gain2, bandwidth1=bandwidth1, bandwidth1_p1=bandwidth1_p1,
                           bandwidth2=bandwidth2, slew1=slew1, slew2=slew2, swing1=swing1, swing2=swing2,
                           transfer_time=transfer_time, sample_time=sample_time, noise=noise_rms,
                           supply_to_x1=supply_to_x1, supply_to_input=supply_to_input)
