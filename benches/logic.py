#!/usr/bin/env python3
"""Self-checking bench of aucuba_cal around the real-number loop, in Icarus.

Prints failures (checks that failed, could not run or crashed) and reset_x
(aucuba_cal's output bits that are X or Z at the end of reset, with every
input but REF and RST_N unknown). Exits non-zero only when the model cannot
be built or the nominal run gives no reset figure.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from cal_timers import cal_timers  # noqa: E402
from model_sim import ROOT, ModelError, build, read_params, require, run, write_params  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BASE = os.path.join(CASES, "model_example.par")
UNREACHABLE = {"unreachable_high": os.path.join(CASES, "logic_unreachable_high.par"),
               "unreachable_low": os.path.join(CASES, "logic_unreachable_low.par")}
EDGE = os.path.join(CASES, "logic_edge_band.par")

TARGET_HZ = 2450e6
RELEASE_NS = 100.0
PACKET_US = 1.0
STOP_US = 40.0
PHASES = (0.0, 0.25, 0.5, 0.75)
VCTRL_RANGE = (0.7, 0.9)
READY_LIMIT_US = 25.0
# the loop must have settled in LOCK: about 1 ppm of the carrier
LOCKED_KHZ = 3.0
# windows of 64, 64, 64, 128, 256 and 256 REF cycles, each with 16 of setup and read
SEARCH_CYCLES = 928
EDGE_TOLERANCE = 0.01
BIT0_LEVEL = "1"
OVERRIDE_BAND = 5
RESET_AT_US = 6.0
RESET_NS = 200.0

TIMERS = cal_timers()
OPEN_CYCLES = 3 * TIMERS["STEP_CYCLES"] + TIMERS["RELEASE_CYCLES"]


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.vvp = build(folder)
        self.failures = 0
        self.checks = 0

    def check(self, case, name, passed, detail=""):
        self.checks += 1
        if not passed:
            self.failures += 1
        print(f"{'PASS' if passed else 'FAIL'} {case}: {name} {detail}".rstrip())

    def simulate(self, case, params, **options):
        try:
            return run(self.vvp, params, RELEASE_NS, PACKET_US, STOP_US, **options)
        except (ModelError, OSError) as error:
            self.check(case, "runs", False, str(error).splitlines()[0])
            return None


# the output log: (time in ns, {field: value}) at every change

def first(log, field, value, after=0.0):
    for time, outputs in log:
        if time > after and outputs[field] == value:
            return time
    return None


def value_at(log, field, when):
    value = None
    for time, outputs in log:
        if time > when:
            break
        value = outputs[field]
    return value


def bands_driven(log, after):
    return [int(outputs["b"], 2) for time, outputs in log if time > after]


def shifted(scalars, bands, shift_hz, path):
    write_params(path, scalars, {band: (row[0] + shift_hz, row[1], row[2]) for band, row in bands.items()})
    return path


def calibration(bench, case, result, period_ns, expected, released_ns=RELEASE_NS, search=True):
    """Checks of a calibration that must end in TX_READY on one of the expected bands."""
    if result is None:
        return
    figures, log = result
    try:
        band, vctrl, offset, ready, unknown = require(
            figures, ("band", "vctrl_v", "locked_offset_khz", "t_ready_us", "unknown_after_release"))
    except ModelError as error:
        bench.check(case, "completes", False, str(error))
        return
    bench.check(case, "completes", "cal_fail" not in figures and "stopped" not in figures)
    bench.check(case, "band", int(band) in expected, f"{int(band)} against {sorted(expected)}")
    bench.check(case, "locked VCTRL", VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1], f"{vctrl:.4f} V")
    bench.check(case, "locked", abs(offset) <= LOCKED_KHZ, f"{offset:+.3f} kHz")
    bench.check(case, "ready time", ready < READY_LIMIT_US, f"{ready:.3f} us")
    bench.check(case, "outputs known", unknown == 0, f"{int(unknown)} unknown")

    vco_on = first(log, "vco_en", "1", released_ns)
    lock = first(log, "preset", "0", vco_on or released_ns)
    cp_off = first(log, "cp_en", "0", lock or released_ns)
    tx = first(log, "tx_ready", "1", released_ns)
    if None in (vco_on, lock, cp_off, tx):
        bench.check(case, "sequence", False, "an edge is missing")
        return
    cycles = (lock - vco_on) / period_ns
    searched = TIMERS["SETTLE_CYCLES"] + (SEARCH_CYCLES if search else 1)
    bench.check(case, "settle and search length", abs(cycles - searched) < EDGE_TOLERANCE,
                f"{cycles:.3f} REF cycles against {searched}")
    cycles = (cp_off - lock) / period_ns
    bench.check(case, "lock length", abs(cycles - TIMERS["LOCK_CYCLES"]) < EDGE_TOLERANCE, f"{cycles:.3f}")
    cycles = (tx - cp_off) / period_ns
    bench.check(case, "open length", abs(cycles - OPEN_CYCLES) < EDGE_TOLERANCE, f"{cycles:.3f}")
    bench.check(case, "band driven in LOCK", int(value_at(log, "b", lock), 2) == int(band))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        bench = Bench(folder)
        scalars, bands = read_params(BASE)
    except (ModelError, OSError) as error:
        sys.exit(f"logic: {error}")
    period_ns = 1e9 / scalars["ref_hz"]
    target_shift = {band: TARGET_HZ - row[0] for band, row in bands.items()}

    # nominal run, with the reset test
    nominal = bench.simulate("nominal", BASE)
    if nominal is None or "reset_x" not in nominal[0]:
        print(f"failures = {bench.failures + 1}")
        sys.exit("logic: the nominal run gave no reset figure")
    reset_x = int(nominal[0]["reset_x"])
    nearest = min(bands, key=lambda band: abs(bands[band][0] - TARGET_HZ))
    calibration(bench, "nominal", nominal, period_ns, {nearest})
    if "t_ready_us" in nominal[0]:
        nominal_ready = nominal[0]["t_ready_us"]
    else:
        nominal_ready = None
    bench.check("nominal", "FSK at bit 0 throughout with TXD low",
                all(outputs["fsk"] == BIT0_LEVEL for time, outputs in nominal[1] if time > RELEASE_NS))

    # target on every band, and midway between neighbours, at several window phases
    for phase in PHASES:
        for band in bands:
            case = f"band_{band}_phase_{phase}"
            params = shifted(scalars, bands, target_shift[band], os.path.join(folder, case + ".par"))
            calibration(bench, case, bench.simulate(case, params, vco_phase=phase), period_ns, {band})
        for band in range(len(bands) - 1):
            case = f"between_{band}_{band + 1}_phase_{phase}"
            shift = (target_shift[band] + target_shift[band + 1]) / 2
            params = shifted(scalars, bands, shift, os.path.join(folder, case + ".par"))
            calibration(bench, case, bench.simulate(case, params, vco_phase=phase), period_ns,
                        {band, band + 1})

    # a band table whose edge band reaches the target
    calibration(bench, "edge_band", bench.simulate("edge_band", EDGE), period_ns, {0})

    # reset in the middle of the search
    case = "reset_in_search"
    result = bench.simulate(case, BASE, reset_at_us=RESET_AT_US, reset_ns=RESET_NS)
    if result is not None:
        released = RESET_AT_US * 1e3 + RESET_NS
        calibration(bench, case, result, period_ns, {nearest}, released_ns=released)
        figures, log = result
        during = RESET_AT_US * 1e3 + RESET_NS / 2
        idle = {"vco_en": "0", "b": "1000", "preset": "0", "cp_en": "0", "loop_en": "0", "lbuf_en": "0",
                "div_en": "0", "div_run": "0", "tx_ready": "0", "cal_fail": "0"}
        held = {field: value_at(log, field, during) for field in idle}
        bench.check(case, "idle outputs in reset", held == idle, str(held))
        searching = value_at(log, "preset", RESET_AT_US * 1e3 - 1) == "1"
        bench.check(case, "reset falls in the search", searching)
        if nominal_ready is not None and "t_ready_us" in figures:
            bench.check(case, "full calibration after reset",
                        abs(figures["t_ready_us"] - nominal_ready) * 1e3 < period_ns * 1.01,
                        f"{figures['t_ready_us']:.4f} us against {nominal_ready:.4f}")

    # band override: no search, the given band
    case = "band_override"
    result = bench.simulate(case, BASE, band_ovr=OVERRIDE_BAND)
    if result is not None:
        figures, log = result
        if "band" in figures:
            bench.check(case, "band", int(figures["band"]) == OVERRIDE_BAND, f"{int(figures['band'])}")
        else:
            bench.check(case, "band", False, "no band")
        bench.check(case, "no trial band", set(bands_driven(log, RELEASE_NS)) <= {0b1000, OVERRIDE_BAND})
        vco_on = first(log, "vco_en", "1", RELEASE_NS)
        lock = first(log, "preset", "0", vco_on or RELEASE_NS)
        if None in (vco_on, lock):
            bench.check(case, "search of one cycle", False, "an edge is missing")
        else:
            cycles = (lock - vco_on) / period_ns
            bench.check(case, "search of one cycle",
                        abs(cycles - TIMERS["SETTLE_CYCLES"] - 1) < EDGE_TOLERANCE, f"{cycles:.3f}")
        bench.check(case, "ready", "t_ready_us" in figures and "cal_fail" not in figures)

    # band tables that cannot reach the target
    for case, params in UNREACHABLE.items():
        result = bench.simulate(case, params)
        if result is None:
            continue
        figures, log = result
        bench.check(case, "CAL_FAIL", "cal_fail" in figures)
        bench.check(case, "never ready", first(log, "tx_ready", "1") is None)
        vco_on = first(log, "vco_en", "1", RELEASE_NS)
        fail = first(log, "cal_fail", "1", RELEASE_NS)
        if None in (vco_on, fail):
            bench.check(case, "fails after the search", False, "an edge is missing")
            continue
        cycles = (fail - vco_on) / period_ns
        searched = TIMERS["SETTLE_CYCLES"] + SEARCH_CYCLES
        bench.check(case, "fails after the search", abs(cycles - searched) < EDGE_TOLERANCE,
                    f"{cycles:.3f} REF cycles against {searched}")
        bench.check(case, "VCO off on failure", value_at(log, "vco_en", fail) == "0")

    # TXD high through calibration
    case = "txd_high"
    result = bench.simulate(case, BASE, txd=1)
    if result is not None:
        figures, log = result
        ready = first(log, "tx_ready", "1")
        if ready is None:
            bench.check(case, "ready", False)
        else:
            before = {outputs["fsk"] for time, outputs in log if RELEASE_NS < time < ready}
            bench.check(case, "FSK at bit 0 until TX_READY", before == {BIT0_LEVEL}, str(before))
            bench.check(case, "FSK at bit 1 with TX_READY", value_at(log, "fsk", ready) != BIT0_LEVEL)

    print(f"{bench.checks} checks, {bench.failures} failed")
    print(f"failures = {bench.failures}")
    print(f"reset_x = {reset_x}")


if __name__ == "__main__":
    main()
