#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from core_pair import N_FINGER_WIDTH, P_FINGER_WIDTH, draw_core_pair  # noqa: E402
from primitives.mim import MET4, via3_stack  # noqa: E402
from primitives.mos import MET1, MET2, MET3, insert, port_boxes, to_dbu, via1_stack, via2_stack  # noqa: E402
from primitives.switch import draw_switch  # noqa: E402
from tail_bias import draw_tail_bias  # noqa: E402
from tank_cap import draw_tank_cap  # noqa: E402

# SIZES, um
TANK1 = (4, 18.45)
TANK2 = (3, 16.75)
CELL_GAP = 3.0
RAIL_HEIGHT = 2.0
STACK_WIDTH = 2.0
WIRE_WIDTH = 1.0
PLATE_OVERLAP = 8.0
PIN_DEPTH = 1.5

LABELS = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PINS = ("VDD", "VSS", "IBIAS", "TA", "TM", "TB", "EN", "SHORT1", "SHORT2")


def stack(layout, cell, box, low, high):
    """Join metal low to metal high through one box with pads on every level."""
    metals = {1: MET1, 2: MET2, 3: MET3, 4: MET4}
    vias = {1: via1_stack, 2: via2_stack, 3: via3_stack}
    for level in range(low, high + 1):
        insert(layout, cell, metals[level], box)
    for level in range(low, high):
        vias[level](layout, cell, box)


def pin(layout, cell, layer, box, name):
    insert(layout, cell, layer, box)
    centre = box.center()
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.Text(name, db.Trans(centre.x, centre.y)))


def place(top, child, x, y, mirror=False):
    rotation = db.Trans.M0 if mirror else db.Trans.R0
    trans = db.Trans(rotation, x, y)
    top.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def draw_dual_osc(layout):
    top = layout.create_cell("dual_osc")

    def um(value):
        return to_dbu(layout, value)

    gap = um(CELL_GAP)
    stack_width = um(STACK_WIDTH)
    wire = um(WIRE_WIDTH)

    # CELLS
    tail = draw_tail_bias(layout)
    pair_n = draw_core_pair(layout, "n", N_FINGER_WIDTH)
    pair_p = draw_core_pair(layout, "p", P_FINGER_WIDTH)
    switch = draw_switch(layout, "short_switch")
    tank1 = draw_tank_cap(layout, "tank1", *TANK1, TANK1[1])
    tank2 = draw_tank_cap(layout, "tank2", *TANK2, TANK2[1])

    # TAIL BIAS, TURNED SO THAT TAIL FACES THE PAIRS
    vss_rail_top = um(RAIL_HEIGHT)
    tail_box = tail.bbox().transformed(db.Trans.M0)
    tail_trans = place(top, tail, 0, vss_rail_top + gap - tail_box.bottom, mirror=True)
    tail_ports = {net: box.transformed(tail_trans) for net, box in port_boxes(layout, tail).items()}
    tail_frame = tail.bbox().transformed(tail_trans)

    # PAIRS ABOVE THE TAIL, CENTRED ON ITS TAIL PORT
    n_bars = port_boxes(layout, pair_n, MET2)
    p_bars = port_boxes(layout, pair_p, MET2)
    centre_x = tail_ports["TAIL"].center().x
    pair_x = centre_x - n_bars["TAIL"].center().x
    n_trans = place(top, pair_n, pair_x, tail_frame.top + gap - pair_n.bbox().bottom)
    n_frame = pair_n.bbox().transformed(n_trans)
    p_trans = place(top, pair_p, pair_x, n_frame.top + gap - pair_p.bbox().bottom)
    p_frame = pair_p.bbox().transformed(p_trans)
    n_bars = {net: box.transformed(n_trans) for net, box in n_bars.items()}
    p_bars = {net: box.transformed(p_trans) for net, box in p_bars.items()}

    # SWITCHES BESIDE THE TAIL AND PAIRS
    switch_frame = switch.bbox()
    switch_y = vss_rail_top + gap - switch_frame.bottom
    left_x = tail_frame.left - gap - switch_frame.right
    right_x = tail_frame.right + gap - switch_frame.left
    switch1_trans = place(top, switch, left_x, switch_y)
    switch2_trans = place(top, switch, right_x, switch_y)
    switch1 = {net: box.transformed(switch1_trans) for net, box in port_boxes(layout, switch).items()}
    switch2 = {net: box.transformed(switch2_trans) for net, box in port_boxes(layout, switch).items()}
    active_top = max(p_frame.top, switch1["VDD"].top)

    # VDD RAIL ABOVE THE ACTIVE AREA
    left_edge = switch1["A"].left - gap
    right_edge = switch2["B"].right + gap
    vdd_rail = db.Box(left_edge, active_top + gap, right_edge, active_top + gap + um(RAIL_HEIGHT))
    vss_rail = db.Box(left_edge, 0, right_edge, vss_rail_top)

    # TANKS ABOVE THE RAIL
    tank_y = vdd_rail.top + gap - min(tank1.bbox().bottom, tank2.bbox().bottom)
    tank1_trans = place(top, tank1, centre_x - gap // 2 - tank1.bbox().right, tank_y)
    tank2_trans = place(top, tank2, centre_x + gap // 2 - tank2.bbox().left, tank_y)
    tank1_frame = tank1.bbox().transformed(tank1_trans)
    tank2_frame = tank2.bbox().transformed(tank2_trans)
    rail_height = um(1.0)
    tm_bus = db.Box(tank1_frame.left, tank1_frame.bottom, tank2_frame.right, tank1_frame.bottom + rail_height)

    # SUPPLY RAILS
    insert(layout, top, MET2, [vdd_rail, vss_rail])

    # TAIL TO THE N PAIR
    tail_port = tail_ports["TAIL"]
    tail_wire = db.Box(n_bars["TAIL"].left + um(3.0), tail_port.top - um(1.0), n_bars["TAIL"].right - um(3.0), n_bars["TAIL"].top)
    insert(layout, top, MET3, tail_wire)
    stack(layout, top, db.Box(tail_wire.left, n_bars["TAIL"].bottom, tail_wire.right, n_bars["TAIL"].top), 2, 3)

    # TA AND TB TO THE TANKS
    # Each tank node rises on met4 from the pair bars into its tank's top plate.
    ta_x = n_bars["TA"].left
    tb_x = n_bars["TB"].right - stack_width
    for net, x, tank_frame in (("TA", ta_x, tank1_frame), ("TB", tb_x, tank2_frame)):
        for bars in (n_bars, p_bars):
            stack(layout, top, db.Box(x, bars[net].bottom, x + stack_width, bars[net].top), 2, 4)
        low = min(n_bars[net].bottom, p_bars[net].bottom)
        insert(layout, top, MET4, db.Box(x, low, x + stack_width, tank_frame.bottom + um(PLATE_OVERLAP)))

    # SWITCHES TO THE TANK NODES
    for ports, outer, inner, tank_frame in ((switch1, "A", "B", tank1_frame), (switch2, "B", "A", tank2_frame)):
        outer_box = ports[outer]
        stack(layout, top, db.Box(outer_box.left, outer_box.top - um(3.0), outer_box.right, outer_box.top), 3, 4)
        insert(layout, top, MET4, db.Box(outer_box.left, outer_box.top - um(3.0), outer_box.right, tank_frame.bottom + um(PLATE_OVERLAP)))
        inner_box = ports[inner]
        insert(layout, top, MET3, db.Box(inner_box.left, inner_box.top - um(1.0), inner_box.right, tm_bus.top))
    insert(layout, top, MET3, tm_bus)

    # SUPPLIES
    for ports in (switch1, switch2):
        box = ports["VDD"]
        insert(layout, top, MET3, db.Box(box.left, box.top - um(1.0), box.right, vdd_rail.top))
        stack(layout, top, db.Box(box.left, vdd_rail.bottom, box.right, vdd_rail.top), 2, 3)
        box = ports["VSS"]
        insert(layout, top, MET3, db.Box(box.left, vss_rail.bottom, box.right, box.bottom + um(1.0)))
        stack(layout, top, db.Box(box.left, vss_rail.bottom, box.right, vss_rail.top), 2, 3)

    box = tail_ports["VSS"]
    column = db.Box(box.left - um(2.0), vss_rail.bottom, box.left - um(2.0) + wire, box.top)
    insert(layout, top, MET3, [column, db.Box(column.left, box.bottom, box.right, box.top)])
    stack(layout, top, db.Box(column.left, vss_rail.bottom, column.right, vss_rail.top), 2, 3)

    box = tail_ports["VDD"]
    column = db.Box(box.left, box.bottom, box.right, vdd_rail.top)
    insert(layout, top, MET3, column)
    stack(layout, top, db.Box(column.left, vdd_rail.bottom, column.right, vdd_rail.top), 2, 3)

    # P PAIR RING TO VDD, N PAIR RING TO THE TAIL RING
    p_metal = db.Region(pair_p.begin_shapes_rec(layout.layer(*MET1))).merged().transformed(p_trans)
    p_ring = p_metal.bbox()
    p_ring_top = db.Box(p_ring.left, p_ring.top - um(0.6), p_ring.right, p_ring.top)
    insert(layout, top, MET2, db.Box(p_ring_top.left + um(3.0), p_ring_top.bottom, p_ring_top.left + um(5.0), vdd_rail.top))
    via1_stack(layout, top, db.Box(p_ring_top.left + um(3.0), p_ring_top.bottom, p_ring_top.left + um(5.0), p_ring_top.top))
    n_ring_bottom = db.Box(n_frame.left, n_frame.bottom, n_frame.right, n_frame.bottom + um(0.6))
    insert(layout, top, MET1, db.Box(n_ring_bottom.right - um(2.0), tail_frame.top - um(0.6), n_ring_bottom.right, n_ring_bottom.top))

    # CONTROL AND BIAS PINS
    depth = um(PIN_DEPTH)
    pins = {}
    for name, box in (("SHORT1", switch1["CTRL"]), ("SHORT2", switch2["CTRL"]), ("IBIAS", tail_ports["IBIAS"])):
        pins[name] = (MET3, db.Box(box.left, -depth, box.right, box.bottom + um(1.0)))
    box = tail_ports["EN"]
    en_x = box.right + um(1.0)
    insert(layout, top, MET3, db.Box(box.left, box.bottom, en_x + wire, box.top))
    pins["EN"] = (MET3, db.Box(en_x, -depth, en_x + wire, box.top))
    pins["VSS"] = (MET2, vss_rail)
    pins["VDD"] = (MET2, vdd_rail)
    pins["TM"] = (MET3, tm_bus)
    for name, frame in (("TA", tank1_frame), ("TB", tank2_frame)):
        centre = frame.center()
        pins[name] = (MET4, db.Box(centre.x - um(2.0), centre.y - um(2.0), centre.x + um(2.0), centre.y + um(2.0)))
    for name in PINS:
        layer, box = pins[name]
        pin(layout, top, layer, box, name)
    return top


def strip_inner_labels(layout, top):
    """Drop the cells' own port labels so that only the top cell names nets."""
    label_layers = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 5]
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in label_layers:
                cell.shapes(index).clear()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: dual_osc.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_dual_osc(layout)
    strip_inner_labels(layout, top)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"dual_osc: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
