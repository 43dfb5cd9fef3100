#!/usr/bin/env python3
"""Whole-loop bench of aucuba-loop, run by signoff as the command of bench "loop".

The VCO and prescaler run at the pump's VMID on each of the 16 bands,
aucuba_cal's search on the real-number model of the corner picks the band,
and then the transistor loop with aucuba_cal co-simulated in Icarus
settles, locks for aucuba_cal's LOCK cycles, opens and transmits 1000 cycles
at bit 0. The FSK step is read with VCTRL held at the loop's locked level, from
two runs of the VCO and prescaler on the locked band, one at each FSK level.

LOOP_MAX_STEP (s) and LOOP_RELTOL override the maximum time step and reltol, for the
runs at half of each.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from freq import RecordError, first_crossing, mean_level, measure, read_record, rising_crossings  # noqa: E402
from phase import lock_figures, phase_errors  # noqa: E402
from ripple import ripple  # noqa: E402
from cal_timers import cal_timers, fsk_high_tone_level  # noqa: E402
from model_params import (BlockError, band_table, block_runs, block_values, model_lock, vco_levels,  # noqa: E402
                          vmid_level)
from model_sim import ModelError  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RUN = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

F_REF = 76.5625e6
T_REF = 1 / F_REF
F_TARGET = 32 * F_REF
VMID = 0.8

MAX_STEP = float(os.environ.get("LOOP_MAX_STEP", "6e-12"))
RELTOL = float(os.environ.get("LOOP_RELTOL", "1e-4"))
WORKERS = 6

# the product's timers, in REF cycles: two synchroniser flops and IDLE, SETTLE,
# the one-cycle SEARCH under BAND_OVR, LOCK and the four OPEN steps
T_RESET = 20e-9
REF_DELAY = 2e-9
TIMERS = cal_timers()
FSK_HIGH_TONE_LEVEL = fsk_high_tone_level()
SYNC_CYCLES = 3
SETTLE_CYCLES = TIMERS["SETTLE_CYCLES"] + 1
LOCK_CYCLES = TIMERS["LOCK_CYCLES"]
OPEN_CYCLES = 3 * TIMERS["STEP_CYCLES"] + TIMERS["RELEASE_CYCLES"]
WINDOW = 420e-9
GUARD = 30e-9
RIPPLE_WINDOW = 40e-9

def fail(message):
    print(f"{os.path.basename(sys.argv[0])}: {message}", file=sys.stderr)
    sys.exit(1)


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi {PDK}/libs.tech/ngspice/osdi/{name}.osdi\n")


def ngspice(folder, deck_name, text):
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck_name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode} in {folder}/{deck_name}")
    for line in log.splitlines():
        if (line.lower().startswith("error") or "Timestep too small" in line or "aborted" in line
                or "Unable to open" in line):
            fail(f"ngspice: {line.strip()} ({folder}/{deck_name})")
    return log


def includes():
    return (f".include {HEADER}\n"
            f".include {NETLIST}\n"
            f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
            f".include {ROOT}/benches/fixtures.spice\n"
            f".include {ROOT}/cells/aucuba_analog.spice\n")


# IDLE: RST_N low holds every control low; REF keeps running

IDLE_STEP = 50e-12
IDLE_STOP = 1e-6
IDLE_FROM = 0.5e-6


# aucuba_analog's control pins in port order
ANALOG_CONTROLS = ["vco_en", "b0", "b1", "b2", "b3", "fsk", "preset", "cp_en", "loop_en", "lbuf_en", "div_en",
                   "div_run"]


def macro(controls):
    return (includes()
            + "xsupply vdd vddv 0 supply_split\n"
            "xantenna la_p la_n 0 loop_antenna\n"
            "xbias ibias vdd ibias_source\n"
            f"xref ref 0 ref_clock delay={REF_DELAY}\n"
            "xana la_p la_n ibias ref " + " ".join(controls) + " div presc vdd vddv 0 aucuba_analog\n")


def idle_deck():
    return ("aucuba-loop macro in IDLE\n"
            + macro(["low"] * len(ANALOG_CONTROLS))
            + "vlow low 0 dc 0\n"
            # with every block off the slow operating point does not converge without the shunts
            ".option rshunt=1e12\n"
            f".tran {IDLE_STEP} {IDLE_STOP} 0 {IDLE_STEP}\n"
            ".save i(v.xsupply.vsup)\n"
            ".control\nrun\n"
            "wrdata supply.txt -i(v.xsupply.vsup)\n"
            "quit\n.endc\n.end\n")


def idle_current():
    folder = os.path.join(RUN, "idle")
    ngspice(folder, "idle.sp", idle_deck())
    return average(os.path.join(folder, "supply.txt"), IDLE_FROM, IDLE_STOP)


# loop run

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def loop_deck(band, t_txd_low, t_stop):
    edge = 100e-12
    txd = pwl([(0, VDD), (t_txd_low, VDD), (t_txd_low + edge, 0)])
    rst = pwl([(0, 0), (T_RESET, 0), (T_RESET + edge, VDD)])
    band_bits = "".join(f"vovr{i} ovr{i} 0 dc {VDD if band >> i & 1 else 0}\n" for i in range(4))
    # vector order of aucuba_cal_cosim, most significant bit first
    outputs = ["vco_en", "b3", "b2", "b1", "b0", "preset", "cp_en", "loop_en", "lbuf_en", "div_en", "div_run",
               "fsk", "tx_ready", "cal_fail", "band3", "band2", "band1", "band0"]
    return ("aucuba-loop whole loop at one corner\n"
            + macro([f"{c}_pin" for c in ANALOG_CONTROLS])
            + "\n* logic and its bridges\n"
            f"vrst rst_n 0 {rst}\n"
            f"vtxd txd 0 {txd}\n"
            "vovr band_ovr_en 0 dc {vdd}\n"
            + band_bits
            + "aadc [ref presc div rst_n band_ovr_en ovr3 ovr2 ovr1 ovr0 txd] "
              "[d_ref d_presc d_div d_rst_n d_ovr_en d_ovr3 d_ovr2 d_ovr1 d_ovr0 d_txd] adc\n"
            ".model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)\n"
            "acal [d_ref d_presc d_div d_rst_n d_ovr_en d_ovr3 d_ovr2 d_ovr1 d_ovr0 d_txd] ["
            + " ".join(f"d_{c}" for c in outputs) + "] cal\n"
            f".model cal d_cosim simulation=\"ivlng\" delay=10p sim_args=[\"{ROOT}/build/rtl/aucuba_cal.vvp\"]\n"
            "adac [" + " ".join(f"d_{c}" for c in outputs) + "] [" + " ".join(outputs) + "] dac\n"
            ".model dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)\n"
            + "".join(f"rsrc_{c} {c} {c}_pin 1k\n" for c in ANALOG_CONTROLS)
            + f".ic v(xana.vctrl)={VMID} v(la_p)=0.9 v(la_n)=0.3\n"
            # the varactors carry milliamps of tank current into VCTRL, so reltol sets a numerical
            # slope on the held VCTRL; reltol and the step are each chosen against a run at half
            # of them (doc/design-notes.md, loop bench)
            # the 1 Tohm shunts (0.8 pA on VCTRL) let the slow operating point converge
            # XSPICE devices cut trtol to 1, which with a tight reltol tripled the timepoints
            f".option klu reltol={RELTOL} rshunt=1e12 xtrtol=7\n"
            f".tran {MAX_STEP} {t_stop} 0 {MAX_STEP}\n"
            ".save v(la_p) v(la_n) v(xana.ref_buf) v(xana.div_out) v(xana.vctrl) v(xana.cp_en_buf) v(tx_ready) "
            "v(xana.loop_en_buf) v(fsk) v(cal_fail) i(v.xsupply.vsup) v(vdd) v(vddv) v(xana.cp)\n"
            ".control\nrun\n"
            "wrdata tank.txt v(la_p)-v(la_n)\n"
            "wrdata ref.txt v(xana.ref_buf)\n"
            "wrdata div.txt v(xana.div_out)\n"
            "wrdata vctrl.txt v(xana.vctrl)\n"
            "wrdata cp_en.txt v(xana.cp_en_buf)\n"
            "wrdata loop_en.txt v(xana.loop_en_buf)\n"
            "wrdata tx_ready.txt v(tx_ready)\n"
            "wrdata fsk.txt v(fsk)\n"
            "wrdata cal_fail.txt v(cal_fail)\n"
            "wrdata supply.txt -i(v.xsupply.vsup)\n"
            "wrdata rails.txt v(vdd) v(vddv) v(xana.cp)\n"
            "quit\n.endc\n.end\n")


def crossing(path, level, rising=True, after=None):
    when = first_crossing(*read_record(path), level, rising, after)
    if when is None:
        fail(f"no {'rising' if rising else 'falling'} crossing of {level} V in {os.path.basename(path)}")
    return when


def average(path, start, stop):
    return mean_level(*read_record(path, start, stop))


def main():
    for tool in ("ngspice",):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            fail(f"{tool} is not installed")
    vvp = os.path.join(ROOT, "build/rtl/aucuba_cal.vvp")
    if not os.path.exists(vvp):
        fail(f"{vvp} is missing: run make rtl")

    # the search runs at the level that the pump's preset holds
    try:
        vmid = vmid_level(os.path.join(RUN, "vmid"))
    except (BlockError, RecordError) as error:
        fail(str(error))
    print(f"vmid_v = {vmid:.5f}")

    # the band runs and the model's block runs are independent, each in its own folder
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            blocks = block_runs(pool, os.path.join(RUN, "model"), vmid)
            bands = band_table(pool, RUN, vmid)
            scalars = block_values(blocks, vmid)
    except (BlockError, RecordError) as error:
        fail(str(error))
    for band, freq_hz in enumerate(bands):
        print(f"band{band:02d}_mhz = {freq_hz / 1e6:.3f}")

    # aucuba_cal's search on the model of this corner picks the band the transistors lock on
    try:
        model = model_lock(os.path.join(RUN, "model"), bands, scalars, vmid)
    except (BlockError, ModelError, RecordError) as error:
        fail(str(error))
    band = model["band"]
    print(f"band = {band}")
    print(f"kvco_mhz_v = {model['kvco_hz_v'] / 1e6:.2f}")
    print(f"model_vctrl_v = {model['vctrl_v']:.5f}")

    # timing of the run, from the logic's fixed cycle counts
    t_open = T_RESET + T_REF * (SYNC_CYCLES + SETTLE_CYCLES + LOCK_CYCLES)
    t_ready_expected = t_open + T_REF * (OPEN_CYCLES + 1)
    t_txd_low = t_open
    t_window = t_ready_expected + GUARD
    t_stop = t_window + WINDOW

    # the IDLE run needs no band, so it goes beside the loop run rather than before it
    folder = os.path.join(RUN, "loop")
    with ThreadPoolExecutor(1) as pool:
        idle = pool.submit(idle_current)
        ngspice(folder, "loop.sp", loop_deck(band, t_txd_low, t_stop))
        try:
            idle_ua = idle.result() * 1e6
        except RecordError as error:
            fail(str(error))

    def record(name):
        return os.path.join(folder, name)

    level = VDD / 2
    try:
        t_close = crossing(record("cp_en.txt"), level, rising=True)
        t_cp_off = crossing(record("cp_en.txt"), level, rising=False, after=t_close)
        t_ready = crossing(record("tx_ready.txt"), level, rising=True)
        if t_ready > t_ready_expected:
            fail(f"TX_READY rose at {t_ready * 1e9:.1f} ns, after the bit-0 window's start")

        ref = rising_crossings(*read_record(record("ref.txt")), level)
        div = rising_crossings(*read_record(record("div.txt")), level)
        phase_err, lock_time = lock_figures(phase_errors(ref, div, T_REF), t_close, t_cp_off)

        locked = measure(record("tank.txt"), t_cp_off - WINDOW - 5e-9, t_cp_off - 5e-9, correct=True)
        bit0 = measure(record("tank.txt"), t_window, t_window + WINDOW, correct=True)

        vctrl_lock = average(record("vctrl.txt"), t_cp_off - 10 * T_REF, t_cp_off)
        vctrl_open = average(record("vctrl.txt"), t_stop - 10 * T_REF, t_stop)
        # the bias source hangs on the chip's VDD, so the supply current already holds IBIAS
        itx_ma = average(record("supply.txt"), t_window, t_window + WINDOW) * 1e3
        fsk_window = read_record(record("fsk.txt"), t_window, t_window + WINDOW)[1]
        fsk_settle = read_record(record("fsk.txt"), t_close, t_ready - 1e-9)[1]

        # VCTRL's ripple at twice the carrier, just before the switch opens and just after TX_READY
        t_loop_off = crossing(record("loop_en.txt"), level, rising=False, after=t_close)
        ripple_before = ripple(record("vctrl.txt"), 2 * locked["raw_freq_hz"], t_loop_off - RIPPLE_WINDOW, t_loop_off)
        ripple_after = ripple(record("vctrl.txt"), 2 * bit0["raw_freq_hz"], t_ready, t_ready + RIPPLE_WINDOW)
    except RecordError as error:
        fail(str(error))

    # the loop pulls the simulated tank, step error and all, onto the target, so the
    # carrier is the open record's raw frequency; the shift between the two records'
    # step corrections is printed, not added, since a half-step run does not bear it out
    step_shift = bit0["trap_correction_hz"] - locked["trap_correction_hz"]
    offset = bit0["raw_freq_hz"] - F_TARGET

    # both tones with VCTRL held at the locked level, as the FSK row states it; a second
    # tone in the loop run itself would add 455 ns to CI's longest run
    try:
        with ThreadPoolExecutor(2) as pool:
            tones = {level: pool.submit(vco_levels, os.path.join(RUN, f"fsk{level}"), band, [vctrl_lock], level)
                     for level in (0, 1)}
            tone_hz = {level: run.result()[0] for level, run in tones.items()}
    except (BlockError, RecordError) as error:
        fail(str(error))
    fsk_bit0 = VDD * (1 - FSK_HIGH_TONE_LEVEL)
    fsk = tone_hz[FSK_HIGH_TONE_LEVEL] - tone_hz[1 - FSK_HIGH_TONE_LEVEL]

    print(f"idle_ua = {idle_ua:.3f}")
    print(f"t_close_us = {t_close * 1e6:.4f}")
    print(f"t_ready_us = {t_ready * 1e6:.4f}")
    print(f"phase_err_ps = {phase_err * 1e12:.2f}")
    if lock_time is None:
        print("loop: no 10 successive reference cycles under 50 ps before the loop opened", file=sys.stderr)
    else:
        print(f"t_lock_us = {lock_time * 1e6:.4f}")
    print(f"vctrl_v = {vctrl_lock:.5f}")
    print(f"agree_mv = {abs(model['vctrl_v'] - vctrl_lock) * 1e3:.2f}")
    print(f"vctrl_drift_mv = {(vctrl_open - vctrl_lock) * 1e3:.3f}")
    print(f"vctrl_ripple_before_mv = {ripple_before * 1e3:.3f}")
    print(f"vctrl_ripple_after_mv = {ripple_after * 1e3:.3f}")
    print(f"locked_offset_khz = {(locked['raw_freq_hz'] - F_TARGET) / 1e3:.2f}")
    print(f"step_shift_khz = {step_shift / 1e3:.2f}")
    print(f"carrier_offset_khz = {offset / 1e3:.2f}")
    print(f"carrier_err_khz = {abs(offset) / 1e3:.2f}")
    print(f"fsk_khz = {fsk / 1e3:.2f}")
    print(f"fsk_held = {int(all(abs(v - fsk_bit0) < 0.1 * VDD for v in fsk_settle + fsk_window))}")
    print(f"itx_ma = {itx_ma:.4f}")
    print(f"max_step_ps = {MAX_STEP * 1e12:.2f}")
    print(f"reltol = {RELTOL:g}")
    children = os.times()
    print(f"cpu_min = {(children.children_user + children.children_system) / 60:.2f}")


if __name__ == "__main__":
    main()
