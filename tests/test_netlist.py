# ==============================================================================
#  test_netlist.py  --  finger merging on made-up extracted netlists
# ==============================================================================

import os
import subprocess
import sys

import pytest

from potter_upmix import netlist
from potter_upmix.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = """* core, extracted by Magic
.subckt core A B G S VSS
X0 A G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=1u pre_layout=0
X2 B G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X3 A G S VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.5u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=1u pre_layout=0
X5 A G S VSS
+ sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2.5u l=1u pre_layout=0
Cw0 A B 1.5e-15
Cw1 A VSS 2e-15
.ends core
"""


def devices(lines):
    return {found[0]: found for found in map(netlist.device, lines) if found}


def test_parallel_fingers_become_one_device():
    merged = devices(netlist.merge(EXTRACTED.splitlines()))
    name, nodes, model, parameters = merged["X0"]
    assert nodes == ["A", "G", "S", "VSS"]
    assert netlist.number(parameters["w"]) == pytest.approx(12.5e-6)
    assert parameters["ng"] == "3"
    # X1 is drawn the other way round, so its source area counts as drain area
    assert netlist.number(parameters["ad"]) == pytest.approx(1e-12 + 30e-12 + 1e-12)
    assert netlist.number(parameters["as"]) == pytest.approx(3e-12 + 10e-12 + 3e-12)
    assert netlist.number(parameters["pd"]) == pytest.approx(2e-6 + 40e-6 + 2e-6)
    assert parameters["pre_layout"] == "0"


def test_other_nets_or_lengths_stay_apart_and_dummies_go():
    merged = devices(netlist.merge(EXTRACTED.splitlines()))
    assert sorted(merged) == ["X0", "X2", "X3"]
    assert netlist.number(merged["X3"][3]["w"]) == pytest.approx(5e-6)


def test_capacitors_and_other_lines_are_kept():
    merged = netlist.merge(EXTRACTED.splitlines())
    assert "Cw0 A B 1.5e-15" in merged and "Cw1 A VSS 2e-15" in merged
    assert merged[1] == ".subckt core A B G S VSS" and merged[-1] == ".ends core"


def test_garbled_parameter_fails():
    with pytest.raises(RecordError):
        netlist.merge(["X0 A G S VSS sg13_lv_nmos w=5u l=1u stray"])
    with pytest.raises(RecordError):
        netlist.merge(["X0 A G S VSS sg13_lv_nmos w=5x l=1u"])


def test_command_fails_on_a_missing_file_or_no_device(tmp_path):
    result = subprocess.run([sys.executable, "-m", "potter_upmix.netlist", str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and not (tmp_path / "out.spice").exists()
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core A\nCw0 A 0 1f\n.ends core\n")
    result = subprocess.run([sys.executable, "-m", "potter_upmix.netlist", str(empty), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "no MOS device" in result.stderr
