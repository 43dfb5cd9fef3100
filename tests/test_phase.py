import subprocess
import sys

import pytest

import phase
from conftest import ROOT
from freq import RecordError

PERIOD = 1 / 76.5625e6


def edges(count, offset=0.0):
    return [k * PERIOD + offset for k in range(count)]


def test_lagging_divider_is_positive():
    errors = phase.phase_errors(edges(20), edges(20, 20e-12), PERIOD)
    assert all(abs(e - 20e-12) < 1e-15 for _, e in errors)
    errors = phase.phase_errors(edges(20, 20e-12), edges(20), PERIOD)
    assert all(abs(e + 20e-12) < 1e-15 for _, e in errors)


@pytest.mark.parametrize("late", [[10e-12, -30e-12], [-30e-12, 10e-12]])
def test_worst_of_unequal_errors_in_both_orders(late):
    errors = [(t, 1e-12) for t in edges(18)] + [(t, e) for t, e in zip(edges(20)[18:], late)]
    worst, _ = phase.lock_figures(errors, -1e-9, 1.0)
    assert abs(worst - 30e-12) < 1e-15


def test_lock_time_counts_ten_quiet_cycles():
    values = [200e-12] * 5 + [60e-12] + [10e-12] * 14
    errors = list(zip(edges(20), values))
    _, lock_time = phase.lock_figures(errors, -1e-12, 1.0)
    assert abs(lock_time - (1e-12 + 15 * PERIOD)) < 1e-15


def test_never_quiet_gives_no_lock_time():
    errors = list(zip(edges(20), [70e-12, -70e-12] * 10))
    worst, lock_time = phase.lock_figures(errors, -1e-12, 1.0)
    assert lock_time is None
    assert abs(worst - 70e-12) < 1e-15


def test_missing_divider_edge_counts_half_a_period():
    div = edges(20)
    del div[15]
    errors = phase.phase_errors(edges(20), div, PERIOD)
    worst, _ = phase.lock_figures(errors, -1e-12, 1.0)
    assert worst == pytest.approx(PERIOD / 2)


def test_too_few_cycles_fail():
    with pytest.raises(RecordError):
        phase.lock_figures(list(zip(edges(9), [0.0] * 9)), -1e-12, 1.0)


def square(path, count, offset):
    with open(path, "w") as handle:
        for k in range(count):
            start = k * PERIOD + offset
            for t, v in ((start, 0.0), (start + 50e-12, 1.2), (start + PERIOD / 2, 1.2), (start + PERIOD / 2 + 50e-12, 0.0)):
                handle.write(f"{t:.15e} {v}\n")


def test_command_line(tmp_path):
    square(tmp_path / "ref.txt", 30, 1e-9)
    square(tmp_path / "div.txt", 30, 1e-9 + 12e-12)
    result = subprocess.run([sys.executable, f"{ROOT}/tools/phase.py", tmp_path / "ref.txt", tmp_path / "div.txt",
                             "--level", "0.6", "--close", "0", "--end", "1"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["phase_err_ps"]) == pytest.approx(12.0, abs=0.01)
    assert float(figures["t_lock_us"]) == pytest.approx((1e-9 + 9 * PERIOD) * 1e6, abs=1e-4)


def test_garbled_record_fails(tmp_path):
    square(tmp_path / "ref.txt", 30, 1e-9)
    (tmp_path / "div.txt").write_text("0 0\nnot a record\n")
    result = subprocess.run([sys.executable, f"{ROOT}/tools/phase.py", tmp_path / "ref.txt", tmp_path / "div.txt",
                             "--level", "0.6", "--close", "0", "--end", "1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
