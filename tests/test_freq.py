import math
import random
import shutil
import subprocess
import sys

import pytest

import freq
from conftest import ROOT

F0 = 2.45e9
TOOL = [sys.executable, f"{ROOT}/tools/freq.py"]


def write_record(path, times, values):
    with open(path, "w") as handle:
        for t, v in zip(times, values):
            handle.write(f" {t:.15e}  {v:.12e} \n")
    return str(path)


def sine(cycles, frequency=F0, seed=1, phase=0.3):
    rng = random.Random(seed)
    span = cycles / frequency
    times, t = [], 0.0
    while t <= span:
        times.append(t)
        t += rng.uniform(1e-12, 5e-12)
    values = [0.6 + 0.4 * math.sin(2 * math.pi * frequency * t + phase) for t in times]
    return times, values


def run_tool(*args):
    return subprocess.run(TOOL + [str(a) for a in args], capture_output=True, text=True)


def test_sine_with_uneven_steps(tmp_path):
    path = write_record(tmp_path / "sine.txt", *sine(1200.3))
    result = run_tool(path)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(lines["freq_hz"]) / F0 - 1) < 1e-6
    assert int(lines["cycles"]) >= 1000


def test_square_wave(tmp_path):
    period, edge = 1 / 153.125e6, 50e-12
    times, values = [], []
    for k in range(1050):
        start = k * period
        for offset, value in ((0, 0.0), (edge, 1.2), (period / 2, 1.2), (period / 2 + edge, 0.0)):
            times.append(start + offset)
            values.append(value)
    result = freq.measure(write_record(tmp_path / "square.txt", times, values))
    assert abs(result["freq_hz"] * period - 1) < 1e-9


def test_factor_of_two_and_swapped_edge():
    times, values = sine(1100, phase=-math.pi / 2)
    crossings = freq.rising_crossings(times, values, 0.6)
    # -cos(wt) rises through its mean at a quarter period and falls at three quarters
    assert abs(crossings[0] * F0 - 0.25) < 1e-4
    assert abs((crossings[1] - crossings[0]) * F0 - 1) < 1e-4
    measured, _, _, _ = freq.frequency(times, values)
    assert abs(measured / F0 - 1) < 1e-6


def test_999_cycles_fail(tmp_path):
    path = write_record(tmp_path / "short.txt", *sine(999.5))
    result = run_tool(path)
    assert result.returncode != 0
    assert "1000" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text", ["", "\n\n", "0 0.1\n1e-12 zz\n", "0 0.1 0.2\n", "0 nan\n1e-12 0.1\n"])
def test_bad_records_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_tool(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_repeated_breakpoint_is_read(tmp_path):
    times, values = sine(1200)
    # ngspice writes a breakpoint twice: same time, same or a new value
    times = times[:500] + [times[499]] + times[500:]
    values = values[:500] + [values[499]] + values[500:]
    result = run_tool(write_record(tmp_path / "twice.txt", times, values))
    assert result.returncode == 0, result.stderr
    assert abs(float(result.stdout.split()[2]) / F0 - 1) < 1e-5


def test_time_going_back_fails(tmp_path):
    times, values = sine(1200)
    times[500], times[501] = times[501], times[500]
    result = run_tool(write_record(tmp_path / "back.txt", times, values))
    assert result.returncode != 0
    assert "goes back" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_tool(tmp_path / "absent.txt")
    assert result.returncode != 0


def test_truncated_record_fails(tmp_path):
    times, values = sine(1200)
    path = tmp_path / "cut.txt"
    write_record(path, times, values)
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + " 1.0e-9")
    assert run_tool(path).returncode != 0


def test_trap_correction_of_uniform_steps():
    step = 4e-12
    times = [k * step for k in range(1000)]
    slowing = freq.trap_correction(times, F0, times[0], times[-1])
    assert abs(slowing / ((2 * math.pi * F0 * step) ** 2 / 12) - 1) < 1e-9


@pytest.mark.parametrize("step", ["2p", "4p"])
def test_ideal_lc_tank_in_ngspice(tmp_path, step):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    inductance, capacitance = 6e-9, 0.70363e-12
    exact = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    deck = tmp_path / "tank.sp"
    deck.write_text(
        "ideal lc tank\n"
        f"l1 a 0 {inductance}\n"
        f"c1 a 0 {capacitance}\n"
        ".ic v(a)=1\n"
        f".tran {step} 450n 0 {step} uic\n"
        ".control\nrun\nwrdata tank.txt v(a)\nquit\n.endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", "tank.sp"], cwd=tmp_path, capture_output=True, check=True)
    raw = freq.measure(str(tmp_path / "tank.txt"))
    corrected = freq.measure(str(tmp_path / "tank.txt"), correct=True)
    # the raw record is slow by (w h)^2/12, 193 kHz at 2 ps and 774 kHz at 4 ps
    assert exact - raw["freq_hz"] > 150e3
    assert abs(corrected["freq_hz"] - exact) < 2e3


def test_first_crossing_in_each_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert freq.first_crossing(times, values, 0.25) == pytest.approx(0.25)
    assert freq.first_crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    assert freq.first_crossing(times, values, 0.25, after=1.0) == pytest.approx(2.25)
    assert freq.first_crossing(times, values, 0.25, rising=False, after=2.0) == pytest.approx(3.75)
    assert freq.first_crossing(times, values, 2.0) is None


def test_mean_level_weights_uneven_steps():
    times = [0.0, 1.0, 4.0]
    values = [0.0, 0.0, 3.0]
    assert freq.mean_level(times, values) == pytest.approx(4.5 / 4)


def tank_with_breakpoints(folder, step):
    # a pulse source on a node of its own forces breakpoints every 13 ns, as REF does in the loop
    inductance, capacitance = 6e-9, 0.70363e-12
    deck = folder / f"tank_{step}.sp"
    deck.write_text(
        "ideal lc tank beside a pulse source\n"
        f"l1 a 0 {inductance}\n"
        f"c1 a 0 {capacitance}\n"
        "vclock b 0 pulse(0 1.2 1n 100p 100p 6.4n 13.06n)\n"
        "rclock b 0 1k\n"
        ".ic v(a)=1\n"
        f".tran {step} 450n 0 {step} uic\n"
        f".control\nrun\nwrdata tank_{step}.txt v(a)\nquit\n.endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, check=True)
    return freq.measure(str(folder / f"tank_{step}.txt"), correct=True)


def test_step_correction_with_forced_breakpoints(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    coarse = tank_with_breakpoints(tmp_path, "5p")
    fine = tank_with_breakpoints(tmp_path, "2.5p")
    # the raw records differ by about 900 kHz, so the correction is what brings them together
    assert coarse["raw_freq_hz"] < fine["raw_freq_hz"] - 500e3
    assert abs(coarse["freq_hz"] - fine["freq_hz"]) < 2e3


def test_interpolate_between_and_past_the_samples():
    times, values = [0.0, 1e-9, 1e-9, 3e-9], [0.0, 2.0, 5.0, 1.0]
    assert freq.interpolate(times, values, 0.5e-9) == pytest.approx(1.0)
    assert freq.interpolate(times, values, 2e-9) == pytest.approx(3.0)
    # at a repeated time the first of its samples, and past the end the last one
    assert freq.interpolate(times, values, 1e-9) == pytest.approx(2.0)
    assert freq.interpolate(times, values, 4e-9) == pytest.approx(1.0)
