import subprocess
import sys
from pathlib import Path

import klayout.db as db

import tail_bias
from geometry import check_met3_ports, shapes
from primitives import mos

ROOT = Path(__file__).resolve().parents[1]

PORTS = {"TAIL": 3.0, "IBIAS": 1.0, "EN": 1.0, "VDD": 1.0, "VSS": 1.0}


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = tail_bias.draw_tail_bias(layout)
    return layout, cell


def mirror_channels(layout, cell):
    """Channels of the mirror row, left to right."""
    channels = (shapes(layout, cell, mos.POLY) & shapes(layout, cell, mos.DIFF)).merged()
    height = round(tail_bias.MIRROR_WIDTH * 1000)
    row = [polygon.bbox() for polygon in channels.each() if polygon.bbox().height() == height]
    return sorted(row, key=lambda box: box.left)


# FINGER ORDER
def test_mirror_order():
    (left_gates, left_diffusions), (right_gates, right_diffusions) = tail_bias.mirror_order()
    gates = left_gates + right_gates
    assert len(gates) == 15
    assert gates.count("NBIAS") == 12
    assert gates[7] == "IBIAS"
    assert gates[0] == gates[-1] == "VSS"

    # dummies have gate, drain and source on VSS
    assert left_diffusions[:2] == ["VSS", "VSS"]
    assert right_diffusions[-2:] == ["VSS", "VSS"]

    # MB shares its source with the MT finger on its left
    assert left_diffusions[-2:] == ["VSS", "IBIAS"]
    assert left_gates[-2] == "NBIAS"

    # every MT finger has TAIL on one side and VSS on the other
    for island_gates, island_diffusions in ((left_gates, left_diffusions), (right_gates, right_diffusions)):
        for index, gate in enumerate(island_gates):
            if gate == "NBIAS":
                assert sorted(island_diffusions[index:index + 2]) == ["TAIL", "VSS"]


def test_mirror_drawn():
    layout, cell = build()
    row = mirror_channels(layout, cell)
    assert len(row) == 15
    for box in row:
        assert box.width() == round(tail_bias.MIRROR_LENGTH * 1000)

    # MB is the eighth of fifteen poly fingers
    middle = (row[0].left + row[-1].right) / 2
    assert row[6].right < middle < row[8].left
    assert abs(row[7].center().x - middle) < (row[8].left - row[6].right) / 2


def test_logic_devices():
    layout, cell = build()
    channels = (shapes(layout, cell, mos.POLY) & shapes(layout, cell, mos.DIFF)).merged()
    wells = shapes(layout, cell, mos.NWELL)
    small = [polygon.bbox() for polygon in channels.each() if polygon.bbox().height() == round(tail_bias.LOGIC_WIDTH * 1000)]
    assert len(small) == 4
    in_well = [not wells.interacting(db.Region(box)).is_empty() for box in small]
    assert in_well.count(True) == 1


def test_dummies_tied_to_end_strips():
    layout, cell = build()
    row = mirror_channels(layout, cell)
    diffusion = shapes(layout, cell, mos.DIFF)
    met1 = shapes(layout, cell, mos.MET1).merged()
    contacts = shapes(layout, cell, mos.LICON)
    poly = shapes(layout, cell, mos.POLY).merged()
    for channel, outer in ((row[0], "left"), (row[-1], "right")):
        gate = poly.interacting(db.Region(channel))
        head = (gate & contacts) - diffusion
        plate = met1.interacting(head)
        assert plate.count() == 1
        island = diffusion.interacting(db.Region(channel)).bbox()
        edge_x = island.left if outer == "left" else island.right
        end_strip = db.Region(db.Box(edge_x - 10, island.bottom, edge_x + 10, island.top))
        assert not plate.interacting(end_strip).is_empty()


# RINGS
def test_rings_closed():
    layout, cell = build()
    taps = shapes(layout, cell, mos.TAP).merged()
    assert taps.count() == 2
    wells = shapes(layout, cell, mos.NWELL)
    kinds = []
    for polygon in taps.each():
        assert polygon.holes() == 1
        kinds.append("n" if not (db.Region(polygon) & wells).is_empty() else "p")
    assert sorted(kinds) == ["n", "p"]

    # the p-tap ring encloses every device, the n-tap ring only the PMOS
    outer = max(taps.each(), key=lambda polygon: polygon.bbox().area())
    hole = db.Region(db.Polygon(list(outer.each_point_hole(0))))
    assert (shapes(layout, cell, mos.DIFF) - hole).is_empty()


# PORTS
def test_ports_on_met3():
    layout, cell = build()
    check_met3_ports(layout, cell, tail_bias.port_boxes(layout, cell), PORTS)


def test_script_writes_gds(tmp_path):
    out = tmp_path / "tail_bias.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "tail_bias.py"), str(out)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "tail_bias"
