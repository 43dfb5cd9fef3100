#!/usr/bin/env python3
"""Datasheet plots from one loop bench run.

Usage: plots.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is the loop bench's folder of one corner, for example
build/signoff/aucuba.sim.loop/spec/loop/tt. The plots are written as PNG.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from freq import measure, read_record, rising_crossings  # noqa: E402
from phase import phase_errors  # noqa: E402

T_REF = 1 / 76.5625e6


def band_plot(run, out):
    bands, mhz = [], []
    for band in range(16):
        record = os.path.join(run, f"band{band:02d}", "tank.txt")
        bands.append(band)
        mhz.append(measure(record, start=30e-9, correct=True)["freq_hz"] / 1e6)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(bands, mhz, "o-")
    axes.axhline(2450, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("band code B[3:0]")
    axes.set_ylabel("frequency at VMID (MHz)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "bands_tt.png"))


def lock_plot(run, out):
    loop = os.path.join(run, "loop")
    times, vctrl = read_record(os.path.join(loop, "vctrl.txt"))
    ref = rising_crossings(*read_record(os.path.join(loop, "ref.txt")), 0.6)
    div = rising_crossings(*read_record(os.path.join(loop, "div.txt")), 0.6)
    errors = phase_errors(ref, div, T_REF)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    upper.plot([t * 1e6 for t in times[::20]], vctrl[::20], linewidth=0.8)
    upper.set_ylabel("VCTRL (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot([t * 1e6 for t, _ in errors], [e * 1e12 for _, e in errors], ".", markersize=3)
    lower.set_ylim(-500, 500)
    lower.set_ylabel("DIV - REF (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "lock_tt.png"))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    band_plot(run, out)
    lock_plot(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
