import os
import shutil
import subprocess

import numpy as np
import pytest

from cal_timers import cal_timers
from conftest import ROOT

DECK = os.path.join("tests", "cases", "cal_cosim.spice")
RECORD = os.path.join(ROOT, "build", "rtl", "cal_cosim.txt")
VDD = 1.2
PERIOD = 1 / 76.5625e6
TIMERS = cal_timers()
SETTLE_CYCLES = TIMERS["SETTLE_CYCLES"]
LOCK_CYCLES = TIMERS["LOCK_CYCLES"]
STEP_CYCLES = TIMERS["STEP_CYCLES"]
RELEASE_CYCLES = TIMERS["RELEASE_CYCLES"]
# windows of 64, 64, 64, 128, 256 and 256 REF cycles, each with 16 of setup and read
SEARCH_CYCLES = 928
BAND_OVR = 0b1010
BIT0_LEVEL = 1
RESTART = 3.8e-6
TXD_LOW = (3.4e-6, 3.45e-6)

# dac_bridge edges are 100 ps, so a falling-edge output crosses mid-rail 50 ps after REF
EDGE_TOLERANCE = 0.3e-9


@pytest.fixture(scope="module")
def record():
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} not found"

    subprocess.run(["make", "rtl"], cwd=ROOT, check=True, capture_output=True)
    if os.path.exists(RECORD):
        os.remove(RECORD)
    run = subprocess.run(["ngspice", "-b", DECK], cwd=ROOT, capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    for trouble in ("mismatched", "Unable to open", "rror"):
        assert trouble not in log, trouble
    assert os.path.exists(RECORD), "ngspice wrote no record"

    with open(RECORD) as handle:
        names = [name[2:-1] for name in handle.readline().split()[1:]]
    data = np.loadtxt(RECORD, skiprows=1)
    waves = {name: data[:, k + 1] for k, name in enumerate(names)}
    waves["time"] = data[:, 0]
    return waves


def crossings(waves, name, rising):
    time, value = waves["time"], waves[name] - VDD / 2
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def level(waves, name, when):
    return int(np.interp(when, waves["time"], waves[name]) > VDD / 2)


def first(times, after=0.0):
    later = times[times > after]
    assert later.size, "edge missing"
    return later[0]


def test_state_order_and_open_steps(record):
    vco_on = first(crossings(record, "vco_en", True))
    lock = first(crossings(record, "preset", False))
    cp_on = first(crossings(record, "cp_en", True))
    cp_off = first(crossings(record, "cp_en", False))
    loop_off = first(crossings(record, "loop_en", False))
    lbuf_on = first(crossings(record, "lbuf_en", True))
    div_off = first(crossings(record, "div_en", False))
    run_off = first(crossings(record, "div_run", False))
    ready = first(crossings(record, "tx_ready", True))

    # settle plus the one-cycle search under override
    assert abs((lock - vco_on) / PERIOD - (SETTLE_CYCLES + 1)) < 0.05
    assert abs(cp_on - lock) < 1e-12
    assert abs((cp_off - cp_on) / PERIOD - LOCK_CYCLES) < 0.05

    steps = np.diff([cp_off, loop_off, lbuf_on, div_off, ready]) / PERIOD
    expected = [STEP_CYCLES, RELEASE_CYCLES, STEP_CYCLES, STEP_CYCLES]
    assert np.all(np.abs(steps - expected) < 0.05), steps
    assert abs(run_off - div_off) < 1e-12

    band = sum(level(record, f"b{k}", (cp_on + cp_off) / 2) << k for k in range(4))
    assert band == BAND_OVR
    assert level(record, "loop_en", (vco_on + lock) / 2) == 1
    assert level(record, "div_run", (vco_on + lock) / 2) == 0


@pytest.mark.parametrize("name", ["cp_en", "div_run"])
def test_pump_and_divider_move_on_ref_falling_edges(record, name):
    ref_falls = crossings(record, "ref", False)
    edges = np.concatenate([crossings(record, name, True), crossings(record, name, False)])
    assert edges.size >= 2
    for edge in edges:
        delay = edge - ref_falls[ref_falls <= edge][-1]
        assert 0 < delay < EDGE_TOLERANCE, (name, edge, delay)


def test_fsk_bit0_until_ready_then_follows_txd(record):
    ready = first(crossings(record, "tx_ready", True))
    time = record["time"]
    locking = (time > 25e-9) & (time < ready - 0.2e-9)
    bit0 = VDD if BIT0_LEVEL else 0.0
    assert np.all(np.abs(record["fsk"][locking] - bit0) < 0.05)
    assert np.all(record["txd"][locking] > VDD / 2)

    assert ready < TXD_LOW[0]
    for when in np.linspace(TXD_LOW[0] + 2e-9, TXD_LOW[1] - 2e-9, 5):
        assert level(record, "fsk", when) == BIT0_LEVEL
    for when in (TXD_LOW[0] - 10e-9, TXD_LOW[1] + 10e-9):
        assert level(record, "fsk", when) == 1 - BIT0_LEVEL


def test_ready_until_reset(record):
    ready = first(crossings(record, "tx_ready", True))
    assert level(record, "tx_ready", RESTART - 0.25e-6) == 1
    assert level(record, "cal_fail", RESTART - 0.25e-6) == 0
    for name in ("vco_en", "tx_ready", "lbuf_en"):
        assert level(record, name, RESTART - 0.1e-6) == 0, name
    assert ready < RESTART - 0.25e-6


def test_cal_fail_after_search_without_presc(record):
    fail = first(crossings(record, "cal_fail", True), RESTART)
    settle = first(crossings(record, "vco_en", True), RESTART)
    off = first(crossings(record, "vco_en", False), settle)
    assert abs((fail - settle) / PERIOD - (SETTLE_CYCLES + SEARCH_CYCLES)) < 0.05
    assert abs(off - fail) < 1e-12
    assert level(record, "cp_en", record["time"][-1]) == 0
    assert level(record, "tx_ready", record["time"][-1]) == 0
    assert level(record, "cal_fail", record["time"][-1]) == 1


def test_silent_presc_clears_every_bit_then_brackets_bands_0_and_1(record):
    settle = first(crossings(record, "vco_en", True), RESTART)
    fail = first(crossings(record, "cal_fail", True), RESTART)
    time = record["time"]
    window = (time > settle) & (time < fail - 0.2e-9)
    code = sum((record[f"b{k}"][window] > VDD / 2).astype(int) << k for k in range(4))
    steps = [int(code[0])] + [int(value) for previous, value in zip(code[:-1], code[1:]) if value != previous]
    assert steps == [0b1000, 0b0100, 0b0010, 0b0001, 0b0000, 0b0001]
