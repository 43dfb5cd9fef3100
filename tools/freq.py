#!/usr/bin/env python3
"""Frequency of a simulated record from its zero-crossing periods.

Usage: freq.py [--trap-correction] [--from T] [--to T] FILE

FILE is a two-column record (time in s, value in V) as ngspice's wrdata
writes it. The frequency is the number of whole periods between the first
and the last rising crossing of the record's mean level, divided by the
time between them.
"""

import argparse
import math
import sys

MIN_CYCLES = 1000


class RecordError(Exception):
    pass


def read_record(path, start=None, stop=None):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")

    times, values = [], []
    last = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()[:40]}")
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path}:{number}: non-finite value")
        # ngspice writes a breakpoint twice at the same time; time never goes back
        if last is not None and time < last:
            raise RecordError(f"{path}:{number}: time goes back")
        last = time
        if start is not None and time < start:
            continue
        if stop is not None and time > stop:
            break
        times.append(time)
        values.append(value)

    if len(times) < 3:
        raise RecordError(f"{path}: empty record")
    return times, values


def rising_crossings(times, values, level):
    crossings = []
    for i in range(1, len(times)):
        below, above = values[i - 1], values[i]
        if below < level <= above:
            share = (level - below) / (above - below)
            crossings.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return crossings


def first_crossing(times, values, level, rising=True, after=None):
    """Time of the first crossing of `level` in the given direction after `after`, or None."""
    for i in range(1, len(times)):
        if after is not None and times[i] <= after:
            continue
        below, above = (values[i - 1], values[i]) if rising else (values[i], values[i - 1])
        if below < level <= above:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            return times[i - 1] + share * (times[i] - times[i - 1])
    return None


def mean_level(times, values):
    """Time average of a record, by the trapezoidal rule over its own steps."""
    area = 0.0
    for i in range(1, len(times)):
        area += 0.5 * (values[i] + values[i - 1]) * (times[i] - times[i - 1])
    return area / (times[-1] - times[0])


def interpolate(times, values, when):
    """Linear interpolation of a record at one time, its last value past its end."""
    for i in range(1, len(times)):
        if times[i] >= when:
            if times[i] == times[i - 1]:
                return values[i]
            share = (when - times[i - 1]) / (times[i] - times[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return values[-1]


def frequency(times, values, min_cycles=MIN_CYCLES):
    crossings = rising_crossings(times, values, mean_level(times, values))
    cycles = len(crossings) - 1
    if cycles < min_cycles:
        raise RecordError(f"only {max(cycles, 0)} whole periods, at least {min_cycles} needed")
    return cycles / (crossings[-1] - crossings[0]), cycles, crossings[0], crossings[-1]


def trap_correction(times, frequency_hz, start, stop):
    """Relative slowing of an LC tank by trapezoidal steps, (w h)^2/12 weighted by time."""
    omega = 2 * math.pi * frequency_hz
    weighted, span = 0.0, 0.0
    for i in range(1, len(times)):
        low, high = max(times[i - 1], start), min(times[i], stop)
        if high <= low:
            continue
        step = times[i] - times[i - 1]
        weighted += (high - low) * step * step
        span += high - low
    return omega * omega * (weighted / span) / 12


def measure(path, start=None, stop=None, min_cycles=MIN_CYCLES, correct=False):
    times, values = read_record(path, start, stop)
    freq_hz, cycles, first, last = frequency(times, values, min_cycles)
    result = {"freq_hz": freq_hz, "cycles": cycles}
    if correct:
        slowing = trap_correction(times, freq_hz, first, last)
        result["trap_correction_hz"] = freq_hz * slowing
        result["freq_hz"] = freq_hz * (1 + slowing)
        result["raw_freq_hz"] = freq_hz
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="zero-crossing frequency of a two-column record")
    parser.add_argument("record")
    parser.add_argument("--trap-correction", action="store_true",
                        help="add back the trapezoidal slowing of an LC tank, from the record's own steps")
    parser.add_argument("--from", dest="start", type=float)
    parser.add_argument("--to", dest="stop", type=float)
    args = parser.parse_args(argv)

    try:
        result = measure(args.record, args.start, args.stop, correct=args.trap_correction)
    except RecordError as error:
        print(f"freq.py: {error}", file=sys.stderr)
        return 1

    print(f"freq_hz = {result['freq_hz']:.6f}")
    print(f"cycles = {result['cycles']}")
    if args.trap_correction:
        print(f"trap_correction_hz = {result['trap_correction_hz']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
