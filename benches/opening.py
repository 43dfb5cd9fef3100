#!/usr/bin/env python3
"""Carrier step through the opening order, run by signoff as the command of bench "opening".

The circuit is benches/opening.sp: the VCO on its loop antenna and own band,
the prescaler and div8, and the hold path (cp, lbuf, lpf) with VCTRL forced to
vlock until PRESET falls. This script sets the deck's parameters from
aucuba_cal's timers, runs it and measures the carrier between the steps.

OPENING_MAX_STEP (s) and OPENING_RELTOL override the maximum time step and reltol.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from cal_timers import cal_timers  # noqa: E402
from freq import RecordError, mean_level, measure, read_record  # noqa: E402
from gating import own_band  # noqa: E402
from loop import F_TARGET, REF_DELAY, ROOT, RUN, T_REF, VMID, fail, includes, ngspice  # noqa: E402
from ripple import ripple  # noqa: E402

DECK = os.path.join(ROOT, "benches", "opening.sp")
VLOCK = float(os.environ.get("SIGNOFF_VLOCK", VMID))
TIMERS = cal_timers()
MAX_STEP = float(os.environ.get("OPENING_MAX_STEP", "6e-12"))
RELTOL = float(os.environ.get("OPENING_RELTOL", "5e-5"))

START = 40e-9
GUARD = 30e-9
# the force lets go of VCTRL this long after PRESET falls, so that it takes the preset switch's charge
FORCE_HOLD = 100e-9
WINDOW = 420e-9
# left out after each control edge, while the steps recover from the breakpoint
EDGE = 2e-9
RIPPLE_WINDOW = 40e-9
# the windows between the steps are shorter than WINDOW; fewer periods than this fail
MIN_STEP_PERIODS = 100
VCTRL_TOLERANCE = 5e-3


def ref_fall(after):
    """The first falling edge of REF at or after `after`; REF rises at REF_DELAY."""
    first = REF_DELAY + T_REF / 2
    cycles = max(0, -int(-(after - first) // T_REF))
    return first + cycles * T_REF


def schedule():
    t_preset = ref_fall(START)
    t_force = t_preset + FORCE_HOLD
    t_loop = ref_fall(t_force + GUARD + WINDOW + 5e-9)
    t_lbuf = t_loop + TIMERS["RELEASE_CYCLES"] * T_REF
    t_div = t_lbuf + TIMERS["STEP_CYCLES"] * T_REF
    t_ready = t_div + TIMERS["STEP_CYCLES"] * T_REF
    t_stop = t_ready + GUARD + WINDOW + 5e-9
    return {"tpreset": t_preset, "tforce": t_force, "tloop": t_loop, "tlbuf": t_lbuf, "tdiv": t_div,
            "tready": t_ready, "tstop": t_stop}


def deck(parameters):
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    missing = set(parameters)
    for number, line in enumerate(lines):
        match = re.match(r"\.param\s+(\w+)\s*=", line, re.I)
        if match and match[1] in parameters:
            lines[number] = f".param {match[1]}={parameters[match[1]]:.9g}"
            missing.discard(match[1])
    if missing:
        fail(f"{DECK} has no .param line for {', '.join(sorted(missing))}")
    # the title stays first
    return "\n".join(lines[:1] + includes().splitlines() + lines[1:]) + "\n"


def main():
    try:
        band = own_band()
    except RecordError as error:
        fail(str(error))
    times = schedule()
    parameters = {name: value for name, value in times.items() if name != "tready"}
    parameters |= {f"bit{i}": band >> i & 1 for i in range(4)}
    parameters |= {"vlock": VLOCK, "maxstep": MAX_STEP, "reltol": RELTOL}

    folder = os.path.join(RUN, "opening")
    ngspice(folder, "opening.sp", deck(parameters))
    tank = os.path.join(folder, "tank.txt")
    vctrl = os.path.join(folder, "vctrl.txt")

    t_preset, t_loop, t_lbuf = times["tpreset"], times["tloop"], times["tlbuf"]
    t_div, t_ready, t_stop = times["tdiv"], times["tready"], times["tstop"]
    try:
        before = measure(tank, times["tforce"] + GUARD, t_loop - 5e-9)
        after = measure(tank, t_ready + GUARD, t_stop)

        # windows between the steps, each edge's first EDGE left out: with RELEASE_CYCLES 16 and
        # STEP_CYCLES 4 the loop window is 207 ns (about 500 periods) and the lbuf window 50 ns
        # (about 120); the gating window runs on to the end, since nothing switches at TX_READY
        loop_open = measure(tank, t_loop + EDGE, t_lbuf, min_cycles=MIN_STEP_PERIODS)
        lbuf_on = measure(tank, t_lbuf + EDGE, t_div, min_cycles=MIN_STEP_PERIODS)
        gated = measure(tank, t_div + EDGE, t_stop)

        # VCTRL carries tens of mV at twice the carrier, so its level is a mean over about 50 periods
        vctrl_open = mean_level(*read_record(vctrl, t_loop - 10e-9, t_loop))
        ripple_before = ripple(vctrl, 2 * before["freq_hz"], t_loop - RIPPLE_WINDOW, t_loop)
        ripple_after = ripple(vctrl, 2 * after["freq_hz"], t_ready, t_ready + RIPPLE_WINDOW)
    except RecordError as error:
        fail(str(error))

    # raw zero-crossing frequencies, as the loop bench's carrier figure
    offset_before = before["freq_hz"] - F_TARGET
    offset_after = after["freq_hz"] - F_TARGET
    print(f"band = {band}")
    print(f"vctrl_at_open_v = {vctrl_open:.5f}")
    print(f"carrier_before_khz = {offset_before / 1e3:.2f}")
    print(f"carrier_after_khz = {offset_after / 1e3:.2f}")
    print(f"open_step_khz = {abs(offset_after - offset_before) / 1e3:.2f}")
    print(f"step_loop_khz = {(loop_open['freq_hz'] - before['freq_hz']) / 1e3:.2f}")
    print(f"step_lbuf_khz = {(lbuf_on['freq_hz'] - loop_open['freq_hz']) / 1e3:.2f}")
    print(f"step_div_khz = {(gated['freq_hz'] - lbuf_on['freq_hz']) / 1e3:.2f}")
    print(f"vctrl_ripple_before_mv = {ripple_before * 1e3:.3f}")
    print(f"vctrl_ripple_after_mv = {ripple_after * 1e3:.3f}")
    children = os.times()
    print(f"cpu_min = {(children.children_user + children.children_system) / 60:.2f}")

    # the force and PRESET leave VCTRL where the hold starts; far from vlock, the figures are another level's
    if abs(vctrl_open - VLOCK) > VCTRL_TOLERANCE:
        fail(f"VCTRL was {vctrl_open:.4f} V when LOOP_EN fell, more than "
             f"{VCTRL_TOLERANCE * 1e3:.0f} mV from vlock = {VLOCK} V")


if __name__ == "__main__":
    main()
