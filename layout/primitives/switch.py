import klayout.db as db

from .guard_ring import draw_ntap_ring, draw_ptap_ring
from .mos import DIFF, HVI, MET1, MET2, MET3, draw_mos, insert, label, port_boxes, to_dbu, via1_stack, via2_stack

# SIZES, um
RING_WIDTH = 0.6
RING_CLEARANCE = 0.5
CONTROL_BAR = 1.2
HEAD_SPACE = 0.3
BAR_MARGIN = 0.3
BAR_GAP = 0.4
LINE_WIDTH = 0.4
LINE_SPACE = 0.6
STRAP_WIDTH = 3.0
PORT_WIDTH = 1.0
SUPPLY_PORT_WIDTH = 1.5
PORT_SPACE = 0.4

# An n-tap and a p-tap keep 0.76 um apart under the thick-oxide rules,
# more than the well spacing alone asks for.
RING_GAP = 0.8

def alternating(first, second, fingers):
    """Diffusion nets of a row whose fingers alternate between two nets."""
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def place(cell, child, terminals, x, y):
    """Insert a child cell at (x, y) and move its terminal boxes with it."""
    shift = db.Trans(x, y)
    cell.insert(db.CellInstArray(child.cell_index(), shift))
    return {net: [box.transformed(shift) for box in boxes] for net, boxes in terminals.items()}


def diffusion_of(layout, child):
    return child.bbox_per_layer(layout.layer(*DIFF))


def heads(terminals, net, diffusion):
    """Gate head pads of a net, those met1 boxes outside the diffusion rows."""
    return [box for box in terminals[net] if box.bottom >= diffusion.top or box.top <= diffusion.bottom]


def strips(terminals, net, diffusion):
    """Source and drain strips of a net, those met1 boxes on the diffusion."""
    return [box for box in terminals[net] if box.bottom >= diffusion.bottom and box.top <= diffusion.top]


def stack_to_met3(layout, cell, box):
    """Via1, met2 and via2 over a met1 box, for a met3 shape drawn by the caller."""
    insert(layout, cell, MET2, box)
    via1_stack(layout, cell, box)
    via2_stack(layout, cell, box)


def row_bars(layout, diffusion):
    """Lower and upper met2 bar tracks inside a row's diffusion, in dbu."""
    margin = to_dbu(layout, BAR_MARGIN)
    half_gap = to_dbu(layout, BAR_GAP) // 2
    middle = (diffusion.bottom + diffusion.top) // 2 // 10 * 10
    return (diffusion.bottom + margin, middle - half_gap), (middle + half_gap, diffusion.top - margin)


def draw_switch(layout, name, n_width=10, n_fingers=2, p_width=10, p_fingers=4, inverter_width=2, length=0.5):
    """Draw the transmission gate between A and B with its control inverter."""
    cell = layout.create_cell(name)

    def um(value):
        return to_dbu(layout, value)

    # DEVICES
    pass_n, pass_n_terms = draw_mos(layout, f"{name}_pass_n", "n", n_width, length,
                                    ["CTRL"] * n_fingers, alternating("A", "B", n_fingers), heads="above")
    pass_p, pass_p_terms = draw_mos(layout, f"{name}_pass_p", "p", p_width, length,
                                    ["CTRLB"] * p_fingers, alternating("B", "A", p_fingers), heads="below")
    inverter_n, inverter_n_terms = draw_mos(layout, f"{name}_inv_n", "n", inverter_width, length,
                                            ["CTRL"], ["VSS", "CTRLB"], heads="below")
    inverter_p, inverter_p_terms = draw_mos(layout, f"{name}_inv_p", "p", inverter_width, length,
                                            ["CTRL"], ["CTRLB", "VDD"], heads="above")
    n_row = diffusion_of(layout, pass_n)
    p_row = diffusion_of(layout, pass_p)
    inverter_row = diffusion_of(layout, inverter_n)
    control_bar = um(CONTROL_BAR)
    clearance = um(RING_CLEARANCE)
    line = um(LINE_WIDTH)

    # HORIZONTAL PLAN
    # The inverters overlap by one end so that their CTRLB strips share a
    # column, and the CTRL line runs to the right of both.
    overlap = inverter_row.width() - um(0.3)
    group = overlap + inverter_row.width() + um(LINE_SPACE) + line + um(PORT_WIDTH)
    inverter_n_x = -(group // 2) // 10 * 10
    inverter_p_x = inverter_n_x + overlap
    pass_n_x = -(n_row.width() // 2) // 10 * 10
    pass_p_x = -(p_row.width() // 2) // 10 * 10

    # VERTICAL PLAN, N SIDE
    n_terms = place(cell, pass_n, pass_n_terms, pass_n_x, 0)
    n_diff = n_row.moved(pass_n_x, 0)
    ctrl_heads = heads(n_terms, "CTRL", n_diff)
    ctrl_bottom = min(box.bottom for box in ctrl_heads)
    ctrl_top = ctrl_bottom + control_bar
    inverter_n_y = ctrl_top - inverter_n_terms["CTRL"][0].top
    inv_n = place(cell, inverter_n, inverter_n_terms, inverter_n_x, inverter_n_y)
    inv_n_diff = inverter_row.moved(inverter_n_x, inverter_n_y)
    n_inner_top = inv_n_diff.top + clearance
    n_outer_top = n_inner_top + um(RING_WIDTH)

    # VERTICAL PLAN, P SIDE
    p_inner_bottom = n_outer_top + um(RING_GAP) + um(RING_WIDTH)
    inverter_p_y = p_inner_bottom + clearance
    inv_p = place(cell, inverter_p, inverter_p_terms, inverter_p_x, inverter_p_y)
    inv_p_diff = inverter_row.moved(inverter_p_x, inverter_p_y)
    inv_p_head = inv_p["CTRL"][0]
    ctrlb_bottom = inv_p_head.top + um(HEAD_SPACE)
    ctrlb_top = ctrlb_bottom + control_bar
    pass_p_y = ctrlb_top - max(box.top for box in heads(pass_p_terms, "CTRLB", p_row))
    p_terms = place(cell, pass_p, pass_p_terms, pass_p_x, pass_p_y)
    p_diff = p_row.moved(pass_p_x, pass_p_y)

    # CONTROL COLUMNS
    ctrlb_strip_n = strips(inv_n, "CTRLB", inv_n_diff)[0]
    ctrlb_strip_p = strips(inv_p, "CTRLB", inv_p_diff)[0]
    ctrl_line_left = inv_p_diff.right + um(LINE_SPACE) - line
    ctrl_line = db.Box(ctrl_line_left, ctrl_bottom, ctrl_line_left + line, inv_p_head.top)
    ctrl_port_x = (ctrl_line.left - (um(PORT_WIDTH) - line) // 2) // 10 * 10
    ctrl_via = db.Box(ctrl_port_x, ctrl_bottom, ctrl_port_x + um(PORT_WIDTH), ctrl_top)

    # RINGS
    lefts = [n_diff.left, p_diff.left, inv_n_diff.left, ctrl_via.left]
    rights = [n_diff.right, p_diff.right, inv_p_diff.right, ctrl_via.right]
    inner_left = min(lefts) - clearance
    inner_right = max(rights) + clearance
    n_inner = db.Box(inner_left, n_diff.bottom - clearance, inner_right, n_inner_top)
    p_inner = db.Box(inner_left, p_inner_bottom, inner_right, p_diff.top + clearance)
    ptap, n_sides = draw_ptap_ring(layout, f"{name}_ptap", n_inner, RING_WIDTH)
    ntap, p_sides = draw_ntap_ring(layout, f"{name}_ntap", p_inner, RING_WIDTH)
    cell.insert(db.CellInstArray(ptap.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(ntap.cell_index(), db.Trans()))

    # One hvi box covers both rings, since the gap between their own
    # markers is narrower than the hvi spacing.
    insert(layout, cell, HVI, cell.bbox())

    # CTRL BAR AND INVERTER GATES
    bar_left = min(box.left for box in ctrl_heads + inv_n["CTRL"])
    bar_right = max([box.right for box in ctrl_heads] + [ctrl_via.right])
    insert(layout, cell, MET1, db.Box(bar_left, ctrl_bottom, bar_right, ctrl_top))
    insert(layout, cell, MET1, db.Box(inv_p_head.left, inv_p_head.bottom, ctrl_line.right, inv_p_head.top))
    insert(layout, cell, MET2, ctrl_line)
    via1_stack(layout, cell, db.Box(ctrl_line.left, inv_p_head.bottom, ctrl_line.right, inv_p_head.top))
    stack_to_met3(layout, cell, ctrl_via)

    # CTRLB BAR AND INVERTER DRAINS
    ctrlb_heads = heads(p_terms, "CTRLB", p_diff)
    column = db.Box(ctrlb_strip_n.left, ctrlb_strip_n.bottom, ctrlb_strip_n.right, ctrlb_top)
    bar_left = min([box.left for box in ctrlb_heads] + [column.left])
    bar_right = max([box.right for box in ctrlb_heads] + [column.right])
    insert(layout, cell, MET1, db.Box(bar_left, ctrlb_bottom, bar_right, ctrlb_top))
    insert(layout, cell, MET2, column)
    via1_stack(layout, cell, ctrlb_strip_n)
    via1_stack(layout, cell, ctrlb_strip_p)
    via1_stack(layout, cell, db.Box(column.left, ctrlb_bottom, column.right, ctrlb_top))

    # INVERTER SUPPLIES
    for strip in strips(inv_n, "VSS", inv_n_diff):
        insert(layout, cell, MET1, db.Box(strip.left, strip.top, strip.right, n_inner.top))
    for strip in strips(inv_p, "VDD", inv_p_diff):
        insert(layout, cell, MET1, db.Box(strip.left, p_inner.bottom, strip.right, strip.bottom))

    # A AND B BARS
    # A leaves every row to the left and B to the right, on the lower bar of
    # the n row and the upper bar of the p row for A and the other way round
    # for B, so that both nets see the same strap length.
    strap = um(STRAP_WIDTH)
    ring_left = n_sides[2].left
    ring_right = n_sides[3].right
    a_strap_x = (ring_left - strap, ring_left)
    b_strap_x = (ring_right, ring_right + strap)
    bars = {"A": [], "B": []}
    for terms, diffusion, a_track, b_track in (
        (n_terms, n_diff, *row_bars(layout, n_diff)),
        (p_terms, p_diff, *reversed(row_bars(layout, p_diff))),
    ):
        for net, track in (("A", a_track), ("B", b_track)):
            if net == "A":
                bar = db.Box(a_strap_x[0], track[0], diffusion.right, track[1])
            else:
                bar = db.Box(diffusion.left, track[0], b_strap_x[1], track[1])
            insert(layout, cell, MET2, bar)
            bars[net].append(bar)
            for strip in strips(terms, net, diffusion):
                via1_stack(layout, cell, db.Box(strip.left, track[0], strip.right, track[1]))

    # SUPPLY STACKS
    supply = um(SUPPLY_PORT_WIDTH)
    vss_x = ring_left + um(PORT_SPACE)
    vdd_x = -(supply // 2) // 10 * 10
    vss_ring = n_sides[0]
    vdd_ring = p_sides[1]
    stack_to_met3(layout, cell, db.Box(vss_x, vss_ring.bottom, vss_x + supply, vss_ring.top))
    stack_to_met3(layout, cell, db.Box(vdd_x, vdd_ring.bottom, vdd_x + supply, vdd_ring.top))

    # MET3 PORTS
    # Ports run to the edge of everything drawn below met3, so the lead can
    # reach each one from outside the cell.
    frame = cell.bbox()
    ports = {
        "A": db.Box(a_strap_x[0], frame.bottom, a_strap_x[1], frame.top),
        "B": db.Box(b_strap_x[0], frame.bottom, b_strap_x[1], frame.top),
        "CTRL": db.Box(ctrl_via.left, frame.bottom, ctrl_via.right, ctrl_via.top),
        "VSS": db.Box(vss_x, frame.bottom, vss_x + supply, vss_ring.top + clearance),
        "VDD": db.Box(vdd_x, vdd_ring.bottom - clearance, vdd_x + supply, frame.top),
    }
    for net in ("A", "B"):
        for bar in bars[net]:
            via2_stack(layout, cell, db.Box(ports[net].left, bar.bottom, ports[net].right, bar.top))
    for net, box in ports.items():
        insert(layout, cell, MET3, box)
        label(layout, cell, MET3, box, net)
    return cell
