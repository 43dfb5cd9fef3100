import pytest

from cal_timers import cal_timers, fsk_high_tone_level

TEXT = """module aucuba_cal #(
    parameter int SETTLE_CYCLES = 24,
    parameter int LOCK_CYCLES = 104,
    parameter int STEP_CYCLES = 4,
    parameter int RELEASE_CYCLES = 16,
    parameter int LOCK_TIMEOUT_CYCLES = 256
) ();
"""


def test_defaults_read(tmp_path):
    path = tmp_path / "cal.sv"
    path.write_text(TEXT)
    assert cal_timers(str(path)) == {"SETTLE_CYCLES": 24, "LOCK_CYCLES": 104, "STEP_CYCLES": 4,
                                     "RELEASE_CYCLES": 16, "LOCK_TIMEOUT_CYCLES": 256}


def test_product_rtl_has_every_timer():
    timers = cal_timers()
    assert timers["SETTLE_CYCLES"] > 0 and timers["LOCK_CYCLES"] > 0 and timers["STEP_CYCLES"] > 0
    assert timers["RELEASE_CYCLES"] > 0
    assert timers["LOCK_TIMEOUT_CYCLES"] > timers["LOCK_CYCLES"]


@pytest.mark.parametrize("broken", [
    TEXT.replace("    parameter int LOCK_CYCLES = 104,\n", ""),
    TEXT.replace("LOCK_CYCLES = 104", "LOCK_CYCLES = LOCK_DEFAULT"),
    TEXT + "parameter int LOCK_CYCLES = 77,\n",
    TEXT.replace("    parameter int LOCK_TIMEOUT_CYCLES = 256\n", ""),
])
def test_missing_garbled_or_repeated_default_fails(tmp_path, broken):
    path = tmp_path / "cal.sv"
    path.write_text(broken)
    with pytest.raises(ValueError):
        cal_timers(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        cal_timers(str(tmp_path / "none.sv"))


def test_fsk_level_read(tmp_path):
    path = tmp_path / "cal.sv"
    path.write_text("module m #(\n    parameter int LOCK_CYCLES = 104,\n    parameter bit FSK_HIGH_TONE_LEVEL = 1'b1\n) ();\n")
    assert fsk_high_tone_level(str(path)) == 1
    path.write_text(path.read_text().replace("1'b1", "1'b0"))
    assert fsk_high_tone_level(str(path)) == 0


@pytest.mark.parametrize("broken", [
    "module m #(\n    parameter int LOCK_CYCLES = 104\n) ();\n",
    "module m #(\n    parameter bit FSK_HIGH_TONE_LEVEL = HIGH\n) ();\n",
    "module m #(\n    parameter bit FSK_HIGH_TONE_LEVEL = 1'b0,\n    parameter bit FSK_HIGH_TONE_LEVEL = 1'b1\n) ();\n",
])
def test_fsk_level_missing_or_garbled_fails(tmp_path, broken):
    path = tmp_path / "cal.sv"
    path.write_text(broken)
    with pytest.raises(ValueError):
        fsk_high_tone_level(str(path))
