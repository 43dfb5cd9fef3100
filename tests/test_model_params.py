import math

import pytest

from freq import RecordError
from model_params import (LEVEL_FLOOR, RANGE_RAMP, RANGE_SETTLE, BlockError, deck, filter_devices, flat_rows,
                          hold_figures, level_windows, locked_rows, pump_figures, range_ends, reset_pulse,
                          searched_band, si, slope_and_curvature, step_agreement, value_at, vco_levels)
from model_sim import ModelError

LPF = """** sch_path: cells/lpf.sch
.subckt lpf VCTRL VSS
*.iopin VCTRL
XR1 VCTRL zero VSS rppd w=1u l=22.94u m=1 b=0
XC1 zero VSS cap_cmim w=148.3u l=148.3u m=1
XC2 VCTRL VSS cap_cmim w=18.3u l=18.3u m=1
Cwire_VCTRL VCTRL VSS 20f m=1
.ends lpf
"""


def test_slope_and_curvature_of_a_parabola():
    def freq(v):
        dv = v - 0.8
        return 2450e6 - 260e6 * dv + 150e6 * dv * dv / 2

    kvco, curvature = slope_and_curvature(freq(0.74), freq(0.8), freq(0.86), 0.06)
    assert kvco == pytest.approx(-260e6, rel=1e-9)
    assert curvature == pytest.approx(150e6, rel=1e-6)


def test_slope_and_curvature_reject_a_bad_offset():
    with pytest.raises(ValueError):
        slope_and_curvature(1, 2, 3, 0)


def test_level_windows():
    windows = level_windows(3, 20e-9, 80e-9, 30e-9)
    assert [edge for window in windows for edge in window] == pytest.approx(
        [20e-9, 100e-9, 130e-9, 210e-9, 240e-9, 320e-9])


def sine_record(path, frequency, start, stop, step=10e-12):
    with open(path, "w") as handle:
        for i in range(int(stop / step) + 1):
            t = i * step
            handle.write(f"{t:.15e} {0.4 * math.sin(2 * math.pi * frequency * t + 0.3):.12e}\n")


@pytest.mark.parametrize("frequency, enough", [(LEVEL_FLOOR, True), (0.99 * LEVEL_FLOOR, False)])
def test_level_record_holds_1000_cycles_down_to_its_floor(tmp_path, monkeypatch, frequency, enough):
    def fake_ngspice(folder, name, params):
        assert params["tstep"] == pytest.approx(7e-12)
        sine_record(tmp_path / "tank.txt", frequency, 0, params["tstop"])

    monkeypatch.setattr("model_params.ngspice", fake_ngspice)
    if enough:
        measured, = vco_levels(str(tmp_path), 7, [0.8], step=7e-12)
        # the correction adds back (w h)^2/12 of the 10 ps samples
        assert measured == pytest.approx(frequency * (1 + (2 * math.pi * frequency * 10e-12) ** 2 / 12), rel=1e-6)
    else:
        with pytest.raises(RecordError):
            vco_levels(str(tmp_path), 7, [0.8], step=7e-12)


def test_vco_deck_takes_its_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    assert ".param tstep=7e-12" in deck("model_vco.sp", {"tstep": 7e-12}).splitlines()


def test_step_agreement():
    fine = [2467.0e6, 2452.0e6, 2437.5e6]
    coarse = [fine[0] + 0.20e6, fine[1] + 0.25e6, fine[2] + 0.10e6]
    agreement = step_agreement(coarse, fine)
    assert agreement["freq_hz"] == pytest.approx(0.25e6)
    assert agreement["kvco_hz_v"] == pytest.approx([-246.66667e6, -245.83333e6])
    assert agreement["kvco"] == pytest.approx(0.83333 / 245.83333, rel=1e-4)


def test_step_agreement_needs_three_levels():
    with pytest.raises(BlockError):
        step_agreement([1, 2], [1, 2, 3])


def pump_record(up, down):
    times = [i * 1e-9 for i in range(851)]
    values = [up if 100e-9 < t <= 400e-9 else -down if 500e-9 < t <= 800e-9 else 0.0 for t in times]
    return times, values


def test_pump_currents():
    source, sink = pump_figures(*pump_record(400e-6, 380e-6))
    assert source == pytest.approx(400e-6)
    assert sink == pytest.approx(380e-6)


def test_pump_with_swapped_sign_fails():
    with pytest.raises(BlockError):
        pump_figures(*pump_record(-400e-6, -380e-6))


def test_truncated_pump_record_fails():
    times, values = pump_record(400e-6, 380e-6)
    with pytest.raises(BlockError):
        pump_figures(times[:600], values[:600])


def hold_record(leak, capacitance, ramp=10e-3):
    times = [i * 100e-9 for i in range(301)]
    values = [leak if t <= 20e-6 else leak - capacitance * ramp / 10e-6 for t in times]
    return times, values


def test_hold_leakage_and_capacitance():
    leak, capacitance = hold_figures(*hold_record(-2.5e-12, 36e-12))
    assert leak == pytest.approx(-2.5e-12)
    assert capacitance == pytest.approx(36e-12)


def test_hold_with_falling_ramp_fails():
    with pytest.raises(BlockError):
        hold_figures(*hold_record(-2.5e-12, -36e-12))


def test_truncated_hold_record_fails():
    times, values = hold_record(-2.5e-12, 36e-12)
    with pytest.raises(BlockError):
        hold_figures(times[:250], values[:250])


@pytest.mark.parametrize("text, value", [("22.94u", 22.94e-6), ("20f", 20e-15), ("1meg", 1e6), ("3.3e-12", 3.3e-12),
                                         ("148.3U", 148.3e-6)])
def test_si(text, value):
    assert si(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "2x", "1..2u"])
def test_garbled_value_fails(text):
    with pytest.raises(BlockError):
        si(text)


def test_filter_devices():
    devices = filter_devices(LPF)
    assert devices["r1"] == pytest.approx((1e-6, 22.94e-6))
    assert devices["c1"] == pytest.approx((148.3e-6, 148.3e-6))
    assert devices["c2"] == pytest.approx((18.3e-6, 18.3e-6))
    assert devices["wire"] == pytest.approx(20e-15)


BROKEN_LPF = {
    "no_subcircuit": LPF.replace(".subckt lpf", ".subckt other"),
    "no_ends": LPF.replace(".ends lpf\n", ""),
    "no_c1": LPF.replace("XC1 zero VSS cap_cmim w=148.3u l=148.3u m=1\n", ""),
    "c1_on_vctrl": LPF.replace("XC1 zero VSS", "XC1 VCTRL VSS"),
    "extra_device": LPF.replace(".ends", "XM1 zero VCTRL VSS VSS sg13_lv_nmos w=1u l=1u\n.ends"),
    "garbled_size": LPF.replace("l=22.94u", "l=22.9.4u"),
}


@pytest.mark.parametrize("name", sorted(BROKEN_LPF))
def test_broken_filter_netlist_fails(name):
    with pytest.raises(BlockError):
        filter_devices(BROKEN_LPF[name])


def log_line(preset, band):
    return (0.0, {"preset": preset, "b": band})


def test_searched_band():
    log = [log_line("0", "0000"), log_line("1", "1000"), log_line("1", "0100"), log_line("1", "0110"),
           log_line("0", "0110"), log_line("0", "0111")]
    assert searched_band(log) == 6


def test_locked_rows_carry_the_slope_of_their_band_alone():
    table = [2600e6 - 25e6 * band for band in range(16)]
    rows = locked_rows(table, 6, {"kvco_hz_v": -260e6, "curvature_hz_v2": -190e6})
    assert rows[6] == (2450e6, -260e6, -190e6)
    assert all(rows[band] == (table[band], 0.0, 0.0) for band in range(16) if band != 6)


def test_short_band_table_fails():
    with pytest.raises(BlockError):
        flat_rows([2450e6] * 15)


def test_unfinished_search_fails():
    with pytest.raises(ModelError):
        searched_band([log_line("0", "0000"), log_line("1", "1000")])


def test_deck_sets_its_parameters(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = deck("model_pump.sp", {"vctrl": 0.7})
    lines = text.splitlines()
    assert lines[0].startswith("pump")
    assert ".include /corner/header.spice" in lines
    assert ".param vctrl=0.7" in lines
    assert ".param vctrl=0.8" not in lines


def test_deck_with_unknown_parameter_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(BlockError):
        deck("model_pump.sp", {"vcp": 0.7})


# pump range

def range_record(source, sink, high_knee=1.0, low_knee=0.3, vmid=0.8, vdd=1.2, step=1e-9):
    """Source flat up to high_knee, then falling to zero at VDD; sink flat down to low_knee, then to zero at 0 V."""
    t1 = RANGE_SETTLE + RANGE_RAMP
    t2 = t1 + RANGE_SETTLE
    times, volts, amps = [], [], []
    for i in range(int((t2 + RANGE_RAMP) / step) + 1):
        t = i * step
        if t <= RANGE_SETTLE:
            v, i_out = vmid, source
        elif t <= t1:
            v = vmid + (vdd - vmid) * (t - RANGE_SETTLE) / RANGE_RAMP
            i_out = source * min(1.0, (vdd - v) / (vdd - high_knee))
        elif t <= t2:
            v, i_out = vmid, -sink
        else:
            v = vmid * (1 - (t - t2) / RANGE_RAMP)
            i_out = -sink * min(1.0, v / low_knee)
        times.append(t)
        volts.append(v)
        amps.append(i_out)
    return (times, amps), (times, volts)


def test_range_ends():
    low, high = range_ends(*range_record(390e-6, 385e-6))
    # 90 % of the current is left a tenth of the way from each knee to its rail
    assert high == pytest.approx(1.02, abs=1e-3)
    assert low == pytest.approx(0.27, abs=1e-3)


def test_range_of_a_swapped_pump_fails():
    (times, amps), voltage = range_record(390e-6, 385e-6)
    with pytest.raises(BlockError):
        range_ends((times, [-value for value in amps]), voltage)


def test_range_of_a_pump_that_never_falls_fails():
    (times, amps), voltage = range_record(390e-6, 385e-6)
    flat = [390e-6 if t <= RANGE_SETTLE + RANGE_RAMP else -385e-6 for t in times]
    with pytest.raises(BlockError):
        range_ends((times, flat), voltage)


@pytest.mark.parametrize("keep", [0.4, 0.7, 0.95])
def test_truncated_range_record_fails(keep):
    (times, amps), (_, volts) = range_record(390e-6, 385e-6)
    cut = int(len(times) * keep)
    with pytest.raises(BlockError):
        range_ends((times[:cut], amps[:cut]), (times[:cut], volts[:cut]))


def test_value_at():
    assert value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    with pytest.raises(BlockError):
        value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 2.5)


# pfd reset pulse

def pulse_record(rises, widths, edge=20e-12, stop=60e-9, step=5e-12, high=0.6):
    """A record about 0 V that steps to high for each pulse, with linear edges."""
    times, values = [], []
    for i in range(int(stop / step) + 1):
        t = i * step
        value = -high
        for rise, width in zip(rises, widths):
            if rise - edge / 2 <= t <= rise + width + edge / 2:
                up = min(1.0, (t - rise + edge / 2) / edge, (rise + width + edge / 2 - t) / edge)
                value = -high + 2 * high * up
        times.append(t)
        values.append(value)
    return times, values


PERIOD = 1 / 76.5625e6


def test_reset_pulse():
    rises = [2e-9 + k * PERIOD for k in range(4)]
    up = pulse_record(rises, [200e-12] * 4)
    down = pulse_record([rise + 120e-12 for rise in rises], [130e-12] * 4)
    # DN rises 120 ps after UP, and UP falls 80 ps later
    assert reset_pulse(up, down, PERIOD, 2) == pytest.approx(80e-12, abs=0.5e-12)
    assert reset_pulse(down, up, PERIOD, 2) == pytest.approx(80e-12, abs=0.5e-12)


def test_reset_pulse_with_a_missing_partner_fails():
    rises = [2e-9 + k * PERIOD for k in range(4)]
    up = pulse_record(rises, [200e-12] * 4)
    down = pulse_record([rise + 120e-12 for rise in rises[:2] + rises[3:]], [130e-12] * 3)
    with pytest.raises(BlockError):
        reset_pulse(up, down, PERIOD, 2)


def test_reset_pulse_of_a_truncated_record_fails():
    rises = [2e-9 + k * PERIOD for k in range(4)]
    up = pulse_record(rises, [200e-12] * 4, stop=20e-9)
    down = pulse_record(rises, [200e-12] * 4, stop=20e-9)
    with pytest.raises(BlockError):
        reset_pulse(up, down, PERIOD, 2)
