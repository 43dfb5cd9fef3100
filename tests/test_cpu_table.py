import os
import subprocess

import pytest

from conftest import ROOT

TABLE = os.path.join(ROOT, "tools", "cpu", "table.awk")


def table(lines):
    return subprocess.run(["awk", "-f", TABLE], input="".join(lines), capture_output=True, text=True)


def record(path, user, system):
    return f"{path}\t{user} {system}\n"


def rows(output):
    return {line.split()[0]: line.split()[1:] for line in output.splitlines()[1:]}


def test_known_minutes_by_bench_and_corner():
    lines = [
        record("build/signoff/aucuba/spec/loop/tt/band00/ngspice.cpu", "1m30.000s", "0m30.000s"),
        record("build/signoff/aucuba/spec/loop/tt/loop/ngspice.cpu", "60m0.000s", "0m0.000s"),
        record("build/signoff/aucuba/spec/pump/slow_vcp_0.7_sample_1/ngspice.cpu", "0m6.000s", "0m0.000s"),
        record("build/signoff/cp/spec/pump/fast_vcp_0.9_sample_2/ngspice.cpu", "0m0.000s", "0m12.000s"),
        record("build/signoff/gating/spec/gating/fast/gating/ngspice.cpu", "3m0.000s", "0m0.000s"),
    ]
    for order in (lines, lines[::-1]):
        result = table(order)
        assert result.returncode == 0, result.stderr
        found = rows(result.stdout)
        assert found["loop"] == ["62.00", "-", "-", "62.00"]
        assert found["pump"] == ["-", "0.10", "-", "0.10"]
        assert found["cp/pump"] == ["-", "-", "0.20", "0.20"]
        assert found["gating"] == ["-", "-", "3.00", "3.00"]


@pytest.mark.parametrize("line", [
    record("build/signoff/aucuba/spec/loop/tt/ngspice.cpu", "1.5", "0m0.000s"),
    "build/signoff/aucuba/spec/loop/tt/ngspice.cpu\n",
    record("build/signoff/aucuba/loop/tt/ngspice.cpu", "0m1.000s", "0m0.000s"),
    record("build/signoff/aucuba/spec/loop/hot/ngspice.cpu", "0m1.000s", "0m0.000s"),
])
def test_garbled_record_fails(line):
    assert table([line]).returncode != 0


def test_no_records_fails():
    assert table([]).returncode != 0
