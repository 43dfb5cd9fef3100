#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one MOS instance per finger, so the drawn cp simulates about 280
PSP instances where its schematic has 41. Fingers on the same four nets, with
the same model, length and finger width, become one instance with w and the
junction areas and perimeters summed and ng set to the count, which is how the
kit's subcircuit models a schematic device of ng fingers. Every other line,
the wiring capacitance included, is copied as it is.

Magic gives a shared diffusion's area to one device on it and as=0 to the
others, and the kit's subcircuit recomputes both junctions of a device given
as=0, so an unmerged netlist counts those junctions twice.

Where a device's source and drain are one net (a dummy shorted on CP), Magic
writes the rest of that net's diffusion onto its second terminal, so such a
device takes its junctions from its own stripes instead. No terminal may carry
more than the device's own stripes: on the bulk net the excess is dropped,
since that junction has no bias, and on any other net it is an error.
"""

import sys

from model_params import BlockError, si

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
NO_AREA = 1e-24

# source and drain stripes of the kit's Magic generator, the same for all four models
END_STRIPE = 0.34e-6
INNER_STRIPE = 0.38e-6


class NetlistError(Exception):
    pass


def value(text):
    try:
        return si(text)
    except BlockError as error:
        raise NetlistError(str(error)) from None


def parse_mos(line):
    """(name, d, g, s, b, model, params) of an extracted MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"no value in '{field}': {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} on: {line.strip()}")
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"a finger with ng or m already set: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def own_stripes(finger_width, fingers):
    """(area, perimeter) of all source and drain stripes of a device, as Magic counts them."""
    lengths = 2 * END_STRIPE + (fingers - 1) * INNER_STRIPE
    return finger_width * lengths, 2 * (fingers + 1) * finger_width + 2 * lengths


def junctions(group):
    """The group's summed w, ad, as, pd and ps, with each junction counted once."""
    sums = dict(group["sums"])
    area, perimeter = own_stripes(value(group["width"]), group["count"])
    if group["drain"] == group["source"]:
        sums.update({"ad": area / 2, "as": area / 2, "pd": perimeter / 2, "ps": perimeter / 2})
        return sums
    for terminal, (area_key, perimeter_key) in (("drain", ("ad", "pd")), ("source", ("as", "ps"))):
        if sums[area_key] <= area * (1 + 1e-6) and sums[perimeter_key] <= perimeter * (1 + 1e-6):
            continue
        if group[terminal] != group["bulk"]:
            raise NetlistError(f"{group['name']} has {sums[area_key]:.4g} m2 and {sums[perimeter_key]:.4g} m on "
                               f"{group[terminal]}, more than its own stripes ({area:.4g} m2, {perimeter:.4g} m)")
        sums[area_key] = min(sums[area_key], area)
        sums[perimeter_key] = min(sums[perimeter_key], perimeter)
    return sums


def merge(lines):
    """The lines with each group of parallel fingers replaced by one device at the first finger's place."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, params = device
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "width": params["w"], "rest": rest,
                           "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            order.append(("device", key))
        group = groups[key]

        # a finger drawn the other way round puts its drain area on the group's source
        swapped = drain != group["drain"]
        for key_name in SUMMED:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key_name, key_name) if swapped else key_name
            if key_name in params:
                group["sums"][side] += value(params[key_name])
        group["count"] += 1

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        # the kit's subcircuit recomputes the junctions of a device given as=0, which Magic writes
        # for a finger whose shared diffusion it has already counted on a neighbour
        sums = junctions(group)
        for area in ("as", "ad"):
            sums[area] = max(sums[area], NO_AREA)
        params = [f"{key}={sums[key]:.6g}" for key in SUMMED]
        params += [f"{key}={text}" for key, text in group["rest"]]
        params.append(f"ng={group['count']}")
        merged.append(" ".join([group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                                group["model"], *params]) + "\n")
    return merged


def main():
    if len(sys.argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        sys.exit(2)
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        sys.exit(1)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* generated by tools/merge_fingers.py from {sys.argv[1]}\n")
        handle.writelines(merged)


if __name__ == "__main__":
    main()
