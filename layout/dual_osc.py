#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from cap_bank import TM_SIDES, draw_cap_bank, on_grid  # noqa: E402
from core_pair import draw_core_pair  # noqa: E402
from primitives.guard_ring import DEFAULT_WIDTH as RING_WIDTH  # noqa: E402
from primitives.mim import MET4, via3_stack  # noqa: E402
from primitives.mos import (  # noqa: E402
    MET1, MET2, MET3, TAP, insert, port_boxes, snap, to_dbu, via1_stack, via2_stack,
)
from primitives.switch import draw_switch  # noqa: E402
from sizes import read_sizes  # noqa: E402
from tail_dac import draw_tail_dac, ptap_frame, tail_dac_ports  # noqa: E402
from tank_cap import draw_tank_cap  # noqa: E402

# SIZES, um
CELL_GAP = 3.0

# The shorting switch is sized between two failures. At twice this width its on-resistance let the swing before
# release settle too far under the swing after it, and start-up at the cold corner missed. At half this width,
# with the trim banks, the shorted tank 1 still set the tone before release at ss_hot, and state 2 was lost.
SWITCH_N_WIDTH = 10.0
SWITCH_P_WIDTH = 20.0
RAIL_HEIGHT = 2.0
STACK_WIDTH = 2.0
BRIDGE_WIDTH = 2.0
SINK_MARGIN = 1.0
PLATE_OVERLAP = 8.0
PIN_DEPTH = 1.5
SUPPLY_WIDTH = 1.5
STRAP_HEIGHT = 4.0
STRAP_START = 3.0
ROUTE_HEIGHT = 2.5
ROUTE_OVERLAP = 0.5
FEED_SPACE = 0.4
JUNCTION_HEIGHT = 0.8

# The banks keep 0.3 um from the switches, met2 to met2, and the VDD climb
# between them keeps 0.4 um from the switch's met3.
BANK_SPACE = 0.3
CLIMB_SPACE = 0.4

LABELS = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
CODE_PINS = tuple(f"TAIL[{bit}]" for bit in range(4))
PINS = ("VDD", "VSS", "IBIAS", "TA", "TM", "TB", "EN", "SHORT1", "SHORT2") + CODE_PINS

# Bank 1 lies between TA and TM beside tank 1, bank 2 between TM and TB.
BANKS = (1, 2)


def bank_pins(sizes):
    """CAP1[b] and CAP2[b] for every bit of the banks in the sizes."""
    return tuple(f"CAP{bank}[{bit}]" for bank in BANKS for bit in range(sizes[f"bank{bank}"]["bits"]))


def pin_names(sizes):
    return PINS + bank_pins(sizes)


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


def place(top, child, x, y):
    trans = db.Trans(x, y)
    top.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def ring_frame(layout, cell, trans):
    """Outer box of the tap ring of a cell whose only tap is its guard ring."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*TAP))).bbox().transformed(trans)


def mirrored(box, axis):
    """A box reflected about the vertical line x = axis."""
    return db.Box(2 * axis - box.right, box.bottom, 2 * axis - box.left, box.top)


def draw_dual_osc(layout, sizes=None):
    if sizes is None:
        sizes = read_sizes()
    top = layout.create_cell("dual_osc")

    def um(value):
        return to_dbu(layout, value)

    gap = um(CELL_GAP)
    stack_width = um(STACK_WIDTH)
    bridge = um(BRIDGE_WIDTH)
    ring = um(RING_WIDTH)

    # CELLS
    dac = draw_tail_dac(layout, sizes["tail_dac"])
    pair_n = draw_core_pair(layout, "n", sizes["pair"])
    pair_p = draw_core_pair(layout, "p", sizes["pair"])
    switch = draw_switch(layout, "short_switch", n_width=SWITCH_N_WIDTH, n_fingers=1, p_width=SWITCH_P_WIDTH, p_fingers=1)
    tanks = {}
    for bank in BANKS:
        units, side = sizes[f"bank{bank}"]["fixed_units"], on_grid(sizes[f"bank{bank}"]["fixed_side"])
        tanks[bank] = draw_tank_cap(layout, f"tank{bank}", units, side, side, columns=1)
    tank1, tank2 = tanks[1], tanks[2]
    banks = {bank: draw_cap_bank(layout, f"cap_bank{bank}", sizes[f"bank{bank}"], TM_SIDES[bank]) for bank in BANKS}

    # DAC ON THE VSS RAIL
    # The DAC's reference diode sits at its own x = 0, which is the block's centre line.
    axis = 0
    vss_rail_top = um(RAIL_HEIGHT)
    dac_trans = place(top, dac, axis, vss_rail_top + gap - dac.bbox().bottom)
    dac_frame = dac.bbox().transformed(dac_trans)
    dac_ports = {net: [box.transformed(dac_trans) for box in boxes] for net, boxes in tail_dac_ports(layout, dac).items()}
    dac_ring = ptap_frame(layout, dac).transformed(dac_trans)

    # PAIRS ABOVE THE DAC, EACH CENTRED ON THE AXIS
    bars = {}
    frames = {}
    rings = {}
    y = dac_frame.top + gap
    for polarity, pair in (("n", pair_n), ("p", pair_p)):
        local = port_boxes(layout, pair, MET2)
        x = axis - (local["TA"].left + local["TA"].right) // 2
        trans = place(top, pair, x, y - pair.bbox().bottom)
        frames[polarity] = pair.bbox().transformed(trans)
        rings[polarity] = ring_frame(layout, pair, trans)
        bars[polarity] = {net: box.transformed(trans) for net, box in local.items()}
        y = frames[polarity].top + gap
    n_frame, p_frame = frames["n"], frames["p"]

    # SWITCHES BESIDE THE PAIRS
    # Switch 2 is switch 1 mirrored about the axis, so that TB meets at its outer port A the same wiring that
    # TA meets at switch 1's. Its A port takes TB and its B port TM, the other way round from the schematic,
    # which LVS accepts since the gate's devices are the same from either side.
    local = port_boxes(layout, switch)
    switch_frame = switch.bbox()
    pairs_left = min(n_frame.left, p_frame.left)
    pairs_right = max(n_frame.right, p_frame.right)
    x1 = min(pairs_left, 2 * axis - pairs_right) - gap - switch_frame.right
    switch_y = dac_frame.top + gap - switch_frame.bottom
    switch1_trans = place(top, switch, x1, switch_y)
    switch2_trans = db.Trans(db.Trans.M90, 2 * axis - x1, switch_y)
    top.insert(db.CellInstArray(switch.cell_index(), switch2_trans))
    switch1 = {net: box.transformed(switch1_trans) for net, box in local.items()}
    switch2 = {net: box.transformed(switch2_trans) for net, box in local.items()}
    switch1_frame = switch_frame.transformed(switch1_trans)
    switch2_frame = switch_frame.transformed(switch2_trans)
    active_top = max(p_frame.top, switch1["VDD"].top)

    # BANKS BESIDE THE PAIRS
    # The banks stand on the DAC's ends, level with the pairs. Both are
    # mirrored, so that the TA and TB spines face the core at mirrored
    # places and the TM spines lie outside.
    bank_y = dac_frame.top + gap
    inner = {1: switch1_frame.left - um(BANK_SPACE), 2: switch2_frame.right + um(BANK_SPACE)}
    bank_trans = {}
    for bank, (cell, _) in banks.items():
        frame = cell.bbox()
        x = inner[bank] + frame.left if bank == 1 else inner[bank] + frame.right
        bank_trans[bank] = db.Trans(db.Trans.M90, x, bank_y - frame.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), bank_trans[bank]))
    bank_ports = {bank: {net: box.transformed(bank_trans[bank]) for net, box in ports.items()}
                  for bank, (_, ports) in banks.items()}
    bank_frames = {bank: cell.bbox().transformed(bank_trans[bank]) for bank, (cell, _) in banks.items()}
    tm_spines = {bank: bank_ports[bank]["Q" if TM_SIDES[bank] == "XB" else "P"] for bank in BANKS}
    facing = {1: bank_ports[1]["P"], 2: bank_ports[2]["Q"]}

    # RAILS, SYMMETRIC ABOUT THE AXIS
    # VDD runs above the pairs and the switches. Its climbs from the gap
    # above the DAC rise on met3 beside the switches, over the banks' edges,
    # where the banks have only the ends of their CAP lines on met2.
    outer = max(axis - bank_frames[1].left, bank_frames[2].right - axis, axis - dac_frame.left + gap,
                dac_frame.right - axis + gap)
    supply = um(SUPPLY_WIDTH)
    vdd_rail = db.Box(switch1_frame.left, active_top + gap, switch2_frame.right, active_top + gap + um(RAIL_HEIGHT))
    vss_rail = db.Box(axis - outer, 0, axis + outer, vss_rail_top)
    insert(layout, top, MET2, [vdd_rail, vss_rail])
    climbs = {1: switch1_frame.left - um(CLIMB_SPACE) - supply}
    climbs[2] = 2 * axis - climbs[1] - supply

    # TANKS ABOVE THE RAIL
    tank_y = vdd_rail.top + gap - min(tank1.bbox().bottom, tank2.bbox().bottom)
    tank1_trans = place(top, tank1, axis - gap // 2 - tank1.bbox().right, tank_y)
    tank2_trans = place(top, tank2, axis + gap // 2 - tank2.bbox().left, tank_y)
    tank1_frame = tank1.bbox().transformed(tank1_trans)
    tank2_frame = tank2.bbox().transformed(tank2_trans)
    tm_bus = db.Box(tank1_frame.left, tank1_frame.bottom, tank2_frame.right, tank1_frame.bottom + um(1.0))
    insert(layout, top, MET3, tm_bus)

    # TA AND TB TO THE TANKS
    # Each tank node rises on met4 from the pairs into its tank's top plate. The pairs put TA's bars below
    # TB's, so each bar takes a met3 lead of the same length to the pair's middle height, where a via3 stack
    # meets the riser. TB's stacks and leads are TA's mirrored about the centre line and about each pair's
    # middle, so both nodes see the same wiring.
    inset = min(axis - bars["n"]["TA"].left, axis - bars["p"]["TA"].left,
                bars["n"]["TB"].right - axis, bars["p"]["TB"].right - axis)
    junction = um(JUNCTION_HEIGHT)
    junctions = {}
    for polarity in ("n", "p"):
        middle = snap(layout, (bars[polarity]["TA"].bottom + bars[polarity]["TB"].top) // 2)
        junctions[polarity] = (middle - junction // 2, middle + junction // 2)
    riser_bottom = junctions["n"][0]
    ta_riser = db.Box(axis - inset, riser_bottom, axis - inset + stack_width, tank1_frame.bottom + um(PLATE_OVERLAP))
    for net, riser in (("TA", ta_riser), ("TB", mirrored(ta_riser, axis))):
        for polarity in ("n", "p"):
            bar = bars[polarity][net]
            low, high = junctions[polarity]
            stack(layout, top, db.Box(riser.left, bar.bottom, riser.right, bar.top), 2, 3)
            insert(layout, top, MET3, db.Box(riser.left, min(bar.bottom, low), riser.right, max(bar.top, high)))
            stack(layout, top, db.Box(riser.left, low, riser.right, high), 3, 4)
        insert(layout, top, MET4, riser)

    # SINK FROM THE DAC TO THE N PAIR, CLEAR OF THE TA AND TB STACKS
    # The lead runs on past the sink bar to the top of TB's bar, so that it crosses both drain bars alike.
    sink_bar = bars["n"]["SINK"]
    sink_port = dac_ports["SINK"][0]
    half = inset - stack_width - um(SINK_MARGIN)
    insert(layout, top, MET3, db.Box(axis - half, sink_port.top - um(1.0), axis + half, bars["n"]["TB"].top))
    stack(layout, top, db.Box(axis - half, sink_bar.bottom, axis + half, sink_bar.top), 2, 3)

    # TA AND TB TO THE SWITCHES AND BANKS
    # A strap through the lowest row of each tank joins its top plate to the
    # facing spine of its bank, and the switch's outer port rises into it.
    # The TB strap is the TA strap mirrored.
    strap_bottom = tank1_frame.bottom + um(STRAP_START)
    strap = db.Box(facing[1].left, strap_bottom, tank1_frame.left + um(PLATE_OVERLAP), strap_bottom + um(STRAP_HEIGHT))
    for spine in facing.values():
        if strap.bottom < spine.bottom or strap.top > spine.top:
            raise ValueError("the tank straps miss a bank spine")
    insert(layout, top, MET4, [strap, mirrored(strap, axis)])
    for ports, outer_port, inner_port in ((switch1, "A", "B"), (switch2, "A", "B")):
        outer_box = ports[outer_port]
        lead = db.Box(outer_box.left, outer_box.top - um(3.0), outer_box.right, strap.top)
        stack(layout, top, db.Box(lead.left, lead.bottom, lead.right, outer_box.top), 3, 4)
        insert(layout, top, MET4, lead)
        inner_box = ports[inner_port]
        insert(layout, top, MET3, db.Box(inner_box.left, inner_box.top - um(1.0), inner_box.right, tm_bus.top))

    # TM FROM THE BANKS
    # Each bank's TM spine meets a met4 route in the gap above the DAC,
    # which drops onto the inner port of the switch beside it and so reaches
    # the TM bus. The route rises into the spine only, since the bank's TA
    # or TB plates start a little above its bottom edge.
    route_top = bank_y
    route_bottom = route_top - um(ROUTE_HEIGHT)
    for spine, ports, inner_port in ((tm_spines[1], switch1, "B"), (tm_spines[2], switch2, "B")):
        port = ports[inner_port]
        route = db.Box(min(spine.left, port.left), route_bottom, max(spine.right, port.right), route_top)
        insert(layout, top, MET4, [route, db.Box(spine.left, route_top, spine.right, route_top + um(ROUTE_OVERLAP))])
        insert(layout, top, MET3, db.Box(port.left, route_bottom, port.right, port.bottom + um(1.0)))
        via3_stack(layout, top, db.Box(port.left, route_bottom, port.right, route_top))

    # SUPPLIES
    # The DAC's VSS leaves beside IBIAS straight down to the rail. Its VDD
    # leaves both top corners on met2 through the gap above it, which also
    # takes each bank's VDD, and climbs beside the switches to the VDD rail.
    for box in dac_ports["VSS"]:
        insert(layout, top, MET3, db.Box(box.left, vss_rail.bottom, box.right, box.bottom + um(1.0)))
        stack(layout, top, db.Box(box.left, vss_rail.bottom, box.right, vss_rail.top), 2, 3)
    feed_bottom = dac_frame.top + um(FEED_SPACE)
    for box in dac_ports["VDD"]:
        bank = 1 if box.right < axis else 2
        lift = db.Box(box.left, box.top - um(1.0), box.right, feed_bottom + supply)
        insert(layout, top, MET3, lift)
        via2_stack(layout, top, db.Box(lift.left, feed_bottom, lift.right, feed_bottom + supply))
        column = climbs[bank]
        vdd = bank_ports[bank]["VDD"]
        feed = db.Box(min(box.left, column, vdd.left), feed_bottom, max(box.right, column + supply, vdd.right),
                      feed_bottom + supply)
        insert(layout, top, MET2, [feed, db.Box(vdd.left, feed_bottom, vdd.right, vdd.bottom + um(1.0))])
        via2_stack(layout, top, db.Box(column, feed_bottom, column + supply, feed_bottom + supply))
        climb = db.Box(column, feed_bottom, column + supply, vdd_rail.top)
        if bank == 1:
            landing = db.Box(column, vdd_rail.bottom, vdd_rail.left + supply, vdd_rail.top)
        else:
            landing = db.Box(vdd_rail.right - supply, vdd_rail.bottom, column + supply, vdd_rail.top)
        insert(layout, top, MET3, [climb, landing])
        via2_stack(layout, top, db.Box(max(landing.left, vdd_rail.left), landing.bottom,
                                       min(landing.right, vdd_rail.right), landing.top))
    for box in [switch1["VDD"], switch2["VDD"]]:
        insert(layout, top, MET3, db.Box(box.left, box.top - um(1.0), box.right, vdd_rail.top))
        stack(layout, top, db.Box(box.left, vdd_rail.bottom, box.right, vdd_rail.top), 2, 3)
    for ports in bank_ports.values():
        vss = ports["VSS"]
        insert(layout, top, MET2, db.Box(vss.left, vss_rail.bottom, vss.right, vss.bottom + um(1.0)))

    # RINGS
    # The rings of the n pair and of both switches meet the DAC's ring on
    # met1, and the p pair's ring joins the VDD rail.
    bridge_top = dac_ring.top - ring
    n_ring = rings["n"]
    for column in (n_ring.left, n_ring.right - bridge):
        insert(layout, top, MET1, db.Box(column, bridge_top, column + bridge, n_ring.bottom + ring))
    switch_taps = db.Region(switch.begin_shapes_rec(layout.layer(*TAP))).merged()
    switch_ring = min((polygon.bbox() for polygon in switch_taps.each()), key=lambda box: box.bottom)
    for trans in (switch1_trans, switch2_trans):
        lowest = switch_ring.transformed(trans)
        middle = (lowest.left + lowest.right) // 2 // 10 * 10
        insert(layout, top, MET1, db.Box(middle - bridge // 2, bridge_top, middle + bridge // 2, lowest.bottom + ring))
    p_ring = rings["p"]
    for column in (p_ring.left + um(3.0), p_ring.right - um(3.0) - bridge):
        insert(layout, top, MET2, db.Box(column, p_ring.top - ring, column + bridge, vdd_rail.top))
        via1_stack(layout, top, db.Box(column, p_ring.top - ring, column + bridge, p_ring.top))

    # CONTROL AND BIAS PINS TO THE BOTTOM EDGE
    depth = um(PIN_DEPTH)
    pins = {}
    leads = [("SHORT1", switch1["CTRL"]), ("SHORT2", switch2["CTRL"]), ("IBIAS", dac_ports["IBIAS"][0]),
             ("EN", dac_ports["EN"][0])] + [(name, dac_ports[name][0]) for name in CODE_PINS]
    for name, box in leads:
        pins[name] = (MET3, db.Box(box.left, -depth, box.right, box.bottom + um(1.0)))
    for bank, ports in bank_ports.items():
        for bit in range(sizes[f"bank{bank}"]["bits"]):
            box = ports[f"CAP[{bit}]"]
            pins[f"CAP{bank}[{bit}]"] = (MET3, db.Box(box.left, -depth, box.right, box.bottom + um(1.0)))
    pins["VSS"] = (MET2, vss_rail)
    pins["VDD"] = (MET2, vdd_rail)
    pins["TM"] = (MET3, tm_bus)
    for name, frame in (("TA", tank1_frame), ("TB", tank2_frame)):
        centre = frame.center()
        pins[name] = (MET4, db.Box(centre.x - um(2.0), centre.y - um(2.0), centre.x + um(2.0), centre.y + um(2.0)))
    for name in pin_names(sizes):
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
