import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from geometry import MET3_LABEL, MET4_LABEL, labels, merged as region
from primitives.mim import CAPM, MET3, MET4
from tank_cap import draw_tank_cap, grid_shape

ROOT = Path(__file__).resolve().parents[1]


def draw(units, width=19.0, length=19.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_tank_cap(layout, "tank_cap", units, width, length)
    return layout, cell


# UNIT COUNT
@pytest.mark.parametrize("units", [1, 4])
def test_capm_count(units):
    layout, cell = draw(units)
    assert region(layout, cell, CAPM).count() == units


@pytest.mark.parametrize("units", [1, 3, 4])
def test_plates_joined(units):
    layout, cell = draw(units, 10.0, 10.0)
    assert region(layout, cell, MET3).count() == 1
    assert region(layout, cell, MET4).count() == 1


def test_near_square_grid():
    assert grid_shape(1) == (1, 1)
    assert grid_shape(3) == (2, 2)
    assert grid_shape(4) == (2, 2)
    assert grid_shape(6) == (3, 2)


# PORTS
@pytest.mark.parametrize("units", [1, 4])
def test_ports_labelled(units):
    layout, cell = draw(units)
    top = labels(layout, cell, MET4_LABEL)
    bottom = labels(layout, cell, MET3_LABEL)
    assert set(top) == {"TOP"}
    assert set(bottom) == {"BOT"}

    spot = db.Box(-1, -1, 1, 1)
    assert region(layout, cell, MET4).interacting(db.Region(spot.moved(top["TOP"]))).count() == 1
    assert region(layout, cell, MET3).interacting(db.Region(spot.moved(bottom["BOT"]))).count() == 1


def test_bottom_label_clear_of_capm():
    # Magic reads met3 under capm as the top plate, so a BOT label there would
    # name the wrong node.
    layout, cell = draw(4)
    point = labels(layout, cell, MET3_LABEL)["BOT"]
    spot = db.Region(db.Box(-1, -1, 1, 1).moved(point))
    assert region(layout, cell, CAPM).interacting(spot).is_empty()


# COMMAND LINE
def test_main_writes_gds(tmp_path):
    out = tmp_path / "tank_cap.gds"
    script = ROOT / "layout" / "tank_cap.py"
    subprocess.run([sys.executable, str(script), str(out), "4", "19", "19"], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell("tank_cap")
    assert cell is not None
    assert region(layout, cell, CAPM).count() == 4
