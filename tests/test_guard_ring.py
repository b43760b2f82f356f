import klayout.db as db
import pytest

from geometry import shapes
from primitives import mos
from primitives.guard_ring import draw_ntap_ring, draw_ptap_ring

INNER_BOXES = [db.Box(0, 0, 5000, 3000), db.Box(-2000, -1000, 12000, 20000)]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def hole_box(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def assert_closed_ring(region, inner, outer):
    """One polygon whose hull is outer and whose only hole is inner."""
    merged = region.merged()
    assert merged.count() == 1
    polygon = next(merged.each())
    assert polygon.bbox() == outer
    assert polygon.holes() == 1
    assert hole_box(polygon) == inner


# P-TAP RING
@pytest.mark.parametrize("inner, width", [(INNER_BOXES[0], 0.6), (INNER_BOXES[1], 1.0)])
def test_ptap_ring(inner, width):
    layout = new_layout()
    cell, sides = draw_ptap_ring(layout, "ring", inner, width=width)
    outer = inner.enlarged(round(width * 1000), round(width * 1000))

    assert len(sides) == 4
    assert_closed_ring(db.Region(sides), inner, outer)
    assert_closed_ring(shapes(layout, cell, mos.MET1), inner, outer)
    assert_closed_ring(shapes(layout, cell, mos.TAP), inner, outer)
    assert_closed_ring(shapes(layout, cell, mos.LI1), inner, outer)
    assert not shapes(layout, cell, mos.PSDM).is_empty()
    assert shapes(layout, cell, mos.NSDM).is_empty()
    assert shapes(layout, cell, mos.NWELL).is_empty()
    assert shapes(layout, cell, mos.DIFF).is_empty()
    assert shapes(layout, cell, mos.HVI).bbox().contains(outer.p2)

    # Every side carries contacts on tap and mcons on met1.
    for side in sides:
        assert not (shapes(layout, cell, mos.LICON) & db.Region(side)).is_empty()
        assert not (shapes(layout, cell, mos.MCON) & db.Region(side)).is_empty()


# N-TAP RING
@pytest.mark.parametrize("inner, width", [(INNER_BOXES[0], 0.6), (INNER_BOXES[1], 1.0)])
def test_ntap_ring(inner, width):
    layout = new_layout()
    cell, sides = draw_ntap_ring(layout, "ring", inner, width=width)
    outer = inner.enlarged(round(width * 1000), round(width * 1000))

    assert_closed_ring(db.Region(sides), inner, outer)
    assert_closed_ring(shapes(layout, cell, mos.TAP), inner, outer)
    assert not shapes(layout, cell, mos.NSDM).is_empty()
    assert shapes(layout, cell, mos.PSDM).is_empty()

    # The well covers the ring with the thick-oxide margin and the inside.
    well = shapes(layout, cell, mos.NWELL).merged()
    assert well.count() == 1
    assert next(well.each()).holes() == 0
    assert well.bbox() == outer.enlarged(330, 330)
    assert (shapes(layout, cell, mos.NWELL) - shapes(layout, cell, mos.HVI)).is_empty()


def test_rejects_narrow_ring():
    with pytest.raises(ValueError):
        draw_ptap_ring(new_layout(), "ring", INNER_BOXES[0], width=0.3)
