#!/usr/bin/env python3
"""Run the search, lock and a packet on the real-number loop from one parameter file."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from model_sim import ROOT, ModelError, build, require, run  # noqa: E402

RELEASE_NS = 100
PACKET_US = 500
STOP_US = 600
NAMES = ("vctrl_v", "t_ready_us", "drift_khz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model"),
                        help="folder for the compiled model")
    options = parser.parse_args()
    if not os.path.isfile(options.params):
        sys.exit(f"model_run: {options.params} not found")

    try:
        vvp = build(options.work)
        figures, _ = run(vvp, os.path.abspath(options.params), RELEASE_NS, PACKET_US, STOP_US)
        if "cal_fail" in figures:
            raise ModelError("CAL_FAIL: no band brought the count within range")
        values = require(figures, NAMES)
    except (ModelError, OSError) as error:
        sys.exit(f"model_run: {error}")

    for name, value in zip(NAMES, values):
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
