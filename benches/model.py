#!/usr/bin/env python3
"""Model bench of aucuba-loop, run by signoff as the command of bench "model"."""

import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from freq import RecordError  # noqa: E402
from model_params import (BANDS, F_TARGET, OFFSET, BlockError, filter_values, fsk_step,  # noqa: E402
                          hold_path, parameters, pump_currents, run_model, slope_and_curvature, vco_levels,
                          vmid_level)
from model_sim import ModelError, require  # noqa: E402

WORKERS = 4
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

        # block runs, up to four side by side
        with ThreadPoolExecutor(WORKERS) as pool:
            tables = [pool.submit(vco_levels, folder(f"band{band:02d}"), band, [vmid - OFFSET, vmid, vmid + OFFSET])
                      for band in range(BANDS)]
            pump = pool.submit(pump_currents, folder("pump"), vmid)
            hold = pool.submit(hold_path, folder("hold"), vmid)
            lpf = pool.submit(filter_values, folder("lpf"))
            rows = {}
            for band, table in enumerate(tables):
                low, mid, high = table.result()
                rows[band] = (mid, *slope_and_curvature(low, mid, high))
            nearest = min(rows, key=lambda band: abs(rows[band][0] - F_TARGET))
            step = fsk_step(pool, folder(f"fsk_band{nearest:02d}"), nearest, vmid)
            source, sink = pump.result()
            leak, capacitance = hold.result()
            r1, c1, c2_lpf = lpf.result()

        # everything on VCTRL but the C1 branch acts as C2 below the varactors' 90 MHz return pole
        c2 = capacitance - c1
        scalars, _ = parameters(vmid, rows, step, source, sink, r1, c1, c2, leak)
        figures, _ = run_model(folder("model_first"), scalars, rows)
        vctrl, band = require(figures, ("vctrl_v", "band"))
        band = int(band)

        # again with the leakage at the locked VCTRL and the FSK step on the chosen band
        leak, _ = hold_path(folder("hold_locked"), vctrl)
        if band != nearest:
            with ThreadPoolExecutor(2) as pool:
                step = fsk_step(pool, folder(f"fsk_band{band:02d}"), band, vmid)
        scalars, _ = parameters(vmid, rows, step, source, sink, r1, c1, c2, leak)
        figures, _ = run_model(folder("model"), scalars, rows)
        values = dict(zip(FIGURES, require(figures, FIGURES)))
        offset, = require(figures, ("locked_offset_khz",))
    except (BlockError, ModelError, RecordError, OSError) as error:
        fail(str(error))
    if int(values["band"]) != band:
        fail(f"the model searched band {int(values['band'])} with the locked leakage, {band} before")

    print(f"vmid_v = {vmid:.5f}")
    for number, (freq_hz, kvco, curvature) in rows.items():
        print(f"band{number:02d}_mhz = {freq_hz / 1e6:.3f}")
        print(f"band{number:02d}_kvco_mhz_v = {kvco / 1e6:.2f}")
        print(f"band{number:02d}_curvature_mhz_v2 = {curvature / 1e6:.1f}")
    print(f"fsk_step_khz = {step / 1e3:.2f}")
    print(f"source_ua = {source * 1e6:.3f}")
    print(f"sink_ua = {sink * 1e6:.3f}")
    print(f"leak_pa = {leak * 1e12:.3f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")
    print(f"c2_lpf_pf = {c2_lpf * 1e12:.4f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print(f"band = {band}")
    print(f"vctrl_v = {values['vctrl_v']:.5f}")
    print(f"t_ready_us = {values['t_ready_us']:.4f}")
    print(f"drift_khz = {values['drift_khz']:.4f}")
    print(f"locked_offset_khz = {offset:.3f}")
    children = os.times()
    print(f"cpu_min = {(children.children_user + children.children_system) / 60:.2f}")


if __name__ == "__main__":
    main()
