"""Parallel-device reduction of an extracted netlist.

Magic extracts every gate stripe of a multi-finger transistor as a device of its own, so the drawn OTA1
simulates as 342 transistors where its schematic has 48, and every whole-modulator run pays for each one.
Fingers that share all four nets, the length and the finger width are one transistor: they are written back
as one device with ng fingers, the total width, and the summed junction areas and perimeters of each side.
The kit takes as, ad, ps and pd as given whenever as is not zero, so the sums keep the drawn junctions, and
its mismatch scales with the total area w l, as it does for the fingers drawn one by one.

Every other line (capacitors, resistors, the MIM units and the parasitic capacitors) is copied unchanged.

    reduce.py EXTRACTED OUT
"""

import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.I)
KNOWN = {"w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout"}


class NetlistError(Exception):
    pass


def value(text):
    m = NUMBER.match(text)
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def fmt(x):
    return f"{x:.6g}"


def parse_mos(tokens, lineno):
    """One extracted transistor: name, nets, model and its numeric parameters."""
    if len(tokens) < 6:
        raise NetlistError(f"line {lineno}: too few fields for a transistor")
    name, d, g, s, b, model = tokens[:6]
    params = {}
    for tok in tokens[6:]:
        if "=" not in tok:
            raise NetlistError(f"line {lineno}: unexpected field {tok!r}")
        key, val = tok.split("=", 1)
        key = key.lower()
        if key not in KNOWN:
            raise NetlistError(f"line {lineno}: unknown parameter {key!r}")
        params[key] = value(val)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {lineno}: transistor without {key}")
    return name, d, g, s, b, model, params


def reduce_lines(lines):
    """Merge parallel fingers; return the new lines and (transistors in, transistors out)."""
    out = []
    groups = {}
    order = []
    count_in = count_out = 0
    inside = False
    for lineno, line in enumerate(lines, 1):
        tokens = line.split()
        if tokens and tokens[0].startswith("+"):
            raise NetlistError(f"line {lineno}: continuation lines are not read")
        if tokens and tokens[0].lower() == ".subckt":
            inside = True
        if tokens and tokens[0].lower() == ".ends":
            if not inside:
                raise NetlistError(f"line {lineno}: .ends without .subckt")
            merged = write_groups(groups, order)
            count_out += len(merged)
            out.extend(merged)
            groups, order, inside = {}, [], False
            out.append(line.rstrip("\n"))
            continue
        if len(tokens) >= 6 and tokens[0][0] in "xX" and MOS.match(tokens[5]):
            if not inside:
                raise NetlistError(f"line {lineno}: transistor outside a subcircuit")
            name, d, g, s, b, model, params = parse_mos(tokens, lineno)
            ng = params.get("ng", 1.0)
            finger_w = params["w"] / ng
            key = (model, frozenset((d, s)), g, b, round(params["l"] * 1e9), round(finger_w * 1e9))
            if key not in groups:
                groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                               "l": params["l"], "w": 0.0, "ng": 0.0, "area": {}, "perim": {},
                               "pre_layout": params.get("pre_layout")}
                order.append(key)
            group = groups[key]
            group["w"] += params["w"]
            group["ng"] += ng
            for net, a, p in ((d, "ad", "pd"), (s, "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + params.get(a, 0.0)
                group["perim"][net] = group["perim"].get(net, 0.0) + params.get(p, 0.0)
            count_in += 1
            continue
        out.append(line.rstrip("\n"))
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return out, (count_in, count_out)


def write_groups(groups, order):
    lines = []
    for key in order:
        g = groups[key]
        d, s = g["d"], g["s"]
        if d == s:
            ad = asrc = g["area"][d] / 2
            pd = psrc = g["perim"][d] / 2
        else:
            ad, asrc = g["area"][d], g["area"][s]
            pd, psrc = g["perim"][d], g["perim"][s]
        if asrc <= 0:
            # the kit would recompute every junction from w and ng when as is zero
            raise NetlistError(f"{g['name']}: no source junction area, the kit would replace the drawn junctions")
        text = (f"{g['name']} {d} {g['g']} {s} {g['b']} {g['model']} ad={fmt(ad)} pd={fmt(pd)} "
                f"as={fmt(asrc)} ps={fmt(psrc)} w={fmt(g['w'])} l={fmt(g['l'])} ng={int(round(g['ng']))}")
        if g["pre_layout"] is not None:
            text += f" pre_layout={fmt(g['pre_layout'])}"
        lines.append(text)
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            lines = f.readlines()
        out, (n_in, n_out) = reduce_lines(lines)
    except (OSError, NetlistError) as err:
        print(f"reduce: {err}", file=sys.stderr)
        return 1
    if n_in == 0:
        print(f"reduce: no transistor in {argv[1]}", file=sys.stderr)
        return 1
    header = (f"* generated by layout/reduce.py from {argv[1]}: {n_in} extracted transistors merged into "
              f"{n_out} by their parallel fingers; do not edit")
    with open(argv[2], "w") as f:
        f.write(header + "\n" + "\n".join(out) + "\n")
    print(f"reduce: {n_in} transistors -> {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
