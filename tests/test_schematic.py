import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PINS = ["VDD", "VSS", "IBIAS", "TA", "TM", "TB", "EN", "SHORT1", "SHORT2"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("netlist")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home))
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl", "set top_is_subckt 1",
         "-o", str(folder), "-N", "dual_osc.spice", "xschem/dual_osc.sch"],
        cwd=ROOT, env=environment, check=True, capture_output=True, timeout=60)
    text = (folder / "dual_osc.spice").read_text()
    return text.replace("\n+", " ")


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            parameters = dict(re.findall(r"(\w+)=([^\s']+|'[^']*')", line))
            found[words[0]] = (words[1:-1], words[5] if "fet" in line else words[3], parameters)
    return found


def test_ports_in_pin_table_order(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    assert line.split()[1:] == ["dual_osc"] + PINS


def test_cross_coupled_pairs(netlist):
    found = devices(netlist)
    assert found["XMN1"][0][:4] == ["TA", "TB", "TAIL", "VSS"]
    assert found["XMN2"][0][:4] == ["TB", "TA", "TAIL", "VSS"]
    assert found["XMP1"][0][:4] == ["TA", "TB", "VDD", "VDD"]
    assert found["XMP2"][0][:4] == ["TB", "TA", "VDD", "VDD"]
    for name in ("XMN1", "XMN2", "XMP1", "XMP2"):
        assert "g5v0d10v5" in found[name][1]


def test_tank_capacitors_share_the_bottom_plate_on_tm(netlist):
    found = devices(netlist)
    assert found["XC1"][0][:2] == ["TA", "TM"]
    assert found["XC2"][0][:2] == ["TB", "TM"]
    assert found["XC1"][1] == "sky130_fd_pr__cap_mim_m3_1"


def test_switches_close_each_tank(netlist):
    found = devices(netlist)
    assert sorted(found["XMS1N"][0][0:3:2]) == ["TA", "TM"]
    assert sorted(found["XMS2N"][0][0:3:2]) == ["TB", "TM"]
    assert found["XMS1N"][0][1] == "SHORT1"
    assert found["XMS2N"][0][1] == "SHORT2"


def test_only_kit_devices(netlist):
    for line in netlist.splitlines():
        if line and line[0] in "RCLVIEGFBH":
            pytest.fail(f"ideal element in the block: {line}")
