#!/usr/bin/env python3
"""Supply pushing of the VCO from the records that benches/pushing.sp writes."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from freq import RecordError, mean_level, measure, read_record  # noqa: E402

BEFORE = (60e-9, 480e-9)
AFTER = (530e-9, 950e-9)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    tank = os.path.join(folder, "tank.txt")
    supply = os.path.join(folder, "supply.txt")
    try:
        f_before = measure(tank, *BEFORE, correct=True)["freq_hz"]
        f_after = measure(tank, *AFTER, correct=True)["freq_hz"]
        v_before = mean_level(*read_record(supply, *BEFORE))
        v_after = mean_level(*read_record(supply, *AFTER))
    except RecordError as error:
        print(f"pushing.py: {error}", file=sys.stderr)
        return 1

    step_mv = (v_after - v_before) * 1e3
    print(f"freq_mhz = {f_before / 1e6:.4f}")
    print(f"vddv_step_mv = {step_mv:.4f}")
    print(f"pushing_khz_mv = {(f_after - f_before) / 1e3 / step_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
