#!/usr/bin/env python3
"""Model bench of aucuba-loop, run by signoff as the command of bench "model"."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from freq import RecordError  # noqa: E402
from model_params import (BlockError, band_table, block_runs, block_values, hold_path,  # noqa: E402
                          locked_rows, run_model, searched_slope, vmid_level)
from model_sim import ModelError, require  # noqa: E402

WORKERS = 8
FIGURES = ("vctrl_v", "t_ready_us", "drift_khz", "band")


def fail(message):
    print(f"model.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        fail("SIGNOFF_DIR is not set")

    def folder(name):
        return os.path.join(run_dir, name)

    try:
        # the search runs at the pump's own preset level, so the band table is taken there
        vmid = vmid_level(folder("vmid"))

        # block runs, up to eight side by side
        with ThreadPoolExecutor(WORKERS) as pool:
            blocks = block_runs(pool, run_dir, vmid)
            table = band_table(pool, run_dir, vmid)
            scalars = block_values(blocks, vmid)
        band, slope, scalars = searched_slope(run_dir, scalars, table, vmid)
        rows = locked_rows(table, band, slope)
        figures, _ = run_model(folder("model_first"), scalars, rows)
        vctrl, first_band = require(figures, ("vctrl_v", "band"))
        if int(first_band) != band:
            fail(f"the model searched band {int(first_band)} with the slopes, {band} without")

        # again with the leakage at the locked VCTRL
        scalars["leak_a"], _ = hold_path(folder("hold_locked"), vctrl)
        figures, _ = run_model(folder("model"), scalars, rows)
        values = dict(zip(FIGURES, require(figures, FIGURES)))
        offset, = require(figures, ("locked_offset_khz",))
    except (BlockError, ModelError, RecordError, OSError) as error:
        fail(str(error))
    if int(values["band"]) != band:
        fail(f"the model searched band {int(values['band'])} with the locked leakage, {band} before")

    print(f"vmid_v = {vmid:.5f}")
    for number, freq_hz in enumerate(table):
        print(f"band{number:02d}_mhz = {freq_hz / 1e6:.3f}")
    print(f"kvco_mhz_v = {slope['kvco_hz_v'] / 1e6:.2f}")
    print(f"curvature_mhz_v2 = {slope['curvature_hz_v2'] / 1e6:.1f}")
    print(f"fsk_step_khz = {slope['fsk_step_hz'] / 1e3:.2f}")
    print(f"source_ua = {scalars['source_a'] * 1e6:.3f}")
    print(f"sink_ua = {scalars['sink_a'] * 1e6:.3f}")
    print(f"cp_min_v = {scalars['cp_min_v']:.4f}")
    print(f"cp_max_v = {scalars['cp_max_v']:.4f}")
    print(f"pfd_reset_ps = {scalars['pfd_reset_s'] * 1e12:.2f}")
    print(f"leak_pa = {scalars['leak_a'] * 1e12:.3f}")
    print(f"r1_kohm = {scalars['r1_ohm'] / 1e3:.4f}")
    print(f"c1_pf = {scalars['c1_f'] * 1e12:.4f}")
    print(f"c2_pf = {scalars['c2_f'] * 1e12:.4f}")
    print(f"band = {band}")
    print(f"vctrl_v = {values['vctrl_v']:.5f}")
    print(f"t_ready_us = {values['t_ready_us']:.4f}")
    print(f"drift_khz = {values['drift_khz']:.4f}")
    print(f"locked_offset_khz = {offset:.3f}")
    children = os.times()
    print(f"cpu_min = {(children.children_user + children.children_system) / 60:.2f}")


if __name__ == "__main__":
    main()
