#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the sinc3 decimator and print its timing and routing figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3"

TIMING_KEYS = (
    "setup_slow", "hold_fast", "setup_fast", "hold_slow",
    "late_derated", "late_plain", "early_derated", "early_plain",
    "core_area_um2", "cells", "cell_area_um2", "done",
)


class FlowError(Exception):
    pass


def parse_timing(text):
    values = {}
    for line in text.splitlines():
        if not line.startswith("timing "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FlowError(f"unparsed timing line: {line!r}")
        name, value = parts[1], parts[2]
        if name in values:
            raise FlowError(f"timing {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"timing {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"timing {name} is {value}")
        values[name] = number
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError("timing report lacks " + ", ".join(missing))
    return values


def unannotated_drivers(text):
    """Drivers that report_parasitic_annotation lists without parasitics, less the outputs left open."""
    lines = text.splitlines()
    listed = []
    for kind in ("unannotated", "partially unannotated"):
        heads = [index for index, line in enumerate(lines)
                 if re.fullmatch(rf"Found (\d+) {kind} drivers\.", line.strip())]
        if len(heads) != 1:
            raise FlowError(f"parasitic annotation report has {len(heads)} counts of {kind} drivers")
        count = int(lines[heads[0]].split()[1])
        pins = []
        for line in lines[heads[0] + 1:]:
            if not line.startswith(" ") or not line.strip():
                break
            pins.append(line.strip())
        if len(pins) != count:
            raise FlowError(f"parasitic annotation report counts {count} {kind} drivers and lists {len(pins)}")
        listed += pins
    floating = {line.split()[1] for line in lines if line.startswith("floating ") and len(line.split()) == 2}
    return [pin for pin in listed if pin not in floating]


def derate_pct(values):
    """The smaller of the late and early derates, as read back from one path each."""
    if values["late_plain"] <= 0 or values["early_plain"] <= 0:
        raise FlowError("register path without delay")
    late = values["late_derated"] / values["late_plain"] - 1
    early = 1 - values["early_derated"] / values["early_plain"]
    # the timer keeps delays in single precision, which leaves the ratio some 1e-5 % short of the derate
    return round(100 * min(late, early), 3)


def route_violations(log_text, report_path):
    """Violations left by detailed routing: the router's last count, which its report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("detailed routing log has no final violation count")
    count = int(counts[-1])
    if count:
        if not report_path.is_file():
            raise FlowError(f"{report_path} missing with {count} violations")
        listed = report_path.read_text().count("violation type:")
        if listed != count:
            raise FlowError(f"{report_path} lists {listed} violations, the log {count}")
    elif report_path.is_file() and "violation type:" in report_path.read_text():
        raise FlowError(f"{report_path} lists violations that the log does not count")
    return count


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log_path}")
    return log_path.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=1)
    arguments = parser.parse_args()

    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        raise FlowError("no run folder: give --out or set SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work = Path(out).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # flow
    variables = [
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"SINC3_ROOT={ROOT}",
        f"NUM_CORES={arguments.cores}",
    ]
    start = time.monotonic()
    run(["make", "-C", flow_home, *variables, "finish"], work / "make.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.log"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # timing of the routed database
    platform = Path(flow_home, "platforms", PLATFORM, "lib")
    environment = dict(
        os.environ,
        FINAL_ODB=str(results / "6_final.odb"),
        FINAL_SPEF=str(results / "6_final.spef"),
        SINC3_SDC=str(FLOW / "sinc3.sdc"),
        SLOW_LIB_FILES=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
               work / "timing.log", environment)
    timing = parse_timing(text)
    unannotated = unannotated_drivers(text)
    if unannotated:
        raise FlowError(f"drivers without parasitics: {' '.join(unannotated[:5])}")
    violations = route_violations((logs / "5_2_route.log").read_text(), reports / "5_route_drc.rpt")

    figures = {
        "setup_slack_ns": timing["setup_slow"],
        "hold_slack_ns": timing["hold_fast"],
        "derate_pct": derate_pct(timing),
        "route_violations": violations,
        "setup_slack_fast_ns": timing["setup_fast"],
        "hold_slack_slow_ns": timing["hold_slow"],
        "core_area_um2": timing["core_area_um2"],
        "cell_area_um2": timing["cell_area_um2"],
        "cells": int(timing["cells"]),
        "cpu_s": cpu,
        "wall_s": wall,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
