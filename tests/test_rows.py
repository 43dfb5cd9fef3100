import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from rows import RowError, faults, parse, units

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "rows.py"
INTERLEAVED = "dummy m7 m7 m8 m8 m7 m7 m1 m1 m7 m7 m8 m8 m7 m7 dummy"


def run(*paths):
    return subprocess.run([sys.executable, TOOL, *paths], capture_output=True, text=True)


def test_known_offsets():
    # seven fingers, so the centre is finger 3
    placed = units("dummy a a c b b dummy".split())
    assert placed == [("a", 2, Fraction(-3, 2)), ("c", 1, 0), ("b", 2, Fraction(3, 2))]
    assert faults("dummy a a c b b dummy".split()) == [
        "a centroid -1.50 fingers from the centre",
        "b centroid +1.50 fingers from the centre",
    ]


def test_interleaved_row_passes(tmp_path):
    script = tmp_path / "mirror.tcl"
    script.write_text("new_cell cp\nset rows(down) {dummy m7 m7 m8 m8 m7 m7 m1\n    m1 m7 m7 m8 m8 m7 m7 dummy}\nflush\n")
    assert parse(script.read_text()) == [("down", INTERLEAVED.split())]
    result = run(script)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["down m7 8 +0.00", "down m8 4 +0.00", "down m1 2 +0.00"]


def test_misordered_row_is_refused():
    result = run(ROOT / "tests" / "cases" / "rows_misordered.tcl")
    assert result.returncode == 1
    assert "rows_misordered.tcl: row pump_down: m1 centroid -6.00" in result.stderr
    assert "m8 centroid +4.00" in result.stderr


def test_missing_end_dummy_is_refused(tmp_path):
    assert faults("dummy m2 m1 m1 m2".split()) == ["last finger is m2, not a dummy"]
    script = tmp_path / "open.tcl"
    script.write_text("set rows(up) {m2 m1 m1 m2 dummy}\n")
    result = run(script)
    assert result.returncode == 1
    assert "row up: first finger is m2" in result.stderr


@pytest.mark.parametrize("text", [
    "set rows(a) {dummy m1 {m2} dummy}\n",
    "set rows(a) {dummy m1 $unit dummy}\n",
    "set rows(a) {dummy [lindex $units 0] dummy}\n",
    "set rows(a) {}\n",
    "set rows(a) {dummy M1 dummy}\n",
    "set rows(a) dummy m1 dummy\n",
    "set rows(a) {dummy m1 dummy}\nset rows(a) {dummy m2 dummy}\n",
])
def test_garbled_declaration_fails(text):
    with pytest.raises(RowError):
        parse(text)


def test_missing_truncated_and_empty_files_fail(tmp_path):
    assert run(tmp_path / "none.tcl").returncode == 1
    truncated = tmp_path / "cut.tcl"
    truncated.write_text("set rows(down) {dummy m7 m7 m1\n    m1 m7")
    result = run(truncated)
    assert result.returncode == 1 and "row down: unclosed brace" in result.stderr
    plain = tmp_path / "plain.tcl"
    plain.write_text("new_cell cp\nflush\n")
    assert run(plain).returncode == 1


def test_layout_rows_pass():
    result = run(ROOT / "layout" / "cp.tcl", ROOT / "layout" / "lbuf.tcl")
    assert result.returncode == 0, result.stderr
