#!/usr/bin/env python3
"""Wiring capacitance between one net and every other net of an extracted netlist.

usage: couplings.py NETLIST NET [QUIET ...]

Prints each coupling of NET in fF, largest first, and last the largest to a net
not named as quiet (the supplies and nets that follow NET), which is the figure
that the layout table quotes.
"""

import sys

from model_params import BlockError, si


class CouplingError(Exception):
    pass


def couplings(lines, net):
    """{other net: capacitance in F} of the plain capacitors between net and other nets."""
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4 or "=" in fields[3]:
            raise CouplingError(f"not a plain capacitor: {line.strip()}")
        a, b, text = fields[1], fields[2], fields[3]
        try:
            capacitance = si(text)
        except BlockError as error:
            raise CouplingError(f"{error}: {line.strip()}") from None
        if a == b or net not in (a, b):
            continue
        other = b if a == net else a
        found[other] = found.get(other, 0.0) + capacitance
    return found


def largest(found, quiet):
    """(net, capacitance) of the largest coupling to a net outside quiet."""
    switching = {other: value for other, value in found.items() if other not in quiet}
    if not switching:
        raise CouplingError("no coupling to a switching net")
    other = max(sorted(switching), key=lambda name: switching[name])
    return other, switching[other]


def main():
    if len(sys.argv) < 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        sys.exit(2)
    path, net, quiet = sys.argv[1], sys.argv[2], set(sys.argv[3:])
    try:
        with open(path) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise CouplingError("no .subckt")
        if not any(line.lower().startswith(".ends") for line in lines):
            raise CouplingError("no .ends, the netlist is cut short")
        found = couplings(lines, net)
        if not found:
            raise CouplingError(f"{net} couples to nothing")
        other, value = largest(found, quiet)
    except (OSError, CouplingError) as error:
        print(f"couplings.py: {path}: {error}", file=sys.stderr)
        sys.exit(1)
    for name in sorted(found, key=lambda name: -found[name]):
        print(f"{net} {name} {found[name] * 1e15:.4f} fF")
    print(f"largest_switching_fF = {value * 1e15:.4f} ({net} to {other})")


if __name__ == "__main__":
    main()
