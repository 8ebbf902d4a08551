"""Runs a held-phase deck, trying another shunt or gmin when ngspice finds no operating point."""

import os
import re
import subprocess
import sys

RETRIES = ["", ".option rshunt=1e9", ".option gmin=1e-10", ".option rshunt=1e11", ".option rshunt=1e9 gmin=1e-10", ".option rshunt=1e12"]
FAILED = re.compile(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|failed!\s*$")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def deck_text(path, header, netlist):
    """The deck with the corner's models and cells first, its includes made absolute, and a place for options."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as stream:
        title, body = stream.read().split("\n", 1)

    def absolute(match):
        return f"{match[1]}{os.path.join(folder, match[2])}"

    body = re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", absolute, body)
    body = re.sub(r"(?im)^\.control\b", "* options of this try\n.control", body, count=1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def failed(log):
    return any(FAILED.search(line) for line in log.split("\n"))


def figures(log):
    return [match.groups() for match in map(VALUE.match, log.split("\n")) if match]


def main():
    path = sys.argv[1]
    folder = os.environ["SIGNOFF_DIR"]
    text = deck_text(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    name = os.path.splitext(os.path.basename(path))[0]
    for option in RETRIES:
        deck = os.path.join(folder, name + ".sp")
        with open(deck, "w") as stream:
            stream.write(text.replace("* options of this try", option))
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        with open(os.path.join(folder, name + ".log"), "w") as stream:
            stream.write(log)
        if done.returncode == 0 and not failed(log):
            values = figures(log)
            if not values:
                sys.exit(f"{name}: ngspice printed no figure")
            if option:
                print(f"note: the operating point converged with '{option}'")
            for key, value in values:
                print(f"{key} = {value}")
            return
    sys.exit(f"{name}: no operating point with any of the settings tried")


if __name__ == "__main__":
    main()
