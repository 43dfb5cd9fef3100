#!/usr/bin/env python3
"""Phase error of the divided clock against the reference, and lock time.

Usage: phase.py REF_FILE DIV_FILE --level V --close T --end T

Both files are two-column records (time in s, value in V) as ngspice's
wrdata writes them. Each reference rising edge after --close is paired with
the divided clock's nearest rising edge; the error is DIV minus REF, so a
positive error means the divided clock lags.
"""

import argparse
import sys

from freq import RecordError, read_record, rising_crossings

QUIET_CYCLES = 10
LOCK_LIMIT_S = 50e-12


def phase_errors(ref_edges, div_edges, period):
    """(reference edge, DIV - REF) for every reference edge; a missing DIV edge counts half a period."""
    errors = []
    j = 0
    for ref in ref_edges:
        while j + 1 < len(div_edges) and abs(div_edges[j + 1] - ref) <= abs(div_edges[j] - ref):
            j += 1
        if div_edges and abs(div_edges[j] - ref) < period / 2:
            errors.append((ref, div_edges[j] - ref))
        else:
            errors.append((ref, period / 2))
    return errors


def lock_figures(errors, close, end, limit=LOCK_LIMIT_S, quiet=QUIET_CYCLES):
    """Worst |error| over the last `quiet` cycles before `end`, and the lock time after `close`."""
    window = [(t, e) for t, e in errors if close < t <= end]
    if len(window) < quiet:
        raise RecordError(f"only {len(window)} reference cycles between close and end, {quiet} needed")

    worst = max(abs(e) for _, e in window[-quiet:])

    lock_time = None
    run = 0
    for t, e in window:
        run = run + 1 if abs(e) < limit else 0
        if run == quiet:
            lock_time = t - close
            break
    return worst, lock_time


def main(argv=None):
    parser = argparse.ArgumentParser(description="divided-clock phase error and lock time")
    parser.add_argument("ref")
    parser.add_argument("div")
    parser.add_argument("--level", type=float, required=True, help="logic threshold in V")
    parser.add_argument("--close", type=float, required=True, help="time the loop closes, s")
    parser.add_argument("--end", type=float, required=True, help="end of the lock window, s")
    parser.add_argument("--period", type=float, default=1 / 76.5625e6)
    args = parser.parse_args(argv)

    try:
        ref = rising_crossings(*read_record(args.ref), args.level)
        div = rising_crossings(*read_record(args.div), args.level)
        errors = phase_errors(ref, div, args.period)
        worst, lock_time = lock_figures(errors, args.close, args.end)
    except RecordError as error:
        print(f"phase.py: {error}", file=sys.stderr)
        return 1

    print(f"phase_err_ps = {worst * 1e12:.3f}")
    if lock_time is None:
        print(f"phase.py: no {QUIET_CYCLES} successive cycles under {LOCK_LIMIT_S * 1e12:.0f} ps", file=sys.stderr)
        return 1
    print(f"t_lock_us = {lock_time * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
