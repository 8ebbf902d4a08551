"""Input-referred in-band noise of integrator 1 from .noise in each held phase, with its contributors."""

import bisect
import math
import os
import re
import sys

import held

OSR = 128
LINE = re.compile(r"^\s*([io]noise_total(?:_(.+?))?)\s*=\s*(\S+)\s*$")
FLICKER = re.compile(r"(?i)flicker|1overf|1/f")
GROUPS = [("ota1", re.compile(r"^xota1\.")), ("ota2", re.compile(r"^xota2\.")),
          ("switches", re.compile(r"^xsc1\.")), ("source", re.compile(r"^r(ip|in)$|^r(ip|in)_")),
          ("references_bias", re.compile(r"^xbias\.|^r(rp|rn|cm|ref|sup)(_|$)"))]


class BadNoise(Exception):
    pass


def read_summary(path):
    """({source: squared output noise}, squared output total, squared input-referred total) from ngspice's
    'print all' of an integrated noise plot.

    ngspice also prints a total for each device, which for the kit's compact models is not the sum of its
    sources, so only the sources (names that no longer name extends) are kept, and their sum must match the
    plot's own total. Its per-source input noise repeats the output noise, so only onoise is read.
    """
    if not os.path.isfile(path):
        raise BadNoise(f"{path}: no such file")
    values, totals = {}, {}
    with open(path) as stream:
        for line in stream:
            match = LINE.match(line)
            if not match:
                continue
            try:
                value = float(match[3])
            except ValueError:
                raise BadNoise(f"{path}: not a number: {line.strip()[:60]}") from None
            if not math.isfinite(value) or value < 0:
                raise BadNoise(f"{path}: {match[1]} is {value}")
            if match[2] is None:
                totals[match[1][:6]] = value ** 2
            elif match[1].startswith("onoise"):
                values[match[2]] = values.get(match[2], 0.0) + value ** 2
    if set(totals) != {"onoise", "inoise"} or not values:
        raise BadNoise(f"{path}: no onoise_total, inoise_total or sources")
    names = sorted(values)

    def extended(name):
        index = bisect.bisect_left(names, name + "_")
        return index < len(names) and names[index].startswith(name + "_")

    sources = {name: values[name] for name in names if not extended(name)}
    found = sum(sources.values())
    if abs(found - totals["onoise"]) > 0.02 * totals["onoise"]:
        raise BadNoise(f"{path}: the sources add up to {math.sqrt(found):.4g}, the total is {math.sqrt(totals['onoise']):.4g}")
    return sources, totals["onoise"], totals["inoise"]


def group_of(name):
    """Contributor group of a noise source name such as n.xota1.xin_p.nsg13_lv_nmos_idid or rrp_thermal."""
    path = re.sub(r"^[a-z]\.", "", name.lower())
    for group, pattern in GROUPS:
        if pattern.search(path):
            return group
    return "other"


def split(sources):
    """{(group, 'flicker' or 'thermal'): squared noise}."""
    found = {}
    for name, value in sources.items():
        key = (group_of(name), "flicker" if FLICKER.search(name) else "thermal")
        found[key] = found.get(key, 0.0) + value
    return found


def budget(sampled_p1, sampled_p2, band):
    """Input-referred in-band contributors in V^2 from the three tables of split(): the phases' sampled noise folds
    into the band by the oversampling ratio, and the in-band term counts one to one."""
    parts = {}

    def add(name, value):
        parts[name] = parts.get(name, 0.0) + value

    for phase, table in (("p1", sampled_p1), ("p2", sampled_p2)):
        for (group, kind), value in table.items():
            if group in ("switches", "source"):
                add(f"sampling_{phase}", value / OSR)
            elif group == "ota1":
                add(f"ota1_{kind}", value / OSR)
            else:
                add(group, value / OSR)
    for (group, kind), value in band.items():
        add(f"ota1_{kind}" if group == "ota1" else ("sampling_p2" if group in ("switches", "source") else group), value)
    return parts


def run_phase(folder, deck_body, phase, nodeset):
    work = os.path.join(folder, f"noise_{phase}")
    os.makedirs(work, exist_ok=True)
    body = re.sub(r"(?im)^\.control\b", "\n".join([f".param hold={held.PHASES[phase]}", *held.held_options(nodeset), ".control"]),
                  deck_body, count=1)
    held.ngspice(work, "noise", body)
    sampled, sampled_total, _ = read_summary(os.path.join(work, "sampled.txt"))
    band, band_output, band_total = read_summary(os.path.join(work, "band.txt"))
    # the in-band total is exact; its split between sources follows their shares of the output noise
    band = {name: value * band_total / band_output for name, value in band.items()}
    return split(sampled), sampled_total, split(band), band_total


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_HEADER"]) as stream:
        header_text = stream.read()
    body = held.deck_body(sys.argv[1], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    nodesets, _ = held.settle(folder, "noise", body, header_text, held.PHASES)
    p1, p1_total, _, _ = run_phase(folder, body, "p1", nodesets["p1"])
    p2, p2_total, band, band_total = run_phase(folder, body, "p2", nodesets["p2"])
    parts = budget(p1, p2, band)
    total = sum(parts.values())
    expected = (p1_total + p2_total) / OSR + band_total
    if abs(total - expected) > 0.02 * expected:
        raise BadNoise(f"the contributors add up to {total:.4g} V^2, the totals to {expected:.4g} V^2")
    print(f"vn_p1_across_cs_uvrms = {1e6 * math.sqrt(p1_total):.4f}")
    print(f"vn_p2_across_cs_uvrms = {1e6 * math.sqrt(p2_total):.4f}")
    for name in ["sampling_p1", "sampling_p2", "ota1_thermal", "ota1_flicker", "ota2", "references_bias", "other"]:
        print(f"vn_{name}_uvrms = {1e6 * math.sqrt(parts.get(name, 0.0)):.4f}")
    print(f"vn_sampled_uvrms = {1e6 * math.sqrt((p1_total + p2_total) / OSR):.4f}")
    print(f"vn_band_uvrms = {1e6 * math.sqrt(band_total):.4f}")
    print(f"vn_uvrms = {1e6 * math.sqrt(total):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BadNoise, held.BadRun, KeyError, OSError) as error:
        sys.exit(f"noise: {error}")
