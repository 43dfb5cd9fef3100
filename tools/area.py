#!/usr/bin/env python3

import re
import sys

PLATES = {"cap_cmim"}
RESISTORS = {"rppd", "rsil", "rhigh"}
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KINDS = ("mim", "resistor", "mos", "stdcell")


class AreaError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?", text.lower())
    if not match:
        raise AreaError(f"not a value: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1)


def liberty_areas(path):
    with open(path) as handle:
        text = handle.read()
    return {name: float(area) for name, area in re.findall(r"cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([\d.]+)", text)}


def subcircuits(paths):
    """{name: [(model, {param: value text})]} of every .subckt in the files, continuation lines joined."""
    found = {}
    for path in paths:
        with open(path) as handle:
            lines = []
            for line in handle:
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:].strip()
                else:
                    lines.append(line.strip())
        current = None
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = found.setdefault(fields[1].lower(), [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [field for field in fields[1:] if "=" not in field]
                params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
                current.append((names[-1].lower(), params))
    return found


def area(name, cells, stdcells, seen=()):
    """Area of one subcircuit by kind, in um2.

    MIM plates and resistor bodies count as w x l, transistors by their gate area and
    standard cells at their Liberty area. Wiring, spacing, guard rings and diffusion are
    left out, so the sum is a floor for a drawn block."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    total = dict.fromkeys(KINDS, 0.0)
    for model, params in cells[name]:
        count = int(value(params.get("m", "1")))
        if model in cells:
            for kind, part in area(model, cells, stdcells, seen + (name,)).items():
                total[kind] += count * part
        elif model in stdcells:
            total["stdcell"] += count * stdcells[model]
        elif model in PLATES | RESISTORS | TRANSISTORS:
            try:
                size = value(params["w"]) * value(params["l"]) * 1e12
            except KeyError as error:
                raise AreaError(f"{model} in {name} without {error.args[0]}") from None
            kind = "mim" if model in PLATES else "resistor" if model in RESISTORS else "mos"
            total[kind] += count * size
        else:
            raise AreaError(f"{name}: unknown device {model}")
    return total


def main(argv):
    if len(argv) < 3:
        print("usage: area.py LIBERTY NETLIST...", file=sys.stderr)
        return 2
    try:
        stdcells = liberty_areas(argv[1])
        cells = subcircuits(argv[2:])
        print("| Cell | MIM (um2) | Resistors (um2) | MOS gates (um2) | Standard cells (um2) | Sum (um2) |")
        print("|---|---|---|---|---|---|")
        for name in cells:
            parts = area(name, cells, stdcells)
            print(f"| {name} | " + " | ".join(f"{parts[kind]:.0f}" for kind in KINDS) + f" | {sum(parts.values()):.0f} |")
    except (AreaError, OSError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
