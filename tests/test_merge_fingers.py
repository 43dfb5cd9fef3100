import subprocess
import sys
from pathlib import Path

import pytest

from merge_fingers import NetlistError, merge, value

TOOL = Path(__file__).resolve().parents[1] / "tools" / "merge_fingers.py"

FINGERS = [
    ".subckt cell A B G VDD VSS\n",
    "X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0\n",
    "X2 B G A VSS sg13_lv_nmos ad=3p pd=8u as=0 ps=0 w=5u l=0.13u pre_layout=0\n",
    "X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0\n",
    "C1 A VSS 1.5f\n",
    "X4 A VDD B VDD sg13_lv_pmos ad=1p pd=4u as=0 ps=0 w=5u l=0.13u pre_layout=0\n",
    ".ends cell\n",
]


def fields(line):
    name, drain, gate, source, bulk, model, *rest = line.split()
    return (drain, gate, source, bulk, model), {k: v for k, v in (item.split("=") for item in rest)}


def test_parallel_fingers_sum_with_drain_and_source_kept_apart():
    merged = merge(FINGERS)
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 3
    nets, params = fields(devices[0])
    assert nets == ("A", "G", "B", "VSS", "sg13_lv_nmos")
    assert params["ng"] == "2"
    assert value(params["w"]) == pytest.approx(10e-6)
    # the second finger runs B to A, so its drain junction belongs on the group's source
    assert value(params["ad"]) == pytest.approx(1e-12)
    assert value(params["as"]) == pytest.approx(5e-12)
    assert value(params["pd"]) == pytest.approx(4e-6)
    assert value(params["ps"]) == pytest.approx(14e-6)


def test_other_widths_and_other_lines_stay():
    merged = merge(FINGERS)
    assert "C1 A VSS 1.5f\n" in merged
    _, params = fields([line for line in merged if line.startswith("X3")][0])
    assert params["ng"] == "1" and value(params["w"]) == pytest.approx(2e-6)


def test_zero_area_is_kept_off_the_kit_recount():
    _, params = fields([line for line in merge(FINGERS) if line.startswith("X4")][0])
    assert 0 < value(params["as"]) < 1e-20
    assert value(params["ad"]) == pytest.approx(1e-12)


@pytest.mark.parametrize("line", [
    "X9 A G B VSS sg13_lv_nmos w=5u l=0.13u ng=2\n",
    "X9 A G B VSS sg13_lv_nmos ad=1p l=0.13u\n",
    "X9 A G B VSS sg13_lv_nmos ad=1q w=5u l=0.13u\n",
    "X9 A G B VSS sg13_lv_nmos ad w=5u l=0.13u\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(NetlistError):
        merge([line])


def test_missing_and_truncated_files_fail(tmp_path):
    out = tmp_path / "out.spice"
    missing = subprocess.run([sys.executable, TOOL, tmp_path / "none.spice", out], capture_output=True)
    assert missing.returncode != 0
    truncated = tmp_path / "cut.spice"
    truncated.write_text("X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u\n")
    assert subprocess.run([sys.executable, TOOL, truncated, out], capture_output=True).returncode != 0
    assert not out.exists()


# the dummy on CP as Magic wrote it: CP's whole diffusion on the second terminal of its first finger
SHORTED = [
    "X0 CP UP CP VDD sg13_lv_pmos ad=1.045p pd=5.88u as=56.6258p ps=0.4324m w=5.5u l=0.13u pre_layout=0\n",
    "X25 CP UP CP VDD sg13_lv_pmos ad=1.87p pd=11.68u as=0 ps=0 w=5.5u l=0.13u pre_layout=0\n",
    "X46 CP UP CP VDD sg13_lv_pmos ad=1.045p pd=5.88u as=0 ps=0 w=5.5u l=0.13u pre_layout=0\n",
]


def test_shorted_dummy_takes_its_own_stripes():
    _, params = fields(merge(SHORTED)[0])
    # three 5.5 um fingers: two end stripes of 0.34 um and two inner ones of 0.38 um
    assert value(params["ad"]) + value(params["as"]) == pytest.approx(5.5e-6 * 1.44e-6)
    assert value(params["ad"]) == pytest.approx(value(params["as"]))
    assert value(params["pd"]) + value(params["ps"]) == pytest.approx(2 * 4 * 5.5e-6 + 2 * 1.44e-6)


def test_area_beyond_own_stripes_on_a_signal_net_fails():
    with pytest.raises(NetlistError):
        merge(["X1 A G B VSS sg13_lv_nmos ad=20p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0\n"])
    with pytest.raises(NetlistError):
        merge(["X1 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=90u w=5u l=0.13u pre_layout=0\n"])


def test_area_beyond_own_stripes_on_the_bulk_net_is_dropped():
    _, params = fields(merge(["X1 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=20p ps=90u w=5u l=0.13u pre_layout=0\n"])[0])
    assert value(params["as"]) == pytest.approx(5e-6 * 0.68e-6)
    assert value(params["ps"]) == pytest.approx(2 * 2 * 5e-6 + 2 * 0.68e-6)
    assert value(params["ad"]) == pytest.approx(1e-12)
