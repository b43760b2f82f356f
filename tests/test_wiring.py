import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from zarso import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Metal 1 over the substrate in sky130A.tech, extract style ngspice, default variant: defaultareacap in
# aF/um2 and defaultperimeter in aF/um.
MET1_AREA_CAP = 25.78
MET1_FRINGE_CAP = 40.57
PLATE_SIDE = 20.0


def run(*args):
    return subprocess.run([sys.executable, "-m", "zarso.wiring", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


# LIMIT

def test_just_inside_limit_passes():
    found = wiring.wiring(CASES / "wiring_inside_limit.spice")
    assert found["outside"]["TA"] == pytest.approx(100.0) and found["outside"]["TB"] == pytest.approx(98.01)
    result = run(CASES / "wiring_inside_limit.spice")
    assert result.returncode == 0, result.stderr
    assert "TA 100.00 fF, TB 98.01 fF outside the tanks, 1.99% apart" in result.stdout


def test_just_past_limit_fails():
    result = run(CASES / "wiring_past_limit.spice")
    assert result.returncode == 1
    assert "differ by 2.01% outside the tanks, over 2%" in result.stderr


@pytest.mark.parametrize("name, ta, tb", [
    ("wiring_ta_larger.spice", 150.0, 100.0),
    ("wiring_tb_larger.spice", 100.0, 150.0),
])
def test_unequal_nodes_fail_in_either_order(name, ta, tb):
    found = wiring.wiring(CASES / name)
    assert found["outside"]["TA"] == pytest.approx(ta) and found["outside"]["TB"] == pytest.approx(tb)
    assert wiring.difference_percent(ta, tb) == pytest.approx(100 / 3)
    result = run(CASES / name)
    assert result.returncode == 1
    assert "differ by 33.33%" in result.stderr


# COUPLING AND TANK NETS

def test_coupling_counts_on_both_nodes_and_tank_nets_only_on_the_whole_nets():
    found = wiring.wiring(CASES / "wiring_with_tank.spice")
    assert found["whole"]["TA"] == pytest.approx(160.5) and found["whole"]["TB"] == pytest.approx(112.5)
    assert found["outside"]["TA"] == pytest.approx(40.5) and found["outside"]["TB"] == pytest.approx(40.5)
    result = run(CASES / "wiring_with_tank.spice")
    assert result.returncode == 0, result.stderr
    assert "TA 160.50 fF, TB 112.50 fF on the whole nets, 29.91% apart" in result.stdout


# BROKEN INPUT

@pytest.mark.parametrize("name, message", [
    ("wiring_absent.spice", "no netlist"),
    ("wiring_garbled.spice", r":8: unparsed capacitor line: Cw4 TB VSS 4.8o1e-14"),
    ("wiring_no_tb.spice", "no capacitor on TB"),
])
def test_broken_netlist_fails(name, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.wiring(CASES / name)
    result = run(CASES / name)
    assert result.returncode == 1
    assert "wiring: " in result.stderr


# HAND CALCULATION

def test_magic_plate_matches_area_and_fringe(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert kit.is_file(), f"{kit}: no Magic startup file"

    # One met1 square alone over the substrate
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plate")
    side = round(PLATE_SIDE * 1000)
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, side, side))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("PLATE", db.Trans(side // 2, side // 2)))
    layout.write(str(tmp_path / "plate.gds"))
    script = tmp_path / "extract.tcl"
    script.write_text("\n".join([
        "gds read plate.gds", "load plate", "extract do local", "extract no resistance", "extract all",
        "ext2spice cthresh 0", "ext2spice -o plate.spice", "quit -noprompt", ""]))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit), str(script)], cwd=tmp_path,
                   capture_output=True, text=True, timeout=120)
    assert (tmp_path / "plate.spice").is_file(), "Magic wrote no netlist"

    extracted = wiring.node_wiring(wiring.read_capacitors(tmp_path / "plate.spice"), "PLATE") * 1e18
    hand = PLATE_SIDE ** 2 * MET1_AREA_CAP + 4 * PLATE_SIDE * MET1_FRINGE_CAP
    assert extracted == pytest.approx(hand, rel=0.05)
