#!/usr/bin/env python3
"""Check the finger order of the mirror rows declared in the layout scripts.

A row is declared as `set rows(NAME) {dummy m7 m7 m8 ... dummy}`, one word per
finger from left to right. Every unit must have its centroid within half a
finger pitch of the row centre, and both ends must be dummies.
"""

import re
import sys
from fractions import Fraction

DUMMY = "dummy"
LIMIT = Fraction(1, 2)
START = re.compile(r"\s*set rows\(([A-Za-z0-9_]+)\)\s+\{(.*)$")
LOOSE = re.compile(r"set rows\(([^)\s]*)")
WORD = re.compile(r"[a-z0-9_]+")


class RowError(Exception):
    pass


def parse(text, source="<text>"):
    """(name, fingers) of every row in a script, in file order."""
    lines = text.splitlines()
    rows = []
    names = set()
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if "set rows(" not in line:
            continue
        where = f"{source}:{index}: row {LOOSE.search(line).group(1) or '?'}"
        start = START.match(line)
        if not start:
            raise RowError(f"{where}: not a row declaration: {line.strip()}")
        name, body = start.groups()

        while "}" not in body:
            if index == len(lines):
                raise RowError(f"{where}: unclosed brace")
            body += "\n" + lines[index]
            index += 1
        body, tail = body.split("}", 1)

        if "{" in body:
            raise RowError(f"{where}: nested brace")
        if "$" in body or "[" in body:
            raise RowError(f"{where}: substitution inside the braces")
        if tail.strip():
            raise RowError(f"{where}: text after the closing brace: {tail.strip()}")
        fingers = body.split()
        if not fingers:
            raise RowError(f"{where}: empty list")
        for word in fingers:
            if not WORD.fullmatch(word):
                raise RowError(f"{where}: '{word}' is not a device name")
        if name in names:
            raise RowError(f"{where}: declared twice")
        names.add(name)
        rows.append((name, fingers))
    return rows


def units(fingers):
    """(unit, count, offset) in order of first finger, the offset of the centroid from the row centre in pitches."""
    centre = Fraction(len(fingers) - 1, 2)
    positions = {}
    for position, word in enumerate(fingers):
        if word != DUMMY:
            positions.setdefault(word, []).append(position)
    return [(unit, len(places), Fraction(sum(places), len(places)) - centre)
            for unit, places in positions.items()]


def faults(fingers):
    """What is wrong with a row's order, empty when it passes."""
    found = []
    if fingers[0] != DUMMY:
        found.append(f"first finger is {fingers[0]}, not a dummy")
    if fingers[-1] != DUMMY:
        found.append(f"last finger is {fingers[-1]}, not a dummy")
    placed = units(fingers)
    if not placed:
        found.append("no unit")
    for unit, count, offset in placed:
        if abs(offset) > LIMIT:
            found.append(f"{unit} centroid {float(offset):+.2f} fingers from the centre")
    return found


def main():
    paths = sys.argv[1:]
    if not paths:
        print("usage: rows.py SCRIPT.tcl...", file=sys.stderr)
        sys.exit(1)

    errors = []
    count = 0
    for path in paths:
        try:
            with open(path) as handle:
                rows = parse(handle.read(), path)
        except OSError as error:
            errors.append(f"{path}: {error.strerror}")
            continue
        except UnicodeDecodeError:
            errors.append(f"{path}: not a text file")
            continue
        except RowError as error:
            errors.append(str(error))
            continue
        count += len(rows)
        for name, fingers in rows:
            for unit, number, offset in units(fingers):
                print(f"{name} {unit} {number} {float(offset):+.2f}")
            errors += [f"{path}: row {name}: {fault}" for fault in faults(fingers)]
    if not count and not errors:
        errors.append(f"no row in {' '.join(paths)}")

    for error in errors:
        print(f"rows.py: {error}", file=sys.stderr)
    sys.exit(1 if errors else 0)


if __name__ == "__main__":
    main()
