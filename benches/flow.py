#!/usr/bin/env python3
"""aucuba_cal through the kit's stock OpenROAD flow (make flow), and its figures."""

import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from flow_reports import ReportError, cells_and_area, corner_slacks, derate_pct, read, route_violations  # noqa: E402

PLACE = ("ihp-sg13g2", "aucuba_cal", "base")
WORK = os.path.join(ROOT, "build", "flow")
LOGS = os.path.join(WORK, "logs", *PLACE)
REPORTS = os.path.join(WORK, "reports", *PLACE)
RESULTS = os.path.join(WORK, "results", *PLACE)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or WORK
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, "make_flow.log")
    start = time.time()
    with open(log_path, "w") as log:
        make = subprocess.run(["make", "flow"], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    wall_min = (time.time() - start) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60
    if make.returncode != 0:
        sys.exit(f"flow: make flow failed ({make.returncode}), see {log_path}")

    try:
        violations = route_violations(read(os.path.join(LOGS, "5_2_route.log")),
                                      read(os.path.join(REPORTS, "5_route_drc.rpt")))
        derate = derate_pct(read(os.path.join(RESULTS, "6_final.sdc")))
        slacks = {corner: corner_slacks(read(os.path.join(REPORTS, f"6_corner_{corner}.rpt")), corner)
                  for corner in ("slow", "fast")}
        cells, area = cells_and_area(read(os.path.join(LOGS, "6_report.log")))
    except ReportError as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.2f}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"wall_min = {wall_min:.2f}")
    print(f"cpu_min = {cpu_min:.2f}")


if __name__ == "__main__":
    main()
