#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from primitives.mim import MET3_OVER_CAPM, MET4, MET4_INSIDE_CAPM, draw_mim, mim_capacitance  # noqa: E402
from primitives.mos import MET3, to_dbu  # noqa: E402

# LABEL LAYERS
MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)

# SPACING, um
CAPM_GAP = 1.0

# The bottom plate is widened on the south side so that a via2 can land on
# met3 clear of every capm. Elsewhere the met3 outside the capm is only a
# 0.2 um margin or a gap between units.
BOTTOM_RAIL = 1.0


def grid_shape(units):
    """Columns and rows of a near-square grid holding the units."""
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    return columns, rows


def closed(region, distance):
    """Fill gaps up to twice the distance between shapes of a region."""
    return region.sized(distance).sized(-distance).merged()


def draw_tank_cap(layout, name, units, width, length, columns=None):
    """Draw units identical MIM units in parallel, with ports TOP and BOT.

    The units fill a near-square grid unless columns is given.
    """
    if units < 1:
        raise ValueError("a tank capacitor needs at least one unit")
    if columns is not None and columns < 1:
        raise ValueError("a tank capacitor needs at least one column")

    cell = layout.create_cell(name)
    unit, terminals = draw_mim(layout, f"{name}_unit", width, length)

    # unit placement
    columns, rows = grid_shape(units) if columns is None else (columns, -(-units // columns))
    pitch_x = to_dbu(layout, width + CAPM_GAP)
    pitch_y = to_dbu(layout, length + CAPM_GAP)
    bottoms = db.Region()
    tops = db.Region()
    for i in range(units):
        shift = db.Trans(i % columns * pitch_x, i // columns * pitch_y)
        cell.insert(db.CellInstArray(unit.cell_index(), shift))
        bottoms.insert([box.transformed(shift) for box in terminals["bottom"]])
        tops.insert([box.transformed(shift) for box in terminals["top"]])

    # bottom plates joined on met3
    plate_gap = to_dbu(layout, CAPM_GAP - 2 * MET3_OVER_CAPM)
    met3 = closed(bottoms, (plate_gap + 1) // 2)

    # Beside an empty slot the closing leaves the gap crossing open, and two
    # bottom plates face each other there diagonally closer than capm.2b
    # allows. Cover the crossing with a met3 square one gap wide from the
    # plate corner, which reaches past the diagonal.
    occupied = {(i % columns, i // columns) for i in range(units)}
    plate = terminals["bottom"][0]
    gap = to_dbu(layout, CAPM_GAP)
    for column in range(columns - 1):
        for row in range(rows - 1):
            around = {(column + dx, row + dy) for dx in (0, 1) for dy in (0, 1)}
            if len(around & occupied) == 3:
                corner = plate.transformed(db.Trans(column * pitch_x, row * pitch_y)).p2
                met3.insert(db.Box(corner.x, corner.y, corner.x + gap, corner.y + gap))

    sheet = met3.bbox()
    rail = db.Box(sheet.left, sheet.bottom - to_dbu(layout, BOTTOM_RAIL), sheet.right, sheet.bottom)
    met3 = (met3 + db.Region(rail)).merged()
    cell.shapes(layout.layer(*MET3)).insert(met3)

    # top plates joined on met4
    top_gap = to_dbu(layout, CAPM_GAP + 2 * MET4_INSIDE_CAPM)
    met4 = closed(tops, (top_gap + 1) // 2)
    cell.shapes(layout.layer(*MET4)).insert(met4)

    # port labels
    top_centre = terminals["top"][0].center()
    cell.shapes(layout.layer(*MET4_LABEL)).insert(db.Text("TOP", db.Trans(top_centre.x, top_centre.y)))
    rail_centre = rail.center()
    cell.shapes(layout.layer(*MET3_LABEL)).insert(db.Text("BOT", db.Trans(rail_centre.x, rail_centre.y)))

    return cell


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: tank_cap.py OUT.gds UNITS WIDTH LENGTH")
    out = Path(sys.argv[1])
    units = int(sys.argv[2])
    width = float(sys.argv[3])
    length = float(sys.argv[4])

    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_tank_cap(layout, out.stem, units, width, length)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.dbbox()
    capacitance = units * mim_capacitance(width, length)
    print(f"{cell.name}: {units} x {width} x {length} um, {capacitance * 1e12:.3f} pF, "
          f"{box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
