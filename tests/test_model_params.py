import pytest

from model_params import (BlockError, deck, filter_devices, hold_figures, level_windows, pump_figures,
                          searched_band, si, slope_and_curvature)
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
