"""Block runs at one corner that give the real-number model its parameters."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from freq import MIN_CYCLES, RecordError, first_crossing, interpolate, mean_level, measure, read_record, rising_crossings  # noqa: E402
from model_sim import ModelError, build, require, run, write_params  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

F_REF = 76.5625e6
PRESC_RATIO = 4
DIV_RATIO = 8
F_TARGET = PRESC_RATIO * DIV_RATIO * F_REF
VMID = 0.8
OFFSET = 0.06
BANDS = 16

# the band table is taken with FSK low; aucuba_cal holds FSK high while it searches and locks
FSK_TABLE_LEVEL = 0
FSK_LOCK_LEVEL = 1

# VCO levels, each read over MIN_CYCLES periods of a carrier as low as LEVEL_FLOOR after
# the tank or the varactors' 1 kohm return has settled; a lower band fails its record
LEVEL_STEP = 7e-12
LEVEL_FLOOR = 2.1e9
LEVEL_START = 20e-9
LEVEL_RECORD = (MIN_CYCLES + 2) / LEVEL_FLOOR
LEVEL_SETTLE = 30e-9
# the band table at VMID is read over TABLE_CYCLES periods, within 1 kHz of a 1000-period
# read of the same record, since at 1000 its 16 runs put a whole CI run past 120 minutes
TABLE_CYCLES = 300

PUMP_UP = 100e-9
PUMP_DOWN = 500e-9
PUMP_PULSE = 300e-9
PUMP_WINDOW = 100e-9

# the pump's range ends where its current has fallen to RANGE_FRACTION of its value at VMID
RANGE_FRACTION = 0.9
RANGE_SETTLE = 300e-9
RANGE_RAMP = 2e-6

PFD_CYCLES = 6
PFD_SKIP = 2

VMID_TIME = 3e-6

HOLD_TIME = 20e-6
HOLD_RAMP_TIME = 10e-6
HOLD_RAMP = 10e-3

LPF_TEST_VOLTAGE = 0.1
LPF_SLOPE = 1e6
LPF_STOP = 1e-6

MODEL_RELEASE_NS = 100
MODEL_PACKET_US = 500
MODEL_STOP_US = 600
# PRESET falls about 12.6 us after release, at the end of the search
SEARCH_STOP_US = 13


class BlockError(Exception):
    pass


def kit():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2"))
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set") from None


def spiceinit(folder, pdk):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi {pdk}/libs.tech/ngspice/osdi/{name}.osdi\n")


def deck(name, params):
    """A plain deck of benches/ with its .param lines set, behind the corner's models and cells."""
    header, netlist, pdk = kit()
    path = os.path.join(BENCHES, name)
    with open(path) as handle:
        lines = handle.read().splitlines()
    pending = dict(params)
    body = []
    for line in lines[1:]:
        match = re.match(r"\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in pending:
            line = f".param {match.group(1)}={pending.pop(match.group(1))!r}"
        body.append(line)
    if pending:
        raise BlockError(f"{name}: no .param line for {', '.join(sorted(pending))}")
    includes = [header, netlist, f"{pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                os.path.join(BENCHES, "fixtures.spice"), os.path.join(ROOT, "cells", "aucuba_analog.spice")]
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"


def ngspice(folder, name, params):
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, kit()[2])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(deck(name, params))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited {result.returncode} in {folder}/{name}")
    for line in log.splitlines():
        if (line.lower().startswith("error") or "Timestep too small" in line or "aborted" in line
                or "Unable to open" in line):
            raise BlockError(f"ngspice: {line.strip()} ({folder}/{name})")
    return log


def record(folder, name):
    return os.path.join(folder, name)


def window_mean(times, values, start, stop, what):
    """Time average over start to stop, which the record must cover."""
    span = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(span) < 3 or span[-1][0] - span[0][0] < 0.9 * (stop - start):
        raise BlockError(f"the {what} record does not cover {start:.4g} to {stop:.4g} s")
    return mean_level(*zip(*span))


# vco

def level_windows(count, start=LEVEL_START, length=LEVEL_RECORD, settle=LEVEL_SETTLE):
    return [(start + i * (length + settle), start + i * (length + settle) + length) for i in range(count)]


def vco_levels(folder, band, levels, fsk=FSK_TABLE_LEVEL, step=LEVEL_STEP, cycles=MIN_CYCLES):
    """Frequency at each VCTRL level in turn, with the trapezoidal slowing added back."""
    if not 1 <= len(levels) <= 3:
        raise BlockError(f"{len(levels)} VCTRL levels, the deck takes one to three")
    length = (cycles + 2) / LEVEL_FLOOR
    windows = level_windows(len(levels), length=length)
    padded = list(levels) + [levels[-1]] * (3 - len(levels))
    ngspice(folder, "model_vco.sp", {
        "band": band, "fsk": fsk, "vctrl1": padded[0], "vctrl2": padded[1], "vctrl3": padded[2],
        "tstart": LEVEL_START, "trecord": length, "tsettle": LEVEL_SETTLE, "tstop": windows[-1][1],
        "tstep": step})
    return [measure(record(folder, "tank.txt"), start, stop, min_cycles=cycles, correct=True)["freq_hz"]
            for start, stop in windows]


def band_table(pool, folder, vmid, cycles=TABLE_CYCLES):
    """Carrier at vmid on every band, FSK at the table's level, one run each in folder/bandNN."""
    runs = [pool.submit(vco_levels, os.path.join(folder, f"band{band:02d}"), band, [vmid], cycles=cycles)
            for band in range(BANDS)]
    return [run.result()[0] for run in runs]


def band_slope(pool, folder, band, table_hz, vmid):
    """KVCO, curvature and FSK step of one band, from runs at vmid - OFFSET, vmid + OFFSET and
    at vmid with FSK off the table's level, each set against the table's frequency."""
    runs = [pool.submit(vco_levels, os.path.join(folder, name), band, [level], fsk)
            for name, level, fsk in (("low", vmid - OFFSET, FSK_TABLE_LEVEL), ("high", vmid + OFFSET, FSK_TABLE_LEVEL),
                                     ("fsk", vmid, FSK_LOCK_LEVEL))]
    low, high, other = (run.result()[0] for run in runs)
    kvco, curvature = slope_and_curvature(low, table_hz, high)
    return {"kvco_hz_v": kvco, "curvature_hz_v2": curvature, "fsk_step_hz": other - table_hz,
            "low_hz": low, "high_hz": high}


def slope_and_curvature(low_hz, mid_hz, high_hz, offset=OFFSET):
    """df/dV and d2f/dV2 at the middle of three levels spaced by offset."""
    if offset <= 0:
        raise ValueError("offset must be positive")
    return (high_hz - low_hz) / (2 * offset), (high_hz + low_hz - 2 * mid_hz) / offset ** 2


def step_agreement(coarse_hz, fine_hz, offset=OFFSET):
    """Worst frequency difference and relative KVCO difference of two runs over the same three levels."""
    if len(coarse_hz) != 3 or len(fine_hz) != 3:
        raise BlockError(f"{len(coarse_hz)} and {len(fine_hz)} levels, three each needed")
    kvco = [slope_and_curvature(*run, offset)[0] for run in (coarse_hz, fine_hz)]
    return {"freq_hz": max(abs(a - b) for a, b in zip(coarse_hz, fine_hz)), "kvco_hz_v": kvco,
            "kvco": abs(kvco[0] - kvco[1]) / abs(kvco[1])}


# pump

def pump_figures(times, values, up=(PUMP_UP, PUMP_PULSE), down=(PUMP_DOWN, PUMP_PULSE), window=PUMP_WINDOW):
    """Source and sink currents, each over the last window of its pulse, both positive."""
    def mean(start, length):
        return window_mean(times, values, start + length - window, start + length, "pump")

    source = mean(*up)
    sink = -mean(*down)
    if source <= 0 or sink <= 0:
        raise BlockError(f"pump currents of the wrong sign: source {source:.4g} A, sink {sink:.4g} A")
    return source, sink


def pump_currents(folder, vctrl=VMID):
    ngspice(folder, "model_pump.sp", {"vctrl": vctrl, "tup": PUMP_UP, "tdn": PUMP_DOWN, "tpulse": PUMP_PULSE,
                                      "tstop": PUMP_DOWN + PUMP_PULSE + 50e-9})
    return pump_figures(*read_record(record(folder, "pump.txt")))


def value_at(times, values, when):
    """Linear interpolation of a record at one time inside it."""
    if not times[0] <= when <= times[-1]:
        raise BlockError(f"{when:.4g} s lies outside the record, {times[0]:.4g} to {times[-1]:.4g} s")
    return interpolate(times, values, when)


def range_ends(current, voltage, settle=RANGE_SETTLE, ramp=RANGE_RAMP, fraction=RANGE_FRACTION):
    """Lowest and highest VCTRL at which the pump keeps fraction of its current at VMID.

    current and voltage are records of the current into VCTRL and of VCTRL itself while the
    pump sources from VMID up a ramp and then, after stepping back, sinks from VMID down one."""
    stop = 2 * (settle + ramp)
    if min(current[0][-1], voltage[0][-1]) < 0.999 * stop:
        raise BlockError(f"the range records end before {stop:.4g} s")

    def end(start, sign, what):
        reference = sign * window_mean(*current, start - PUMP_WINDOW, start, "range")
        if reference <= 0:
            raise BlockError(f"the pump's {what} current at VMID is {sign * reference:.4g} A, of the wrong sign")
        values = [sign * value for value in current[1]]
        when = first_crossing(current[0], values, fraction * reference, rising=False, after=start)
        if when is None or when > start + ramp:
            raise BlockError(f"the pump's {what} current kept {fraction:.0%} of its value over the whole ramp")
        return value_at(*voltage, when)

    high = end(settle, 1, "source")
    low = end(2 * settle + ramp, -1, "sink")
    if not low < high:
        raise BlockError(f"the pump's range runs from {low:.4g} V down to {high:.4g} V")
    return low, high


def pump_range(folder, vmid=VMID):
    ngspice(folder, "model_range.sp", {"vmid": vmid, "tsettle": RANGE_SETTLE, "tramp": RANGE_RAMP})
    return range_ends(read_record(record(folder, "range_i.txt")), read_record(record(folder, "range_v.txt")))


# pfd

def pulses(times, values, level):
    """Rise and fall of every whole pulse above level."""
    rises = rising_crossings(times, values, level)
    falls = rising_crossings(times, [-value for value in values], -level)
    edges = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            edges.append((rise, later[0]))
    return edges


def reset_pulse(up, down, start, count, level=0.0):
    """Mean time for which UP and DN are both above level, over the first count pulses after start.

    Every UP pulse must overlap exactly one DN pulse, as it does with REF and DIV together."""
    up_pulses = [pulse for pulse in pulses(*up, level) if pulse[0] >= start]
    down_pulses = pulses(*down, level)
    if len(up_pulses) < count:
        raise BlockError(f"{len(up_pulses)} UP pulses after {start:.4g} s, {count} needed")
    widths = []
    for rise, fall in up_pulses[:count]:
        partners = [pulse for pulse in down_pulses if pulse[0] < fall and pulse[1] > rise]
        if len(partners) != 1:
            raise BlockError(f"the UP pulse at {rise:.4g} s overlaps {len(partners)} DN pulses")
        widths.append(min(fall, partners[0][1]) - max(rise, partners[0][0]))
    return sum(widths) / len(widths)


def pfd_reset(folder, vmid=VMID):
    ngspice(folder, "model_pfd.sp", {"vctrl": vmid, "cycles": PFD_CYCLES})
    return reset_pulse(read_record(record(folder, "up.txt")), read_record(record(folder, "dn.txt")),
                       PFD_SKIP / F_REF, PFD_CYCLES - PFD_SKIP - 1)


# preset level

def vmid_level(folder):
    """VCTRL as the pump's preset holds it through the closed switch during the search."""
    ngspice(folder, "model_vmid.sp", {"tstop": VMID_TIME})
    times, values = read_record(record(folder, "vmid.txt"))
    return window_mean(times, values, VMID_TIME / 2, VMID_TIME, "preset")


# hold path

def hold_figures(times, values, hold=HOLD_TIME, ramp_time=HOLD_RAMP_TIME, ramp=HOLD_RAMP):
    """Leakage into VCTRL over the held half and the capacitance that the ramp's second half charges.

    The values are the holding source's current, which is what the hold path pushes into VCTRL."""
    def mean(start, stop):
        return window_mean(times, values, start, stop, "hold")

    leak = mean(hold / 2, hold)
    capacitance = -(mean(hold + ramp_time / 2, hold + ramp_time) - leak) / (ramp / ramp_time)
    if capacitance <= 0:
        raise BlockError(f"the ramp on VCTRL gave a capacitance of {capacitance:.4g} F")
    return leak, capacitance


def hold_path(folder, vctrl=VMID):
    ngspice(folder, "model_hold.sp", {"vctrl": vctrl, "thold": HOLD_TIME, "tramp": HOLD_RAMP_TIME,
                                      "ramp": HOLD_RAMP, "tstop": HOLD_TIME + HOLD_RAMP_TIME})
    return hold_figures(*read_record(record(folder, "hold.txt")))


# loop filter

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def si(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise BlockError(f"not a value: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1)


def filter_devices(netlist_text):
    """R1, C1 and C2 of the lpf subcircuit as (w, l) pairs, and its plain capacitors on VCTRL."""
    lines = netlist_text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+lpf\s", line, re.I)]
    if len(starts) != 1:
        raise BlockError(f"{len(starts)} .subckt lpf in the netlist")
    ports = lines[starts[0]].split()[2:]
    if len(ports) != 2:
        raise BlockError(f"lpf has ports {ports}, expected VCTRL VSS")
    vctrl, vss = (port.lower() for port in ports)

    resistors, plates, wires = [], [], []
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends", line, re.I):
            break
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0].startswith("x") and len(nodes) == 4 and nodes[3] == "rppd":
            resistors.append((nodes[0], nodes[1], si(sizes["w"]), si(sizes["l"])))
        elif fields[0].startswith("x") and len(nodes) == 3 and nodes[2] == "cap_cmim":
            plates.append((nodes[0], nodes[1], si(sizes["w"]), si(sizes["l"])))
        elif fields[0].startswith("c") and len(nodes) == 3:
            if {nodes[0], nodes[1]} != {vctrl, vss}:
                raise BlockError(f"lpf: capacitor off VCTRL: {line.strip()}")
            wires.append(si(nodes[2]))
        else:
            raise BlockError(f"lpf: unexpected device: {line.strip()}")
    else:
        raise BlockError("lpf: no .ends")

    if len(resistors) != 1 or len(plates) != 2:
        raise BlockError(f"lpf: {len(resistors)} rppd and {len(plates)} cap_cmim, expected 1 and 2")
    a, b, r_w, r_l = resistors[0]
    if vctrl not in (a, b):
        raise BlockError("lpf: R1 does not touch VCTRL")
    zero = b if a == vctrl else a
    series = [plate for plate in plates if {plate[0], plate[1]} == {zero, vss}]
    shunt = [plate for plate in plates if {plate[0], plate[1]} == {vctrl, vss}]
    if len(series) != 1 or len(shunt) != 1:
        raise BlockError("lpf: expected C1 from R1 to VSS and C2 from VCTRL to VSS")
    return {"r1": (r_w, r_l), "c1": series[0][2:], "c2": shunt[0][2:], "wire": sum(wires)}


def filter_values(folder):
    """R1, C1 and C2 (its wire load included) of the corner's lpf netlist, each simulated alone."""
    with open(kit()[1]) as handle:
        devices = filter_devices(handle.read())
    ngspice(folder, "model_lpf.sp", {
        "r1_w": devices["r1"][0], "r1_l": devices["r1"][1], "c1_w": devices["c1"][0], "c1_l": devices["c1"][1],
        "c2_w": devices["c2"][0], "c2_l": devices["c2"][1], "vr": LPF_TEST_VOLTAGE, "slope": LPF_SLOPE,
        "tstop": LPF_STOP})

    def late_mean(name):
        return mean_level(*read_record(record(folder, name), LPF_STOP / 2, LPF_STOP))

    r1 = LPF_TEST_VOLTAGE / late_mean("r1.txt")
    c1 = late_mean("c1.txt") / LPF_SLOPE
    c2 = late_mean("c2.txt") / LPF_SLOPE + devices["wire"]
    if min(r1, c1, c2) <= 0:
        raise BlockError(f"lpf: R1 {r1:.4g} ohm, C1 {c1:.4g} F, C2 {c2:.4g} F")
    return r1, c1, c2


# parameter file and model runs

def block_runs(pool, folder, vmid):
    """The pump, pfd, hold path and filter runs at the corner, submitted to pool."""
    return {name: pool.submit(function, os.path.join(folder, name), *args) for name, function, args in (
        ("pump", pump_currents, (vmid,)), ("range", pump_range, (vmid,)), ("pfd", pfd_reset, (vmid,)),
        ("hold", hold_path, (vmid,)), ("lpf", filter_values, ()))}


def block_values(runs, vmid):
    """The model's scalars from block_runs, with no FSK step yet."""
    source, sink = runs["pump"].result()
    cp_min, cp_max = runs["range"].result()
    leak, capacitance = runs["hold"].result()
    r1, c1, _ = runs["lpf"].result()

    # everything on VCTRL but the C1 branch acts as C2 below the varactors' 90 MHz return pole
    return {"ref_hz": F_REF, "presc_ratio": PRESC_RATIO, "div_ratio": DIV_RATIO, "vmid_v": vmid,
            "fsk_table_level": FSK_TABLE_LEVEL, "fsk_step_hz": 0.0, "source_a": source, "sink_a": sink,
            "cp_min_v": cp_min, "cp_max_v": cp_max, "pfd_reset_s": runs["pfd"].result(), "r1_ohm": r1,
            "c1_f": c1, "c2_f": capacitance - c1, "leak_a": leak}


def flat_rows(table_hz):
    if len(table_hz) != BANDS:
        raise BlockError(f"{len(table_hz)} band frequencies instead of {BANDS}")
    return {band: (freq_hz, 0.0, 0.0) for band, freq_hz in enumerate(table_hz)}


def run_model(folder, scalars, bands, band_ovr=None, stop_us=MODEL_STOP_US):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "model.par")
    write_params(path, scalars, bands)
    vvp = build(folder)
    figures, log = run(vvp, path, MODEL_RELEASE_NS, MODEL_PACKET_US, stop_us, band_ovr=band_ovr)
    if "cal_fail" in figures:
        raise ModelError("CAL_FAIL: no band brought the count within range")
    return figures, log


def searched_band(log):
    """The band that B holds when PRESET falls after the search."""
    preset_was = None
    for _, outputs in log:
        if preset_was == "1" and outputs["preset"] == "0":
            return int(outputs["b"], 2)
        preset_was = outputs["preset"]
    raise ModelError("PRESET never fell: the search did not finish")


def search(folder, scalars, table_hz):
    """The band of aucuba_cal's search on the table; the search holds VCTRL at VMID, so it needs no slopes."""
    _, log = run_model(folder, scalars, flat_rows(table_hz), stop_us=SEARCH_STOP_US)
    return searched_band(log)


def searched_slope(folder, scalars, table_hz, vmid):
    """The searched band, its slope runs and the scalars with its FSK step.

    aucuba_cal searches with FSK off the table's level, so the search is run again with
    the step measured on its band, and the slopes are taken again if that moves it."""
    band = search(os.path.join(folder, "search"), scalars, table_hz)
    for _ in range(2):
        with ThreadPoolExecutor(3) as pool:
            slope = band_slope(pool, os.path.join(folder, f"slope_band{band:02d}"), band, table_hz[band], vmid)
        scalars = dict(scalars, fsk_step_hz=slope["fsk_step_hz"])
        again = search(os.path.join(folder, f"search_band{band:02d}"), scalars, table_hz)
        if again == band:
            return band, slope, scalars
        band = again
    raise ModelError(f"the search with the FSK step did not settle on a band, last on {band}")


def locked_rows(table_hz, band, slope):
    rows = flat_rows(table_hz)
    rows[band] = (table_hz[band], slope["kvco_hz_v"], slope["curvature_hz_v2"])
    return rows


# loop bench

def model_lock(folder, table_hz, scalars, vmid=VMID):
    """The model's band and its locked VCTRL, from the band table and block_values at vmid.

    The slopes are measured on the searched band alone, and the locked run overrides the
    band to it, so the other bands' rows carry no slope."""
    band, slope, scalars = searched_slope(folder, scalars, table_hz, vmid)
    figures, _ = run_model(os.path.join(folder, "lock"), scalars, locked_rows(table_hz, band, slope), band_ovr=band)
    vctrl, locked_band = require(figures, ("vctrl_v", "band"))
    if int(locked_band) != band:
        raise ModelError(f"the model locked on band {int(locked_band)}, not on its search's {band}")
    return {"band": band, "vctrl_v": vctrl, **slope}
