import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from model_sim import ModelError, build, parse, read_params, require, run, write_params

EXAMPLE = os.path.join(ROOT, "tests", "cases", "model_example.par")
UNREACHABLE = os.path.join(ROOT, "tests", "cases", "logic_unreachable_high.par")
DRIVER = os.path.join(ROOT, "benches", "model_run.py")
TARGET_HZ = 2450e6


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return build(str(tmp_path_factory.mktemp("model")))


def test_parse_figures_and_log():
    text = ("out 12.5000 1 1000 1 0 1 0 1 0 1 0 0 1000\n"
            "vctrl_v = 0.805437\nt_ready_us = 14.2020\nnoise line\n")
    figures, log = parse(text)
    assert figures == {"vctrl_v": 0.805437, "t_ready_us": 14.202}
    assert log == [(12.5, {"vco_en": "1", "b": "1000", "preset": "1", "cp_en": "0", "loop_en": "1",
                           "lbuf_en": "0", "div_en": "1", "div_run": "0", "fsk": "1", "tx_ready": "0",
                           "cal_fail": "0", "band": "1000"})]


@pytest.mark.parametrize("text", ["out 12.5 1 1000 1\n", "out x 1 1000 1 0 1 0 1 0 1 0 0 1000\n",
                                  "vctrl_v = 0.8.1\n"])
def test_garbled_output_fails(text):
    with pytest.raises(ModelError):
        parse(text)


def test_missing_figure_fails():
    with pytest.raises(ModelError):
        require({"vctrl_v": 0.8}, ("vctrl_v", "drift_khz"))


def test_params_round_trip(tmp_path):
    scalars, bands = read_params(EXAMPLE)
    path = tmp_path / "copy.par"
    write_params(str(path), scalars, bands)
    assert read_params(str(path)) == (scalars, bands)


def edited(tmp_path, change):
    lines = open(EXAMPLE).read().splitlines()
    path = tmp_path / "edited.par"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


BROKEN = {
    "missing_name": lambda lines: [line for line in lines if not line.startswith("c2_f")],
    "truncated": lambda lines: lines[:-1],
    "garbled_value": lambda lines: [line.replace("leak_a -3e-12", "leak_a pA") for line in lines],
    "unknown_name": lambda lines: lines + ["r2_ohm 1000"],
    "short_band": lambda lines: [line.replace("band 3 2570.15e6 -278e6 150e6", "band 3 2570.15e6") for line in lines],
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_parameter_file_fails_in_the_model(tmp_path, vvp, name):
    with pytest.raises(ModelError):
        run(vvp, edited(tmp_path, BROKEN[name]), 100, 1, 40)


@pytest.mark.parametrize("name", ["truncated", "garbled_value", "short_band"])
def test_broken_parameter_file_fails_in_the_reader(tmp_path, name):
    with pytest.raises(ModelError):
        read_params(edited(tmp_path, BROKEN[name]))


def expected_lock(scalars, bands):
    """Nearest band and the VCTRL that brings it to the target on its quadratic."""
    band = min(bands, key=lambda b: abs(bands[b][0] - TARGET_HZ))
    f0, kvco, curvature = bands[band]
    error = TARGET_HZ - f0
    # root of curvature/2 dv^2 + kvco dv = error nearest error/kvco
    dv = 2 * error / (kvco + math.copysign(math.sqrt(kvco ** 2 + 2 * curvature * error), kvco))
    return band, scalars["vmid_v"] + dv, kvco + curvature * dv


def test_driver_known_answer():
    run_ = subprocess.run([sys.executable, DRIVER, EXAMPLE], capture_output=True, text=True, cwd=ROOT,
                          timeout=120, env={**os.environ, "SIGNOFF_DIR": ""})
    assert run_.returncode == 0, run_.stderr
    figures, _ = parse(run_.stdout)
    assert set(figures) == {"vctrl_v", "t_ready_us", "drift_khz"}

    scalars, bands = read_params(EXAMPLE)
    _, vctrl, slope = expected_lock(scalars, bands)
    assert abs(figures["vctrl_v"] - vctrl) < 1e-3

    # leakage over 500 us on the whole filter, through the locked slope
    drift = scalars["leak_a"] * 500e-6 / (scalars["c1_f"] + scalars["c2_f"]) * slope / 1e3
    assert drift > 0
    assert abs(figures["drift_khz"] - drift) < 0.02 * abs(drift)

    # reset synchroniser, IDLE, SETTLE 24, SEARCH 928, LOCK 104, OPEN 28, half a cycle to the output
    period_us = 1e6 / scalars["ref_hz"]
    cycles = figures["t_ready_us"] / period_us
    assert 2 + 1 + 24 + 928 + 104 + 28 < cycles < 2 + 1 + 24 + 928 + 104 + 28 + 2


def test_leak_sign_sets_drift_sign(tmp_path, vvp):
    params = edited(tmp_path, lambda lines: [line.replace("leak_a -3e-12", "leak_a 6e-12") for line in lines])
    figures, _ = run(vvp, params, 100, 100, 200)
    scalars, bands = read_params(EXAMPLE)
    _, _, slope = expected_lock(scalars, bands)
    drift = 6e-12 * 100e-6 / (scalars["c1_f"] + scalars["c2_f"]) * slope / 1e3
    assert drift < 0
    assert abs(figures["drift_khz"] - drift) < 0.02 * abs(drift)


@pytest.mark.parametrize("shift_hz, band", [(-20e6, 7), (+20e6, 9)])
def test_lock_follows_the_table_both_ways(tmp_path, vvp, shift_hz, band):
    scalars, bands = read_params(EXAMPLE)
    moved = {k: (row[0] + shift_hz, row[1], row[2]) for k, row in bands.items()}
    path = str(tmp_path / "moved.par")
    write_params(path, scalars, moved)
    figures, _ = run(vvp, path, 100, 1, 40)
    expected_band, vctrl, _ = expected_lock(scalars, moved)
    assert expected_band == band
    assert int(figures["band"]) == band
    assert abs(figures["vctrl_v"] - vctrl) < 1e-3


def test_driver_fails_on_cal_fail():
    run_ = subprocess.run([sys.executable, DRIVER, UNREACHABLE], capture_output=True, text=True, cwd=ROOT,
                          timeout=120, env={**os.environ, "SIGNOFF_DIR": ""})
    assert run_.returncode != 0
    assert "CAL_FAIL" in run_.stderr


def test_driver_fails_on_missing_file(tmp_path):
    run_ = subprocess.run([sys.executable, DRIVER, str(tmp_path / "none.par")], capture_output=True,
                          text=True, cwd=ROOT, timeout=60)
    assert run_.returncode != 0
