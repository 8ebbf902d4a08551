"""The datasheet's characteristics table, from a sign-off report, and its plots, from bench run folders."""

import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import loopgain  # noqa: E402

sys.path.insert(0, ROOT)
from model import loop, spectrum  # noqa: E402


class BadInput(Exception):
    pass


# benches whose figures come from no netlist of the modulator
NOT_NETLIST = {"model": "model", "sinc3": "RTL", "sinc3_reset": "RTL", "flow": "routed layout"}
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+): (.*)$")
DIN = re.compile(r"(\w+?)_din_([-+]?[0-9.]+)")
NO_BENCH = re.compile(r"^there is no \[\[bench\]\] named \w+ yet$")


def load_config(path, root=ROOT):
    """The configuration with its included files merged in: lists of tables add up, other keys are kept."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadInput(f"{path}: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(os.path.join(root, name), root).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def load_report(path):
    try:
        with open(path) as stream:
            report = json.load(stream)
    except (OSError, json.JSONDecodeError) as error:
        raise BadInput(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(report.get("name"), str):
        raise BadInput(f"{path}: no spec check with items, or no name")
    return report


def load_values(path):
    """{row: [(where, value text, netlist)]} from the spec/values.csv that a run leaves beside report.json."""
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BadInput(f"{path}: not a values table (row, where, value)")
        for number, line in enumerate(reader, start=2):
            text = (line["value"] or "").strip()
            try:
                value = float(text)
            except ValueError:
                raise BadInput(f"{path}:{number}: {line['row']} at {line['where']}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise BadInput(f"{path}:{number}: {line['row']}: not finite")
            values.setdefault(line["row"], []).append((line["where"], text, line.get("netlist") or ""))
    return values


def load_pending(path):
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as stream:
        return [line.split()[0] for line in stream if line.strip() and not line.lstrip().startswith("#")]


def worst(row, found):
    """(where, value text) of the worst value: the least for a lower bound, the greatest for an upper one,
    and the one nearest a bound, or farthest past it, for a range."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise BadInput(f"row {row['name']} has no limit")

    def margin(entry):
        value = float(entry[1])
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    return min(found, key=margin)[:2]


def typical_entry(where):
    return where == "tt" or where.startswith("tt ") or where.startswith("tt,")


def spread(found):
    """(least, typical, greatest) value texts. The typical value is the one at tt, or the mean of the values
    at tt where there are several (mismatch samples or inputs)."""
    least = min(found, key=lambda entry: float(entry[1]))[1]
    greatest = max(found, key=lambda entry: float(entry[1]))[1]
    typical = [float(entry[1]) for entry in found if typical_entry(entry[0])]
    if len(typical) == 1:
        typical_text = next(entry[1] for entry in found if typical_entry(entry[0]))
    else:
        typical_text = f"{sum(typical) / len(typical):.4g}" if typical else ""
    return least, typical_text, greatest


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def deck_cells(path, cells, schematic, root, seen=None):
    """Library cells that a deck instantiates, through its includes and the cells' own netlists."""
    seen = set() if seen is None else seen
    path = os.path.normpath(path)
    if path in seen:
        return set()
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    seen.add(path)
    with open(path) as stream:
        text = re.sub(r"\n\+", " ", stream.read())
    found = set()
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1:
            name = words[1].strip("'\"")
            found |= deck_cells(os.path.join(os.path.dirname(path), name), cells, schematic, root, seen)
        elif words[0][:1].lower() == "x":
            model = [word for word in words[1:] if "=" not in word][-1:]
            if model and model[0] in cells:
                found.add(model[0])
                found |= deck_cells(os.path.join(root, schematic.format(cell=model[0])), cells, schematic, root, seen)
    return found


def extracted_cells(config):
    library = config.get("library", {})
    names = set(library.get("cells", []))
    if any(key in library for key in ("extracted", "layout", "parasitics")):
        return names
    return {cell["name"] for cell in config.get("cell", []) if any(key in cell for key in ("extracted", "layout", "parasitics"))}


def source(row, benches, config, root=ROOT):
    """Model, RTL, schematic or extracted: what the row's figure was simulated on."""
    bench_name = row["figure"].split(".")[0]
    bench = benches.get(bench_name)
    if bench is None:
        return "no bench"
    if bench_name in NOT_NETLIST:
        return NOT_NETLIST[bench_name]
    library = config.get("library", {})
    names = set(library.get("cells", []))
    if "cell" in bench:
        used = {bench["cell"]} if isinstance(bench["cell"], str) else set(bench["cell"])
    elif "deck" in bench:
        used = deck_cells(os.path.join(root, bench["deck"]), names, library.get("schematic", "cells/{cell}.spice"), root)
    else:
        used = set()
    drawn = used & extracted_cells(config)
    if row.get("cell") in drawn:
        found = "extracted"
    elif drawn:
        found = f"schematic, {', '.join(sorted(drawn))} extracted"
    else:
        found = "schematic"
    return f"model and {found}" if bench_name == "agree" else found


def characteristics(report, values, config, pending, root=ROOT):
    """One dict a row of the configuration: name, about, limit, worst, where, source and status."""
    items = {item.get("name"): item for item in report["checks"]["spec"]["items"]}
    stretch_notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch_notes[match[1]] = match[2].split(" on the ")[0]
    figures = report.get("figures", {})
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = []
    for row in config.get("spec", []):
        name = row["name"]
        item = items.get(name)
        stretch = bool(row.get("stretch"))
        if item is None and name not in stretch_notes:
            raise BadInput(f"row {name} is neither an item of the spec check nor a stretch note")
        if item is not None and item.get("status") not in ("pass", "fail"):
            raise BadInput(f"row {name}: status {item.get('status')!r}")
        found = values.get(name, [])
        measured = bool(found)
        if item is not None and item["status"] == "pass" and not found:
            raise BadInput(f"row {name} passed with no value in the values table")
        if item is None and (stretch_notes[name] == "not measured") == measured:
            raise BadInput(f"stretch row {name} reads {stretch_notes[name]} with {len(found)} values")
        where, value = worst(row, found) if found else ("", "")
        figure = figures.get(f"spec.{name}")
        if found and figure is not None and not math.isclose(float(value), float(figure), rel_tol=1e-3, abs_tol=1e-9):
            raise BadInput(f"row {name}: worst value {value} differs from the report's figure {figure}")
        if found and figure is None and not stretch:
            raise BadInput(f"row {name}: measured, with no figure in the report")
        key = f"{report['name']}:spec:{name}"
        is_pending = any(fnmatch.fnmatchcase(key, pattern) for pattern in pending)
        if stretch and item is None:
            status = f"stretch, {stretch_notes[name]}"
        elif item["status"] == "pass":
            status = "met"
        elif is_pending:
            status = "open"
        else:
            status = "not run" if NO_BENCH.match(item.get("text", "")) else "failed"
        unit = f" {row['unit']}" if row.get("unit") else ""
        least, typical, greatest = spread(found) if found else ("", "", "")
        rows.append({"name": name, "about": row.get("about", ""), "limit": limit_text(row),
                     "worst": f"{value}{unit}" if value else value, "where": where,
                     "min": f"{least}{unit}" if least else "", "typical": f"{typical}{unit}" if typical else "",
                     "max": f"{greatest}{unit}" if greatest else "",
                     "source": source(row, benches, config, root) if measured else "", "status": status})
    configured = {row["name"] for row in config.get("spec", [])}
    for name in items:
        # pending/ROW judges the list of open items against ROW, not the circuit
        if name not in configured and not (name.startswith("pending/") and name[len("pending/"):] in configured):
            raise BadInput(f"the report has a row {name} that the configuration lacks")
    return rows


def cell(text):
    text = str(text).replace("\\", "\\\\").replace("*", r"\*").replace("`", r"\`").replace("|", r"\|")
    return "\\" + text if re.match(r"^[-+]\s|^\d+\.\s", text) else text


def table_rst(rows, run_name, report_path):
    lines = [f".. generated by doc/datasheet.py table from {report_path}; regenerate it with make datasheet", "",
             f".. list-table:: Characteristics, run {cell(run_name)}", "   :header-rows: 1",
             "   :widths: 12 26 10 9 9 9 9 8 8", ""]
    body = [["Row", "Figure", "Limit", "Min", "Typical", "Max", "Worst at", "Source", "Status"]]
    for row in rows:
        if not re.fullmatch(r"\w+", row["name"]):
            raise BadInput(f"row name {row['name']!r}")
        body.append([f"``{row['name']}``"] + [cell(row[key]) for key in ("about", "limit")]
                    + [cell(row["min"] or "not measured")]
                    + [cell(row[key]) for key in ("typical", "max", "where", "source", "status")])
    for entries in body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" if entry else "     -" for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def table(arguments):
    report = load_report(arguments.report)
    values = load_values(os.path.join(os.path.dirname(os.path.abspath(arguments.report)), "spec", "values.csv"))
    config = load_config(arguments.config)
    rows = characteristics(report, values, config, load_pending(arguments.pending))
    sys.stdout.write(table_rst(rows, arguments.run_name, os.path.relpath(arguments.report, ROOT)))


def bench_command(folder):
    path = os.path.join(folder, "command.log.cmd")
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as stream:
        return stream.read()


def printed(folder, name, log="command.log"):
    """A figure as the bench printed it in one of its logs."""
    path = os.path.join(folder, log)
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as stream:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", stream.read())
    if len(found) != 1:
        raise BadInput(f"{path}: {len(found)} lines give {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise BadInput(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BadInput(f"{path}: {name} is not finite")
    return value


def return_ratio(folder, loop, phase, signs):
    """(frequency, return ratio) of one loop held in one phase, from the two injections that the loop bench wrote."""
    tables = [loopgain.read_ac(os.path.join(folder, f"{loop}_{phase}_{injection}.txt")) for injection in "vi"]
    count = len(signs)
    names = [name for name in tables[0] if name != "frequency"]
    if len(names) != 3 * count or list(tables[1]) != list(tables[0]) or not all(name.startswith("i(") for name in names[2 * count:]):
        raise BadInput(f"{folder}: {loop}_{phase}: not {count} driver, {count} gate and {count} probe columns in both tables")
    if len(tables[0]["frequency"]) != len(tables[1]["frequency"]) or not all(tables[0]["frequency"] == tables[1]["frequency"]):
        raise BadInput(f"{folder}: {loop}_{phase}: the two injections have different frequencies")
    voltage, current = tables
    drivers, gates, probes = names[:count], names[count:2 * count], names[2 * count:]
    forward = sum(sign * voltage[gate] for sign, gate in zip(signs, gates))
    back = sum(sign * voltage[driver] for sign, driver in zip(signs, drivers))
    into_driver = sum(-sign * current[probe] for sign, probe in zip(signs, probes))
    into_gates = sum(abs(sign) / count for sign in signs) - into_driver
    return voltage["frequency"], loopgain.tian(-back / forward, into_driver / into_gates)


def loop_signs(command, loop):
    match = re.search(rf"(?:^|\s){re.escape(loop)}=(\S+)", command)
    if not match:
        raise BadInput(f"the bench command names no loop {loop}: {command.strip()}")
    signs = []
    for word in match[1].split(","):
        if word[:1] not in "+-" or len(word) < 2:
            raise BadInput(f"loop {loop}: side {word!r} is not +net or -net")
        signs.append(1.0 if word[0] == "+" else -1.0)
    return signs


def loop_phase(frequency, ratio):
    """Phase in degrees, unwrapped and starting near 0 (a negative loop) at the return ratio's peak, as the
    margin is read, so that the margin is 180 deg plus the phase at crossover."""
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    peak = int(np.argmax(np.abs(ratio)))
    start = phase[peak] % 360
    return phase + (start - 360 if start > 90 else start) - phase[peak]


def loop_curves(folder, loop="dm"):
    """{phase: (frequency, gain in dB, phase in deg, margin)} of one loop, each margin checked against the bench's own."""
    signs = loop_signs(bench_command(folder), loop)
    curves = {}
    for phase in ("p1", "p2"):
        frequency, ratio = return_ratio(folder, loop, phase, signs)
        margin, _ = loopgain.phase_margin(frequency, ratio)
        expected = printed(folder, f"{loop}_{phase}_pm_deg")
        if abs(margin - expected) > 0.01:
            raise BadInput(f"{folder}: {loop} {phase}: margin {margin:.3f} deg here, {expected:.3f} deg from the bench")
        curves[phase] = (frequency, 20 * np.log10(np.abs(ratio)), loop_phase(frequency, ratio), margin)
    return curves


def run_folders(folder, bench):
    """{where: folder} of one bench's runs inside a signoff sim or signoff run folder."""
    top = os.path.join(folder, "spec", bench)
    if not os.path.isdir(top):
        return {}
    return {name: os.path.join(top, name) for name in sorted(os.listdir(top)) if os.path.isdir(os.path.join(top, name))}


def density_points(folder):
    """[(corner, din, density, density error, start-up in us, power in mW)] of the mod_dc runs in a folder."""
    points = []
    for where, run in run_folders(folder, "mod_dc").items():
        match = DIN.fullmatch(where)
        if not match:
            raise BadInput(f"{run}: no din in the run's name")
        figures = [printed(run, name, "post.log") for name in ("density", "density_err", "startup_us", "power_mw")]
        if abs(figures[1] - abs(figures[0] - float(match[2]))) > 1e-5:
            raise BadInput(f"{run}: density {figures[0]} and error {figures[1]} do not agree with din = {match[2]}")
        points.append((match[1], float(match[2]), *figures))
    return points


def model_bench():
    """benches/model.py, loaded by path, because its name is also that of the model package."""
    import importlib.util
    found = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def model_parameters(folder):
    path = os.path.join(folder, "parameters.json")
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    try:
        with open(path) as stream:
            return loop.Parameters(**json.load(stream)["parameters"])
    except (ValueError, KeyError, TypeError) as error:
        raise BadInput(f"{path}: unreadable parameters ({error})") from None


def tone_record(bench, parameters, amplitude):
    """The decisions of the model bench's tone run at another amplitude, the bench's own lead left out."""
    tone = spectrum.coherent_bin(bench.TONE, bench.COUNT, parameters.clock)
    index = np.arange(-bench.LEAD, bench.COUNT)
    inputs = amplitude * np.sin(2 * np.pi * tone * index / bench.COUNT)
    return tone, loop.run(parameters, inputs, seed=1).decisions[bench.LEAD:]


def model_spectrum(folder):
    """(frequency, power in dBFS a bin, SNDR) of the model bench's tone run, made again from the parameters
    that the bench wrote, and refused unless its SNDR is the one that the bench printed."""
    parameters = model_parameters(folder)
    bench = model_bench()
    tone, decisions = tone_record(bench, parameters, bench.AMPLITUDE)
    sndr = spectrum.sndr(decisions, tone, parameters.clock)
    if abs(sndr - printed(folder, "sndr_db")) > 0.01:
        raise BadInput(f"{folder}: the record gives {sndr:.3f} dB, the bench printed {printed(folder, 'sndr_db')}")
    power = spectrum.power(decisions)
    frequency = np.arange(len(power)) * parameters.clock / bench.COUNT
    return frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), sndr


LEVELS_DBFS = (-100, -80, -60, -40, -20, -10, -6, -3, -2, -1)


def model_levels(folder):
    """[(input level in dBFS, SNDR)] of the model with the parameters of a model bench run."""
    parameters = model_parameters(folder)
    bench = model_bench()
    found = []
    for level in LEVELS_DBFS:
        tone, decisions = tone_record(bench, parameters, 10 ** (level / 20))
        found.append((level, spectrum.sndr(decisions, tone, parameters.clock)))
    return found


def pyplot_module():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def plot_loops(loops, title, path):
    """The worse phase of each corner's differential loop."""
    pyplot = pyplot_module()
    figure, (gain_axis, phase_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for where, curves in loops.items():
        phase = min(curves, key=lambda name: curves[name][3])
        frequency, gain, angle, margin = curves[phase]
        label = f"{where}, held in {phase}, margin {margin:.1f} deg"
        gain_axis.semilogx(frequency, gain, label=label)
        phase_axis.semilogx(frequency, angle, label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("return ratio (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8)
    gain_axis.set_title(title, fontsize=9)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plot_density(points, title, path):
    pyplot = pyplot_module()
    figure, (density_axis, error_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5),
                                                        gridspec_kw={"height_ratios": [2, 1]})
    density_axis.plot([-1, 1], [-1, 1], color="grey", linewidth=0.8, label="ideal")
    for corner in sorted({point[0] for point in points}):
        chosen = sorted(point for point in points if point[0] == corner)
        inputs = [point[1] for point in chosen]
        density_axis.plot(inputs, [point[2] for point in chosen], "o", label=corner)
        error_axis.plot(inputs, [point[2] - point[1] for point in chosen], "o", label=corner)
    for bound in (-0.04, 0.04):
        error_axis.axhline(bound, color="red", linewidth=0.8)
    density_axis.set_ylabel("density over 256 cycles")
    error_axis.set_ylabel("density - din")
    error_axis.set_xlabel("din (share of full scale)")
    error_axis.set_ylim(-0.06, 0.06)
    density_axis.legend(fontsize=8)
    density_axis.set_title(title, fontsize=9)
    for axis in (density_axis, error_axis):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plot_spectra(spectra, title, path):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for where, (frequency, level, sndr) in spectra.items():
        axis.semilogx(frequency, level, linewidth=0.5, label=f"{where}, SNDR {sndr:.2f} dB")
    axis.axvline(spectrum.BAND, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power a bin (dBFS)")
    axis.set_ylim(-180, 0)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def psrr_sweep(folder):
    """(source line, [(frequency, PSRR in dB)]) from the psrr_sweep.txt that benches/psrr_sweep.py wrote."""
    path = os.path.join(folder, "psrr_sweep.txt")
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as stream:
        lines = stream.read().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# ") or lines[1].split()[:2] != ["frequency_hz", "psrr_db"]:
        raise BadInput(f"{path}: not a psrr sweep")
    points = []
    for line in lines[2:]:
        fields = line.split()
        try:
            frequency, value = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise BadInput(f"{path}: unparsed line {line!r}") from None
        if not (frequency > 0 and math.isfinite(value)):
            raise BadInput(f"{path}: unparsed line {line!r}")
        points.append((frequency, value))
    return lines[0][2:], points


def psrr_levels(folder):
    """(source line, {decision: [(held x1, PSRR in dB)]}) from the psrr_levels.txt that benches/psrr_sweep.py
    wrote beside its sweep."""
    path = os.path.join(folder, "psrr_levels.txt")
    if not os.path.isfile(path):
        raise BadInput(f"{path}: no such file")
    with open(path) as stream:
        lines = stream.read().splitlines()
    header = ["state", "x1_v", "decision", "psrr_db"]
    if len(lines) < 4 or not lines[0].startswith("# ") or lines[1].split()[:4] != header:
        raise BadInput(f"{path}: not a table of psrr against held x1")
    found = {}
    for line in lines[2:]:
        fields = line.split()
        try:
            level, decision, value = float(fields[1]), int(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise BadInput(f"{path}: unparsed line {line!r}") from None
        if decision not in (-1, 1) or not (math.isfinite(level) and math.isfinite(value)):
            raise BadInput(f"{path}: unparsed line {line!r}")
        found.setdefault(decision, []).append((level, value))
    if set(found) != {-1, 1}:
        raise BadInput(f"{path}: the table lacks one of the decisions")
    return lines[0][2:], {decision: sorted(points) for decision, points in found.items()}


def plot_sweep(points, levels, title, path):
    pyplot = pyplot_module()
    figure, (frequency_axis, level_axis) = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    frequency_axis.semilogx([frequency for frequency, _ in points], [value for _, value in points], "o-", markersize=3)
    frequency_axis.axvline(1e6, color="grey", linewidth=0.8)
    frequency_axis.set_xlabel("ripple frequency (Hz), worst held state")
    frequency_axis.set_ylabel("differential PSRR (dB)")
    for decision, found in sorted(levels.items(), reverse=True):
        level_axis.plot([level for level, _ in found], [value for _, value in found], "o-", markersize=3,
                        label=f"v = {decision:+d}")
    level_axis.set_xlabel("held x1 (V, differential), 1 MHz")
    level_axis.legend(fontsize=8)
    for axis in (frequency_axis, level_axis):
        axis.axhline(40, color="red", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def source_name(source):
    """The corner and sample of a psrr run folder named in a sweep's source line."""
    found = re.search(r"/psrr/(\w+?)(?:_sample_(\d+))?, bench", source)
    if not found:
        raise BadInput(f"no psrr run folder in {source!r}")
    return f"{found[1]}, mismatch sample {found[2]}" if found[2] else f"{found[1]}, no mismatch"


def plot_levels(levels, title, path):
    pyplot = pyplot_module()
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for where, found in levels.items():
        axis.plot([level for level, _ in found], [sndr for _, sndr in found], "o-", markersize=3, label=where)
    axis.axhline(80, color="red", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 10 kHz (dB)")
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def plots(arguments):
    loops, points, spectra, sweep, sources = {}, [], {}, None, {"loop": [], "density": [], "spectrum": []}
    for folder in arguments.folders:
        if not os.path.isdir(folder):
            raise BadInput(f"{folder}: no such folder")
        name = os.path.relpath(os.path.abspath(folder), ROOT)
        for where, run in run_folders(folder, "ota1_loop").items():
            loops[where] = loop_curves(run)
            sources["loop"] += [name]
        for where, run in run_folders(folder, "model").items():
            spectra[where] = model_spectrum(run)
            sources["spectrum"] += [name]
        if os.path.isfile(os.path.join(folder, "psrr_sweep.txt")):
            sweep = psrr_sweep(folder), psrr_levels(folder)
        found = density_points(folder)
        points += found
        sources["density"] += [name] if found else []
    if not loops and not points and not spectra and not sweep:
        raise BadInput(f"no ota1_loop, mod_dc, model or psrr sweep runs in {', '.join(arguments.folders)}")
    if sweep:
        (source, found), (_, levels) = sweep
        plot_sweep(found, levels, f"Integrator 1 held in p2, OTA1 extracted, {source_name(source)}",
                   os.path.join(arguments.out, "psrr_sweep.png"))
        print(f"psrr sweep of {source}: " + ", ".join(f"{frequency:.4g} Hz {value:.2f} dB" for frequency, value in found))
        for decision, held in sorted(levels.items(), reverse=True):
            print(f"psrr at 1 MHz with v = {decision:+d}: " + ", ".join(f"x1 {level:+.3f} V {value:.2f} dB"
                                                                    for level, value in held))
    if spectra:
        title = "Model output spectrum, -6 dBFS near 1 kHz, Hann window, 2^16 points"
        plot_spectra(spectra, title, os.path.join(arguments.out, "spectrum.png"))
        for where, (_, _, sndr) in spectra.items():
            print(f"model {where}: sndr {sndr:.3f} dB, from {', '.join(dict.fromkeys(sources['spectrum']))}")
        levels = {where: model_levels(run) for folder in arguments.folders
                  for where, run in run_folders(folder, "model").items()}
        plot_levels(levels, "Model SNDR against input level, tone near 1 kHz", os.path.join(arguments.out, "sndr_level.png"))
        for where, found in levels.items():
            print(f"model {where}: " + ", ".join(f"{level} dBFS {sndr:.2f} dB" for level, sndr in found))
    if loops:
        title = f"OTA1 differential loop, {', '.join(dict.fromkeys(sources['loop']))}"
        plot_loops(loops, title, os.path.join(arguments.out, "ota1_loop.png"))
        for where, curves in loops.items():
            print(f"ota1_loop {where}: " + ", ".join(f"{phase} margin {curves[phase][3]:.3f} deg" for phase in curves))
    if points:
        plot_density(points, f"mod_dc, {', '.join(sources['density'])}", os.path.join(arguments.out, "mod_dc.png"))
        for corner, din, density, error, startup, power in sorted(points):
            print(f"mod_dc {corner} din={din:g}: density {density:.6f}, error {error:.6f}, "
                  f"start-up {startup:.4f} us, power {power:.5f} mW")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    commands = parser.add_subparsers(dest="command", required=True)
    make_table = commands.add_parser("table")
    make_table.add_argument("report")
    make_table.add_argument("run_name")
    make_table.add_argument("--config", default=os.path.join(ROOT, "signoff", "modulator.toml"))
    make_table.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    make_plots = commands.add_parser("plots")
    make_plots.add_argument("folders", nargs="+")
    make_plots.add_argument("--out", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv)
    try:
        table(arguments) if arguments.command == "table" else plots(arguments)
    except (BadInput, loopgain.BadLoop) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
