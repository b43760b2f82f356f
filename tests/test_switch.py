import klayout.db as db
import pytest

from geometry import check_met3_ports, shapes
from primitives import mos
from primitives.switch import draw_switch, port_boxes

SIZES = [
    {},
    {"n_width": 5, "n_fingers": 3, "p_width": 8, "p_fingers": 5, "inverter_width": 1.5, "length": 0.6},
    {"n_width": 5, "n_fingers": 1, "p_width": 10, "p_fingers": 1},
]
DEFAULTS = {"n_width": 10, "n_fingers": 2, "p_width": 10, "p_fingers": 4, "inverter_width": 2, "length": 0.5}
PORTS = {"A": 3.0, "B": 3.0, "CTRL": 1.0, "VDD": 1.0, "VSS": 1.0}


def build(size):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_switch(layout, "short_switch", **size)
    return layout, cell, {**DEFAULTS, **size}


# DEVICES
@pytest.mark.parametrize("size", SIZES)
def test_fingers(size):
    layout, cell, sizes = build(size)
    channels = (shapes(layout, cell, mos.POLY) & shapes(layout, cell, mos.DIFF)).merged()
    wells = shapes(layout, cell, mos.NWELL)
    length = round(sizes["length"] * 1000)
    found = {"n": [], "p": []}
    for polygon in channels.each():
        box = polygon.bbox()
        assert box.width() == length
        inside_well = not wells.interacting(db.Region(box)).is_empty()
        found["p" if inside_well else "n"].append(box.height())
    expected_n = [round(sizes["n_width"] * 1000)] * sizes["n_fingers"] + [round(sizes["inverter_width"] * 1000)]
    expected_p = [round(sizes["p_width"] * 1000)] * sizes["p_fingers"] + [round(sizes["inverter_width"] * 1000)]
    assert sorted(found["n"]) == sorted(expected_n)
    assert sorted(found["p"]) == sorted(expected_p)


# RINGS
@pytest.mark.parametrize("size", SIZES)
def test_rings_closed(size):
    layout, cell, _ = build(size)
    taps = shapes(layout, cell, mos.TAP).merged()
    assert taps.count() == 2
    wells = shapes(layout, cell, mos.NWELL)
    diffusion = shapes(layout, cell, mos.DIFF)
    kinds = []
    for polygon in taps.each():
        assert polygon.holes() == 1
        tap = db.Region(polygon)
        in_well = not (tap & wells).is_empty()
        kinds.append("n" if in_well else "p")
        implant = mos.NSDM if in_well else mos.PSDM
        assert (tap - shapes(layout, cell, implant)).is_empty()

        # every device of the ring's polarity lies inside its hole
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        enclosed = diffusion & hole
        assert not enclosed.is_empty()
        assert (enclosed & wells).is_empty() == (not in_well)
    assert sorted(kinds) == ["n", "p"]


# PORTS
@pytest.mark.parametrize("size", SIZES)
def test_ports_on_met3(size):
    layout, cell, _ = build(size)
    check_met3_ports(layout, cell, port_boxes(layout, cell), PORTS)


@pytest.mark.parametrize("size", SIZES)
def test_a_and_b_alike(size):
    layout, cell, _ = build(size)
    boxes = port_boxes(layout, cell)
    a, b = boxes["A"], boxes["B"]
    assert (a.width(), a.height()) == (b.width(), b.height())
    assert a.left == cell.bbox().left and b.right == cell.bbox().right
    via2 = shapes(layout, cell, mos.VIA2)
    assert via2.interacting(db.Region(a)).count() == via2.interacting(db.Region(b)).count() > 0
