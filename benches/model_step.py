#!/usr/bin/env python3
"""Time step of the model bench's VCO runs, against runs at half the step.

Usage: model_step.py STEP [STEP ...]

Each step runs band 7 through VMID - 60 mV, VMID and VMID + 60 mV, beside the same run
at half the step, and prints the corrected frequencies, KVCO and their differences.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from freq import RecordError  # noqa: E402
from model_params import OFFSET, BlockError, step_agreement, vco_levels, vmid_level  # noqa: E402

BAND = 7
WORKERS = 4


def fail(message):
    print(f"model_step.py: {message}", file=sys.stderr)
    sys.exit(1)


def name(step):
    return f"{step * 1e12:g}ps".replace(".", "p")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")
    try:
        steps = [float(arg) for arg in sys.argv[1:]]
    except ValueError:
        fail(f"not a step: {' '.join(sys.argv[1:])}")
    if not steps or min(steps) <= 0:
        fail("give one or more positive steps in seconds")

    try:
        vmid = vmid_level(os.path.join(run_dir, "vmid"))
        levels = [vmid - OFFSET, vmid, vmid + OFFSET]
        runs = {}
        with ThreadPoolExecutor(WORKERS) as pool:
            for step in steps:
                for each in (step, step / 2):
                    if each not in runs:
                        runs[each] = pool.submit(vco_levels, os.path.join(run_dir, f"band{BAND:02d}_{name(each)}"),
                                                 BAND, levels, step=each)
            runs = {each: run.result() for each, run in runs.items()}
    except (BlockError, RecordError) as error:
        fail(str(error))

    print(f"vmid_v = {vmid:.5f}")
    for step in steps:
        coarse, fine = runs[step], runs[step / 2]
        agreement = step_agreement(coarse, fine)
        for label, frequencies in ((name(step), coarse), (name(step / 2), fine)):
            for level, freq_hz in zip(("low", "mid", "high"), frequencies):
                print(f"f{label}_{level}_mhz = {freq_hz / 1e6:.3f}")
        print(f"kvco{name(step)}_mhz_v = {agreement['kvco_hz_v'][0] / 1e6:.3f}")
        print(f"kvco{name(step / 2)}_mhz_v = {agreement['kvco_hz_v'][1] / 1e6:.3f}")
        print(f"df{name(step)}_mhz = {agreement['freq_hz'] / 1e6:.3f}")
        print(f"dkvco{name(step)}_pct = {agreement['kvco'] * 100:.2f}")
    children = os.times()
    print(f"cpu_min = {(children.children_user + children.children_system) / 60:.2f}")


if __name__ == "__main__":
    main()
