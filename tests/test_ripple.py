import math
import random

import pytest

from freq import RecordError
from ripple import amplitude, ripple

F_CARRIER = 2.45e9


def record(components, span=60e-9, seed=3, drift=0.0):
    rng = random.Random(seed)
    times, t = [], 0.0
    while t <= span:
        times.append(t)
        t += rng.uniform(1e-12, 5e-12)
    values = [0.8 + drift * t + sum(a * math.sin(2 * math.pi * f * t + p) for a, f, p in components)
              for t in times]
    return times, values


def write(path, times, values):
    with open(path, "w") as handle:
        for t, v in zip(times, values):
            handle.write(f" {t:.15e}  {v:.12e} \n")
    return str(path)


def test_known_amplitudes_with_uneven_steps():
    times, values = record([(20e-3, 2 * F_CARRIER, 0.4), (5e-3, F_CARRIER, 1.1)], drift=2e4)
    assert amplitude(times, values, 2 * F_CARRIER, 10e-9, 50e-9) == pytest.approx(20e-3, rel=2e-3)
    assert amplitude(times, values, F_CARRIER, 10e-9, 50e-9) == pytest.approx(5e-3, rel=2e-3)


def test_window_of_no_whole_periods_keeps_the_level_out():
    times, values = record([(1e-3, 2 * F_CARRIER, 0.0)])
    # 40.03 ns is not a whole number of periods; 0.8 V over a part period would read several mV
    assert amplitude(times, values, 2 * F_CARRIER, 3.3e-9, 43.33e-9) == pytest.approx(1e-3, rel=5e-3)


def test_file_reads_the_same(tmp_path):
    times, values = record([(12e-3, 2 * F_CARRIER, 0.7)])
    path = write(tmp_path / "vctrl.txt", times, values)
    assert ripple(path, 2 * F_CARRIER, 15e-9, 55e-9) == pytest.approx(12e-3, rel=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        ripple(str(tmp_path / "absent.txt"), 2 * F_CARRIER, 0, 40e-9)


def test_truncated_record_fails(tmp_path):
    times, values = record([(12e-3, 2 * F_CARRIER, 0.7)], span=30e-9)
    path = write(tmp_path / "cut.txt", times, values)
    with pytest.raises(RecordError, match="cover"):
        ripple(path, 2 * F_CARRIER, 5e-9, 45e-9)


def test_garbled_record_fails(tmp_path):
    times, values = record([(12e-3, 2 * F_CARRIER, 0.7)])
    path = tmp_path / "garbled.txt"
    write(path, times, values)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = " 3.0e-08  0.8x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        ripple(str(path), 2 * F_CARRIER, 10e-9, 50e-9)


def test_short_window_fails():
    times, values = record([(12e-3, 2 * F_CARRIER, 0.7)])
    with pytest.raises(RecordError, match="periods"):
        amplitude(times, values, 2 * F_CARRIER, 10e-9, 11e-9)


def test_coarse_steps_fail():
    times = [k * 80e-12 for k in range(1000)]
    values = [0.8] * len(times)
    with pytest.raises(RecordError, match="quarter period"):
        amplitude(times, values, 2 * F_CARRIER, 1e-9, 41e-9)
