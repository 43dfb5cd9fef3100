import subprocess
import sys
from pathlib import Path

import pytest

from couplings import CouplingError, couplings, largest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "couplings.py"

NETLIST = [
    ".subckt cp CP VCTRL VDD VSS\n",
    "X1 CP G VCTRL VSS sg13_lv_nmos w=5u l=0.13u\n",
    "Cw0 VCTRL ngate 0.2f\n",
    "Cw1 pgate_sw VCTRL 4.5e-16\n",
    "Cw2 VCTRL VDD 3f\n",
    "Cw3 CP VCTRL 26.1f\n",
    "Cw4 VCTRL ngate 0.15f\n",
    "Cw5 CP VSS 40f\n",
    ".ends cp\n",
]


def test_known_answer():
    found = couplings(NETLIST, "VCTRL")
    assert found["ngate"] == pytest.approx(0.35e-15)
    assert found["pgate_sw"] == pytest.approx(0.45e-15)
    assert "VSS" not in found
    assert largest(found, {"VDD", "VSS", "CP"}) == ("pgate_sw", pytest.approx(0.45e-15))


@pytest.mark.parametrize("values", [(0.3e-15, 0.7e-15), (0.7e-15, 0.3e-15)])
def test_largest_in_either_order(values):
    found = {"ngate": values[0], "pgate_sw": values[1]}
    assert largest(found, set())[1] == pytest.approx(0.7e-15)


def test_only_quiet_nets_fail():
    with pytest.raises(CouplingError):
        largest({"VDD": 1e-15}, {"VDD"})


@pytest.mark.parametrize("line", ["Cw9 VCTRL ngate 1q\n", "Cw9 VCTRL ngate\n", "Cw9 VCTRL ngate c=1f\n"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(CouplingError):
        couplings([line], "VCTRL")


def test_command(tmp_path):
    good = tmp_path / "cp.spice"
    good.write_text("".join(NETLIST))
    run = subprocess.run([sys.executable, TOOL, good, "VCTRL", "VDD", "VSS", "CP"], capture_output=True, text=True)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "largest_switching_fF = 0.4500 (VCTRL to pgate_sw)"

    cut = tmp_path / "cut.spice"
    cut.write_text("".join(NETLIST[:4]))
    assert subprocess.run([sys.executable, TOOL, cut, "VCTRL"], capture_output=True).returncode == 1
    missing = subprocess.run([sys.executable, TOOL, tmp_path / "none.spice", "VCTRL"], capture_output=True)
    assert missing.returncode == 1
    lonely = tmp_path / "lonely.spice"
    lonely.write_text(".subckt a X VSS\nCw0 X VSS 1f\n.ends a\n")
    assert subprocess.run([sys.executable, TOOL, lonely, "VCTRL"], capture_output=True).returncode == 1
