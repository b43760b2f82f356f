#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from primitives.guard_ring import draw_ntap_ring, draw_ptap_ring  # noqa: E402
from primitives.mos import (  # noqa: E402
    DIFF, IMPLANT_OVER_DIFF, MET1, MET2, MET3, NSDM, draw_mos, insert, label, to_dbu, via1_stack, via2_stack,
)
from primitives.switch import heads, place, port_boxes, row_bars, stack_to_met3, strips  # noqa: E402

# SIZES, um
MIRROR_WIDTH = 10.0
MIRROR_LENGTH = 1.2
MIRROR_FINGERS = 12
LOGIC_WIDTH = 2.0
LOGIC_LENGTH = 0.5
RING_WIDTH = 0.6
RING_CLEARANCE = 0.5
NBIAS_BAR = 1.4
BRIDGE_HEIGHT = 0.45
EN_BAR = 1.2
METAL_SPACE = 0.3
LINE_WIDTH = 0.4
PORT_WIDTH = 1.0
PORT_SPACE = 0.4
SUPPLY_PORT_WIDTH = 1.5

# MB's drain ends its island, since no MT finger may share an IBIAS
# diffusion. The second island starts one diffusion space further on.
ISLAND_GAP = 0.4

# The n-tap ring sits inside the p-tap ring. Its outer edge keeps 0.7 um
# from any n diffusion (0.33 um of well plus 0.34 um of well spacing) and
# 0.8 um from the p-tap, which must be 0.76 um from an n-tap.
NTAP_TO_NDIFF = 0.7
NTAP_TO_PTAP = 0.8


def mirror_order(fingers=MIRROR_FINGERS):
    """Gate and diffusion nets of the two islands of the mirror row.

    MB sits in the middle with half of MT on each side, sharing its source
    with the MT finger on its left, and a VSS dummy closes each end.
    """
    half = fingers // 2
    left_gates = ["VSS"] + ["NBIAS"] * half + ["IBIAS"]
    left_diffusions = ["VSS"] + ["VSS" if index % 2 == 0 else "TAIL" for index in range(half + 1)] + ["IBIAS"]
    right_gates = ["NBIAS"] * half + ["VSS"]
    right_diffusions = ["VSS" if index % 2 == 0 else "TAIL" for index in range(half + 1)] + ["VSS"]
    return (left_gates, left_diffusions), (right_gates, right_diffusions)


def ordered_strips(terminals, diffusion):
    """Every strip of a row, left to right, one for each diffusion."""
    found = [box for net in terminals for box in strips(terminals, net, diffusion)]
    return sorted(found, key=lambda box: box.left)


def ordered_heads(terminals, diffusion):
    """Every gate head of a row, left to right."""
    found = [box for net in terminals for box in heads(terminals, net, diffusion)]
    return sorted(found, key=lambda box: box.left)


def draw_tail_bias(layout, name="tail_bias"):
    """Draw the tail mirror with its diode, enable switch and inverter."""
    cell = layout.create_cell(name)

    def um(value):
        return to_dbu(layout, value)

    clearance = um(RING_CLEARANCE)
    line = um(LINE_WIDTH)
    metal_space = um(METAL_SPACE)
    port = um(PORT_WIDTH)
    supply = um(SUPPLY_PORT_WIDTH)

    # MIRROR ROW
    # The dummies take their heads below the row so that the NBIAS bar can
    # run on past the right dummy to the logic.
    (left_gates, left_diffusions), (right_gates, right_diffusions) = mirror_order()
    left_sides = ["below"] + ["above"] * (len(left_gates) - 1)
    right_sides = ["above"] * (len(right_gates) - 1) + ["below"]
    left_island, left_terms = draw_mos(layout, f"{name}_mirror_left", "n", MIRROR_WIDTH, MIRROR_LENGTH,
                                       left_gates, left_diffusions, heads=left_sides)
    right_island, right_terms = draw_mos(layout, f"{name}_mirror_right", "n", MIRROR_WIDTH, MIRROR_LENGTH,
                                         right_gates, right_diffusions, heads=right_sides)
    left_diff = left_island.bbox_per_layer(layout.layer(*DIFF))
    right_x = left_diff.right + um(ISLAND_GAP)
    left = place(cell, left_island, left_terms, 0, 0)
    right = place(cell, right_island, right_terms, right_x, 0)
    right_diff = right_island.bbox_per_layer(layout.layer(*DIFF)).moved(right_x, 0)
    row = left_diff + right_diff
    left_strips = ordered_strips(left, left_diff)
    right_strips = ordered_strips(right, right_diff)
    left_heads = ordered_heads(left, left_diff)
    right_heads = ordered_heads(right, right_diff)
    drain = left_strips[-1]
    diode_head = left_heads[-1]

    # The implant is filled across the island gap, which is narrower than
    # the nsdm spacing.
    implant = um(IMPLANT_OVER_DIFF)
    insert(layout, cell, NSDM, db.Box(left_diff.right, row.bottom - implant, right_diff.left, row.top + implant))

    # LOGIC DEVICES
    small, small_terms = draw_mos(layout, f"{name}_enable", "n", LOGIC_WIDTH, LOGIC_LENGTH,
                                  ["ENB", "EN"], ["VSS", "NBIAS", "IBIAS"], heads="below")
    inverter_n, inverter_n_terms = draw_mos(layout, f"{name}_inv_n", "n", LOGIC_WIDTH, LOGIC_LENGTH,
                                            ["EN"], ["ENB", "VSS"], heads="above")
    inverter_p, inverter_p_terms = draw_mos(layout, f"{name}_inv_p", "p", LOGIC_WIDTH, LOGIC_LENGTH,
                                            ["EN"], ["VDD", "ENB"], heads="above")
    logic_row = small.bbox_per_layer(layout.layer(*DIFF))
    inverter_row = inverter_n.bbox_per_layer(layout.layer(*DIFF))

    # LOGIC PLAN
    # XMOFF and XMEN share the NBIAS diffusion. The ENB strips of both
    # inverter devices sit under XMOFF's gate head, so one met2 column joins
    # all three, and the column is placed as close to the mirror as the
    # nested n-well allows.
    enb_x = ordered_heads(small_terms, logic_row)[0].center().x
    inverter_n_dx = enb_x - inverter_n_terms["ENB"][0].center().x
    inverter_p_dx = enb_x - inverter_p_terms["ENB"][0].center().x
    ntap_left = inverter_p_dx - clearance - um(RING_WIDTH)
    small_x = right_diff.right + um(NTAP_TO_NDIFF) - ntap_left
    small_y = row.top - logic_row.height()
    logic = place(cell, small, small_terms, small_x, small_y)
    logic_diff = logic_row.moved(small_x, small_y)
    vss_strip, nbias_strip, ibias_strip = ordered_strips(logic, logic_diff)
    enb_head, en_head = ordered_heads(logic, logic_diff)

    en_top = en_head.top
    en_bottom = en_top - um(EN_BAR)
    inverter_n_y = en_bottom - inverter_n_terms["EN"][0].bottom
    inv_n = place(cell, inverter_n, inverter_n_terms, small_x + inverter_n_dx, inverter_n_y)
    inv_n_diff = inverter_row.moved(small_x + inverter_n_dx, inverter_n_y)
    inv_n_head = inv_n["EN"][0]

    ntap_inner_top = inv_n_diff.bottom - um(NTAP_TO_NDIFF) - um(RING_WIDTH)
    inverter_p_y = ntap_inner_top - clearance - inverter_p_terms["EN"][0].top
    inv_p = place(cell, inverter_p, inverter_p_terms, small_x + inverter_p_dx, inverter_p_y)
    inv_p_diff = inverter_row.moved(small_x + inverter_p_dx, inverter_p_y)
    inv_p_head = inv_p["EN"][0]

    en_via_left = inv_n_diff.right + um(PORT_SPACE)
    en_via = db.Box(en_via_left, en_bottom, en_via_left + port, en_top)
    en_line_left = en_via.center().x - line // 2
    en_line = db.Box(en_line_left, inv_p_head.bottom, en_line_left + line, en_top)

    # RINGS
    ntap_inner = db.Box(inv_p_diff.left - clearance, inv_p_diff.bottom - clearance,
                        en_line.right + clearance, inv_p_head.top + clearance)
    ntap, ntap_sides = draw_ntap_ring(layout, f"{name}_ntap", ntap_inner, RING_WIDTH)
    ntap_outer = ntap_inner.enlarged(um(RING_WIDTH))
    nbias_top = diode_head.bottom + um(NBIAS_BAR)
    ptap_inner = db.Box(row.left - clearance, min(row.bottom - 2 * clearance, ntap_outer.bottom - um(NTAP_TO_PTAP)),
                        max(ntap_outer.right + um(NTAP_TO_PTAP), en_via.right + clearance), nbias_top + clearance)
    ptap, ptap_sides = draw_ptap_ring(layout, f"{name}_ptap", ptap_inner, RING_WIDTH)
    for ring in (ptap, ntap):
        cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    ring_left, ring_right = ptap_sides[2:]

    # DUMMY TIES
    for head, strip in ((left_heads[0], left_strips[0]), (right_heads[-1], right_strips[-1])):
        insert(layout, cell, MET1, db.Box(strip.left, head.top, strip.right, strip.bottom))
        insert(layout, cell, MET1, db.Box(min(head.left, strip.left), head.bottom, max(head.right, strip.right), head.top))

    # NBIAS BARS
    # The right bar runs on to XMEN's source, and a low met2 bridge joins it
    # to the left bar under MB's diode landing.
    bar_bottom = diode_head.bottom
    left_bar = db.Box(left_heads[1].left, bar_bottom, left_heads[-2].right, nbias_top)
    right_bar = db.Box(right_heads[0].left, bar_bottom, nbias_strip.right + um(0.1), nbias_top)
    insert(layout, cell, MET1, [left_bar, right_bar])
    insert(layout, cell, MET1, db.Box(nbias_strip.left, nbias_strip.top, nbias_strip.right, bar_bottom + line))
    bridge_top = bar_bottom + um(BRIDGE_HEIGHT)
    bridge = db.Box(left_bar.right - um(0.6), bar_bottom, right_bar.left + um(0.6), bridge_top)
    insert(layout, cell, MET2, bridge)
    via1_stack(layout, cell, db.Box(bridge.left, bar_bottom, left_bar.right, bridge_top))
    via1_stack(layout, cell, db.Box(right_bar.left, bar_bottom, bridge.right, bridge_top))

    # DIODE AND IBIAS
    ibias_bottom = bridge_top + metal_space
    landing = db.Box(diode_head.left, ibias_bottom, drain.right, nbias_top)
    ibias_pad = db.Box(ibias_strip.left, ibias_bottom, ibias_strip.left + port, nbias_top)
    insert(layout, cell, MET1, [landing, ibias_pad])
    insert(layout, cell, MET1, db.Box(drain.left, drain.top, drain.right, ibias_bottom))
    insert(layout, cell, MET1, db.Box(ibias_strip.left, ibias_strip.top, ibias_strip.right, ibias_bottom))
    insert(layout, cell, MET2, db.Box(landing.left, ibias_bottom, ibias_pad.right, nbias_top))
    via1_stack(layout, cell, landing)
    stack_to_met3(layout, cell, ibias_pad)

    # TAIL AND VSS BARS
    tail_track, vss_track = row_bars(layout, row)
    tail_bar = db.Box(row.left, tail_track[0], row.right, tail_track[1])
    vss_bar = db.Box(ring_left.left - supply, vss_track[0], row.right, vss_track[1])
    insert(layout, cell, MET2, [tail_bar, vss_bar])
    for net, track in (("TAIL", tail_track), ("VSS", vss_track)):
        for strip in strips(left, net, left_diff) + strips(right, net, right_diff):
            via1_stack(layout, cell, db.Box(strip.left, track[0], strip.right, track[1]))
    via1_stack(layout, cell, db.Box(ring_left.left, vss_track[0], ring_left.right, vss_track[1]))
    via2_stack(layout, cell, tail_bar)

    # The met2 tie from XMOFF's source to the VSS bar stops short of the
    # strip's lower end, which keeps it clear of the ENB column under the row.
    tie = db.Box(row.right - line, vss_strip.bottom + metal_space, vss_strip.right, vss_track[1])
    insert(layout, cell, MET2, tie)
    via1_stack(layout, cell, db.Box(vss_strip.left, tie.bottom, vss_strip.right, tie.top))

    # EN BAR AND INVERTER GATES
    insert(layout, cell, MET1, db.Box(en_head.left, en_bottom, en_via.right, en_top))
    insert(layout, cell, MET1, db.Box(inv_n_head.left, inv_n_head.bottom, en_head.left + line, inv_n_head.top))
    insert(layout, cell, MET1, db.Box(inv_p_head.left, inv_p_head.bottom, en_line.right, inv_p_head.top))
    stack_to_met3(layout, cell, en_via)
    insert(layout, cell, MET2, en_line)
    via1_stack(layout, cell, db.Box(en_line.left, inv_p_head.bottom, en_line.right, inv_p_head.top))

    # ENB COLUMN
    enb_strip_n = strips(inv_n, "ENB", inv_n_diff)[0]
    enb_strip_p = strips(inv_p, "ENB", inv_p_diff)[0]
    column = db.Box(enb_strip_n.left, enb_strip_p.bottom, enb_strip_n.right, enb_head.top)
    insert(layout, cell, MET2, column)
    via1_stack(layout, cell, db.Box(column.left, enb_head.bottom, column.right, enb_head.top))
    via1_stack(layout, cell, enb_strip_n)
    via1_stack(layout, cell, enb_strip_p)

    # INVERTER SUPPLIES
    for strip in strips(inv_n, "VSS", inv_n_diff):
        insert(layout, cell, MET1, db.Box(strip.left, strip.bottom, ring_right.left, strip.bottom + port))
    for strip in strips(inv_p, "VDD", inv_p_diff):
        insert(layout, cell, MET1, db.Box(strip.left, ntap_inner.bottom, strip.right, strip.bottom))
    vdd_ring = ntap_sides[0]
    vdd_x = vdd_ring.left + um(PORT_SPACE)
    stack_to_met3(layout, cell, db.Box(vdd_x, vdd_ring.bottom, vdd_x + supply, vdd_ring.top))

    # MET3 PORTS
    frame = cell.bbox()
    ports = {
        "TAIL": db.Box(row.left, frame.bottom, row.right, tail_track[1]),
        "VSS": db.Box(vss_bar.left, vss_track[0], ring_left.left, vss_track[1]),
        "IBIAS": db.Box(ibias_pad.left, ibias_pad.bottom, ibias_pad.right, frame.top),
        "EN": db.Box(en_via.left, en_via.bottom, frame.right, en_via.top),
        "VDD": db.Box(vdd_x, frame.bottom, vdd_x + supply, vdd_ring.top),
    }
    via2_stack(layout, cell, ports["VSS"])
    for net, box in ports.items():
        insert(layout, cell, MET3, box)
        label(layout, cell, MET3, box, net)
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tail_bias.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_tail_bias(layout)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")
    for net, port in port_boxes(layout, cell).items():
        print(f"  {net}: {port.to_dtype(layout.dbu)}")


if __name__ == "__main__":
    main()
