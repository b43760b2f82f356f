import subprocess
import sys
from pathlib import Path

import pytest

from zarso import lef

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "dual_osc.lef"

# VDD's rectangle in the committed LEF, and the box that ORIGIN 59.995 1.500 and SIZE 119.990 BY 178.395 give
VDD_RECT = "RECT -16.145 102.575 16.145 104.575 ;"
BOX = (-59.995, -1.5, 59.995, 176.895)


def edited(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(old, new, 1))
    return path


def run(path):
    return subprocess.run([sys.executable, "-m", "zarso.lef", str(path)], cwd=ROOT, capture_output=True, text=True)


# COMMITTED LEF

def test_committed_lef_pins_lie_inside_size():
    result = run(COMMITTED)
    assert result.returncode == 0, result.stderr
    assert "inside 119.990 by 178.395 um" in result.stdout


def test_box_from_origin_and_size():
    box, pins = lef.read_macro(COMMITTED)
    assert box == pytest.approx(BOX)
    assert ("VDD", (-16.145, 102.575, 16.145, 104.575)) in pins


# LIMIT

@pytest.mark.parametrize("rect, inside", [
    ("RECT 50.000 102.575 59.995 104.575 ;", True),
    ("RECT 50.000 102.575 60.000 104.575 ;", False),
    ("RECT -59.995 102.575 -50.000 104.575 ;", True),
    ("RECT -60.000 102.575 -50.000 104.575 ;", False),
    ("RECT -16.145 -1.500 16.145 0.000 ;", True),
    ("RECT -16.145 -1.505 16.145 0.000 ;", False),
    ("RECT -16.145 170.000 16.145 176.895 ;", True),
    ("RECT -16.145 170.000 16.145 176.900 ;", False),
])
def test_edge_of_size(tmp_path, rect, inside):
    result = run(edited(tmp_path, VDD_RECT, rect))
    assert (result.returncode == 0) == inside, result.stderr
    if not inside:
        assert "PIN VDD" in result.stderr and "outside SIZE" in result.stderr


@pytest.mark.parametrize("rect", [(60.0, 102.575, 50.0, 104.575), (50.0, 102.575, 60.0, 104.575)])
def test_corners_in_either_order(rect):
    assert lef.pins_outside(BOX, [("VDD", rect)]) == [("VDD", rect)]


def test_every_pin_outside_is_named():
    pins = [("VDD", (70.0, 0.0, 80.0, 1.0)), ("VSS", (-3.71, 0.0, 3.71, 2.0)), ("TA", (0.0, 180.0, 1.0, 181.0))]
    assert [name for name, _ in lef.pins_outside(BOX, pins)] == ["VDD", "TA"]


# BAD INPUT

def test_missing_lef_fails(tmp_path):
    result = run(tmp_path / "none.lef")
    assert result.returncode == 1
    assert "no LEF" in result.stderr


def test_lef_without_size_fails(tmp_path):
    result = run(edited(tmp_path, "SIZE 119.990 BY 178.395 ;", ""))
    assert result.returncode == 1
    assert "no SIZE" in result.stderr


@pytest.mark.parametrize("old, new", [
    (VDD_RECT, "RECT -16.145 102.575 16.145 ;"),
    (VDD_RECT, "RECT -16.145 102.575 16.x45 104.575 ;"),
    ("SIZE 119.990 BY 178.395 ;", "SIZE 119.990 178.395 ;"),
    ("ORIGIN 59.995 1.500 ;", "ORIGIN 59.995 ;"),
    ("ORIGIN 59.995 1.500 ;", "ORIGIN 59.995 1.500 0.000 ;"),
    ("SIZE 119.990 BY 178.395 ;", "SIZE 119.990 BY 178.395 0.000 ;"),
])
def test_garbled_line_fails(tmp_path, old, new):
    result = run(edited(tmp_path, old, new))
    assert result.returncode == 1
    assert "unparsed line" in result.stderr


def test_lef_without_pins_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nMACRO dual_osc\n  ORIGIN 0 0 ;\n  SIZE 10 BY 10 ;\nEND dual_osc\n")
    result = run(path)
    assert result.returncode == 1
    assert "no pin rectangle" in result.stderr


@pytest.mark.parametrize("macro, count", [("", 0), ("MACRO dual_osc\nMACRO spare\n", 2)])
def test_lef_needs_one_macro(tmp_path, macro, count):
    result = run(edited(tmp_path, "MACRO dual_osc\n", macro))
    assert result.returncode == 1
    assert f"{count} macros" in result.stderr
