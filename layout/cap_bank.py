#!/usr/bin/env python3
import functools
import itertools
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from primitives.guard_ring import NWELL_OVER_TAP, draw_ntap_ring, draw_ptap_ring  # noqa: E402
from primitives.mim import MET3_OVER_CAPM, MET4, MET4_INSIDE_CAPM, draw_mim  # noqa: E402
from primitives.mos import (  # noqa: E402
    DIFF, GRID, HVI, MET1, MET2, MET3, VIA1, VIA1_SIZE, VIA1_SPACE, VIA2, VIA2_SIZE, VIA2_SPACE, cut_array, draw_mos,
    insert, label, snap, to_dbu, via1_stack, via2_stack,
)
from primitives.switch import alternating, heads, strips  # noqa: E402
from sizes import read_sizes  # noqa: E402

# SIZES, um
UNIT_GAP = 1.0
RING_WIDTH = 0.6
RING_CLEARANCE = 0.5
DEVICE_SPACE = 0.3
BAND_SPACE = 0.6
BAR_MARGIN = 0.3
BAR_GAP = 0.4
EXIT_WIDTH = 1.2
HEAD_OFFSET = 0.15
GATE_LINE = 0.6
TRACK_WIDTH = 0.4
TRACK_SPACE = 0.3
SPINE_WIDTH = 2.0
SUPPLY_PORT_WIDTH = 1.5
MIN_SWITCH_WIDTH = 2.0
MAX_COLUMNS = 4

# Groups on different bottom plates keep their capm 1.6 um apart, since
# capm.2b asks 1.2 um between plates grown 0.14 um around their capm.
GROUP_GAP = 1.6

# An n-tap and a p-tap keep 0.76 um apart under the thick-oxide rules.
NTAP_TO_PTAP = 0.8

# Magic asks 1.34 um between capm and any met3 that is not its own plate
# (capm.11). The tracks keep 1.35 um, which covers the grid rounding of the
# turned side.
CAPM_TO_MET3 = 1.35

# Magic grows each via2 cut by 0.04 um before it checks the 0.1 um of
# capm.8, so a landing cut keeps 0.15 um from its own capm.
CAPM_TO_VIA2 = 0.15

# The XA and XB fields meet over the switches, each with its capm 0.95 um
# from the centre line. The landing tab of one node, 0.5 um wide, then stays
# 1.4 um from the other node's capm.
FIELD_GAP = 0.95
TAB_WIDTH = 0.5

# LABEL LAYERS
MET4_LABEL = (71, 5)

# VIA ENCLOSURE, um, as in via1_stack and via2_stack
VIA_ENCLOSURE = 0.085

# The side of each bank that lies on TM in the block. The CAP tracks and VSS
# leave there, away from the core.
TM_SIDES = {1: "XB", 2: "XA"}


def on_grid(value):
    """A size rounded to the 5 nm grid, well inside the 1% that LVS allows."""
    return round(round(value / GRID) * GRID, 6)


def span(boxes):
    found = db.Box()
    for box in boxes:
        found += box
    return found


def transformed(terminals, trans):
    return {net: [box.transformed(trans) for box in boxes] for net, boxes in terminals.items()}


def cuts(layout, box, size, space):
    """Via cuts filling a box inside the metal enclosure.

    The XB side takes the XA cuts turned, not cuts of its own turned box,
    since centring a row rounds down to the grid.
    """
    return cut_array(layout, box.enlarged(-to_dbu(layout, VIA_ENCLOSURE)), size, space)


def gate_riser(pad, line):
    """Met1 from a gate head pad to the CAP line, and the box of its via1."""
    riser = db.Box(pad.left, min(pad.bottom, line[0]), pad.right, max(pad.top, line[1]))
    return riser, db.Box(pad.left, line[0], pad.right, line[1])


# DEVICES
def draw_devices(layout, name, sizes):
    """The switch of each bit and the two pull devices, each with its terminals."""
    length = on_grid(sizes["switch_length"])
    switches = []
    for bit, (width, fingers) in enumerate(zip(sizes["switch_widths"], sizes["switch_fingers"])):
        width = on_grid(width)
        if width < MIN_SWITCH_WIDTH:
            raise ValueError(f"bit {bit}: switch finger width {width} um below {MIN_SWITCH_WIDTH} um")
        if fingers % 2 == 0:
            raise ValueError(f"bit {bit}: {fingers} switch fingers, an odd count is needed for equal XA and XB")
        switches.append(draw_mos(layout, f"{name}_switch{bit}", "n", width, length, ["CAP"] * fingers,
                                 alternating("XA", "XB", fingers), heads="above"))

    # The pulls lie on their side, drain at the bottom and gate head on the
    # right, so that they stand beside the switch.
    pull_width = on_grid(sizes["pull_width"])
    pull_length = on_grid(sizes["pull_length"])
    pulls = {}
    for polarity, supply in (("n", "VSS"), ("p", "VDD")):
        pull, terminals = draw_mos(layout, f"{name}_pull_{polarity}", polarity, pull_width, pull_length, ["CAP"],
                                   ["X", supply], heads="above")
        pulls[polarity] = (pull, transformed(terminals, db.Trans.M45), pull.bbox().transformed(db.Trans.M45))
    return switches, pulls


def place_pull(pull, drain_centre, right):
    """Trans that puts a lying pull's drain at a height and its box's right edge at x."""
    _, terminals, box = pull
    drain = terminals["X"][0]
    return db.Trans(db.Trans.M45, right - box.right, drain_centre - drain.center().y)


def device_plan(layout, switches, pulls):
    """X positions shared by every band: the pulls and the rings."""
    def um(value):
        return to_dbu(layout, value)

    switch_left = min(-snap(layout, cell.bbox_per_layer(layout.layer(*DIFF)).width() // 2) + cell.bbox().left
                      for cell, _ in switches)
    pull_n_right = switch_left - um(DEVICE_SPACE)
    ptap_inner = pull_n_right - pulls["n"][2].width() - um(RING_CLEARANCE)
    ntap_inner_right = ptap_inner - um(RING_WIDTH) - um(NTAP_TO_PTAP) - um(RING_WIDTH)
    pull_p_right = ntap_inner_right - um(RING_CLEARANCE)
    ntap_inner = pull_p_right - pulls["p"][2].width() - um(RING_CLEARANCE)
    return {
        "pull_n_right": pull_n_right,
        "ptap_inner": ptap_inner,
        "ntap_inner_right": ntap_inner_right,
        "pull_p_right": pull_p_right,
        "ntap_inner": ntap_inner,
    }


# BANDS
def draw_band(layout, bit, switch, pulls, plan, exit_limit):
    """Shapes and instances of one bit in band coordinates, the switch diffusion's bottom at y = 0.

    The XA side is drawn left of the switch and turned by 180 degrees about
    the switch's centre for the XB side, so both nodes get the same
    junctions, vias and wiring. exit_limit, half a unit's side, keeps the
    landing tab within the height of the group's units.
    """
    def um(value):
        return to_dbu(layout, value)

    cell, terminals = switch
    diffusion = cell.bbox_per_layer(layout.layer(*DIFF))
    x = -snap(layout, diffusion.width() // 2)
    width = diffusion.height()
    terms = transformed(terminals, db.Trans(x, 0))
    diffusion = diffusion.moved(x, 0)
    turn = db.Trans(db.Trans.R180, 2 * x + diffusion.width(), width)
    side = {"shapes": [], "instances": []}

    # XA BAR AND EXIT
    # The XA strips join on a met2 bar in the lower half of the diffusion.
    # The exit leaves it to the left at the bar's top, close to the switch's
    # centre, where the group's landing tab sits over it.
    low = um(BAR_MARGIN)
    high = snap(layout, width // 2 - um(BAR_GAP) // 2)
    exit_height = snap(layout, min(um(EXIT_WIDTH), high - low, exit_limit))
    exit_level = (high - exit_height, high)
    middle = snap(layout, (exit_level[0] + exit_level[1]) // 2)
    xa_strips = strips(terms, "XA", diffusion)
    side["shapes"].append((MET2, db.Box(xa_strips[0].left, low, xa_strips[-1].right, high)))
    for strip in xa_strips:
        side["shapes"] += [(VIA1, cut) for cut in cuts(layout, db.Box(strip.left, low, strip.right, high), VIA1_SIZE,
                                                       VIA1_SPACE)]

    # PULLS
    # Each pull's gate climbs or drops to the CAP line below the switch.
    upper = (snap(layout, width + um(HEAD_OFFSET)), snap(layout, width + um(HEAD_OFFSET)) + um(GATE_LINE))
    lower = (width - upper[1], width - upper[0])
    reaches = []
    drains = []
    for polarity, right, ring_inner in (("n", plan["pull_n_right"], plan["ptap_inner"]),
                                        ("p", plan["pull_p_right"], plan["ntap_inner"])):
        pull = pulls[polarity]
        trans = place_pull(pull, middle, right)
        side["instances"].append((pull[0], trans))
        pull_terms = transformed(pull[1], db.Trans(trans.disp))
        drains.append(pull_terms["X"][0])
        side["shapes"] += [(VIA1, cut) for cut in cuts(layout, pull_terms["X"][0], VIA1_SIZE, VIA1_SPACE)]
        supply = pull_terms["VSS" if polarity == "n" else "VDD"][0]
        side["shapes"].append((MET1, db.Box(ring_inner - um(RING_WIDTH) // 2, supply.bottom, supply.right, supply.top)))
        riser, via = gate_riser(pull_terms["CAP"][0], lower)
        side["shapes"].append((MET1, riser))
        side["shapes"] += [(VIA1, cut) for cut in cuts(layout, via, VIA1_SIZE, VIA1_SPACE)]
        reaches.append(via)
    side["shapes"].append((MET2, db.Box(min(box.left for box in drains), exit_level[0], xa_strips[0].left,
                                        exit_level[1])))

    # LANDING
    # The tab reaches from the XA sheet's inner edge over the exit, and its
    # one column of via2 keeps clear of the capm beside it.
    tab_left = -um(FIELD_GAP)
    side["landing"] = db.Box(tab_left, exit_level[0], tab_left + um(TAB_WIDTH), exit_level[1])
    stack_area = db.Box(tab_left + um(CAPM_TO_VIA2) - um(VIA_ENCLOSURE), exit_level[0],
                        tab_left + um(CAPM_TO_VIA2) + um(VIA2_SIZE) + um(VIA_ENCLOSURE), exit_level[1])
    side["stack"] = cuts(layout, stack_area, VIA2_SIZE, VIA2_SPACE)

    # XB SIDE
    other = {
        "shapes": [(layer, box.transformed(turn)) for layer, box in side["shapes"]],
        "instances": [(child, turn * trans) for child, trans in side["instances"]],
        "landing": side["landing"].transformed(turn),
        "stack": [cut.transformed(turn) for cut in side["stack"]],
    }

    # CAP LINES
    # The switch heads join on a bar under the upper line, which the XB
    # pulls reach. The lower line is the upper one turned. Both are drawn
    # out to the CAP tracks once the bank's width is known.
    pads = heads(terms, "CAP", diffusion)
    bar = db.Box(pads[0].left, upper[0], pads[-1].right, upper[1])
    ends = [bar] + reaches + [via.transformed(turn) for via in reaches]
    upper_line = db.Box(min(box.left for box in ends), upper[0], max(box.right for box in ends), upper[1])

    return {
        "bit": bit,
        "width": width,
        "turn": turn,
        "instances": [(cell, db.Trans(x, 0))],
        "gate_bar": bar,
        "upper_line": upper_line,
        "sides": {"XA": side, "XB": other},
    }


def device_extent(band):
    """Lowest and highest y of a band's devices and wiring, in band coordinates."""
    lines = [band["upper_line"], band["upper_line"].transformed(band["turn"])]
    boxes = [band["gate_bar"]] + lines
    boxes += [child.bbox().transformed(trans) for child, trans in band["instances"]]
    for side in band["sides"].values():
        boxes += [box for _, box in side["shapes"]]
        boxes += [child.bbox().transformed(trans) for child, trans in side["instances"]]
    found = span(boxes)
    return found.bottom, found.top


# GROUPS
def group_shape(units, across):
    """Columns and rows of one group's rectangle of units."""
    return across, units // across


def group_rows(layout, width, rows, side_length):
    """Lowest and highest capm edge of a group of rows centred on a switch of finger width width."""
    height = rows * to_dbu(layout, side_length) + (rows - 1) * to_dbu(layout, UNIT_GAP)
    bottom = snap(layout, (width - height) // 2)
    return bottom, bottom + height


def group_boxes(layout, bit, width, across, side_length):
    """Capm boxes of the XA group of one bit, from the field's inner edge and centred on its switch."""
    side = to_dbu(layout, side_length)
    pitch = side + to_dbu(layout, UNIT_GAP)
    inner = -to_dbu(layout, FIELD_GAP)
    columns, rows = group_shape(2 ** bit, across)
    bottom, _ = group_rows(layout, width, rows, side_length)
    return [db.Box(inner - column * pitch - side, bottom + row * pitch, inner - column * pitch,
                   bottom + row * pitch + side)
            for row in range(rows) for column in range(columns)]


def field_reach(layout, across, side_length, bits):
    """Half width of a bank whose widest group is across units wide, out to its outer CAP track."""
    def um(value):
        return to_dbu(layout, value)

    capm = um(FIELD_GAP) + across * um(side_length) + (across - 1) * um(UNIT_GAP)
    return capm + um(CAPM_TO_MET3) + bits * (um(TRACK_WIDTH) + um(TRACK_SPACE)) - um(TRACK_SPACE)


@functools.lru_cache(maxsize=64)
def pack_bands(devices, groups, reaches, band_space, group_gap, ring_margin, sheet_margin, grid):
    """Order, group widths and band offsets of the smallest bank, every value in dbu.

    devices holds each band's lowest and highest device edge, groups each
    band's choices of (columns, lowest capm edge, highest capm edge), and
    reaches the half width of the bank for each number of columns. Every
    group touches the field's inner edge, so groups stack in band order like
    the devices, but a tall group may hang over its neighbours' devices.
    Returns (order, columns of each band, band offsets).
    """
    best = None
    bands = range(len(devices))
    for order in itertools.permutations(bands):
        for choice in itertools.product(*groups):
            offsets = {}
            previous = None
            for band in order:
                low, high = devices[band]
                _, capm_low, capm_high = choice[band]
                offset = max(ring_margin - low, sheet_margin - capm_low)
                if previous is not None:
                    before_high = devices[previous][1]
                    before_capm_high = choice[previous][2]
                    offset = max(offset, offsets[previous] + before_high + band_space - low,
                                 offsets[previous] + before_capm_high + group_gap - capm_low)
                offsets[band] = -(-offset // grid) * grid
                previous = band
            top = max(max(offsets[band] + devices[band][1] + ring_margin,
                          offsets[band] + choice[band][2] + sheet_margin) for band in bands)
            width = reaches[max(choice[band][0] for band in bands)]
            if best is None or width * top < best[0]:
                best = (width * top, order, tuple(choice[band][0] for band in bands),
                        tuple(offsets[band] for band in bands))
    return best[1:]


# BANK
def draw_cap_bank(layout, name, sizes, tm_side="XA"):
    """Draw one switched MIM bank between P and Q, with ports P, Q, VDD, VSS and CAP[b].

    Each bit's switch stands on the cell's centre line with its pulls beside
    it, its XA units over the left half and its XB units over the right
    half. tm_side is the side whose plates lie on TM in the block, where
    the CAP tracks and VSS leave the cell. Returns the cell and the port
    boxes in dbu.
    """
    def um(value):
        return to_dbu(layout, value)

    bits = sizes["bits"]
    if len(sizes["switch_widths"]) != bits or len(sizes["switch_fingers"]) != bits:
        raise ValueError(f"{name}: {bits} bits need {bits} switch widths and finger counts")
    if tm_side not in ("XA", "XB"):
        raise ValueError(f"{name}: tm_side must be 'XA' or 'XB', not {tm_side!r}")
    side_length = on_grid(sizes["unit_side"])
    cell = layout.create_cell(name)
    unit, _ = draw_mim(layout, f"{name}_unit", side_length, side_length)
    switches, pulls = draw_devices(layout, name, sizes)
    plan = device_plan(layout, switches, pulls)

    # BAND PLACES
    # Each group may be one to four units wide. The search tries every order
    # of the bands with every choice of widths and keeps the smallest bank.
    exit_limit = um(side_length) // 2
    bands = [draw_band(layout, bit, switch, pulls, plan, exit_limit) for bit, switch in enumerate(switches)]
    choices = []
    for band in bands:
        units = 2 ** band["bit"]
        widths = [across for across in range(1, MAX_COLUMNS + 1) if units % across == 0]
        choices.append(tuple((across, *group_rows(layout, band["width"], units // across, side_length))
                             for across in widths))
    reaches = tuple(field_reach(layout, across, side_length, bits) if across else 0 for across in range(MAX_COLUMNS + 1))
    _, widths, offsets = pack_bands(
        tuple(device_extent(band) for band in bands), tuple(choices), reaches, um(BAND_SPACE), um(GROUP_GAP),
        um(RING_CLEARANCE) + um(RING_WIDTH), um(MET3_OVER_CAPM), um(GRID))
    for band, across, offset in zip(bands, widths, offsets):
        band["y"] = offset
        band["capm"] = group_boxes(layout, band["bit"], band["width"], across, side_length)
    reach = reaches[max(widths)]

    # BANDS
    ports = {}
    groups = {"XA": [], "XB": []}
    track_pitch = um(TRACK_WIDTH) + um(TRACK_SPACE)
    for band in bands:
        shift = db.Trans(0, band["y"])
        for child, trans in band["instances"]:
            cell.insert(db.CellInstArray(child.cell_index(), shift * trans))
        insert(layout, cell, MET1, band["gate_bar"].transformed(shift))
        via1_stack(layout, cell, band["gate_bar"].transformed(shift))

        # Both lines run out to the cell's edges, the lower one the upper one
        # turned, so both nodes see the same CAP wiring.
        upper_line = db.Box(-reach, band["upper_line"].bottom, reach, band["upper_line"].top)
        band["cap_lines"] = [line.transformed(shift) for line in (upper_line, upper_line.transformed(band["turn"]))]
        insert(layout, cell, MET2, band["cap_lines"])

        # The XB group is the XA group turned with the rest of its side.
        xa_sheet = span(band["capm"]).enlarged(um(MET3_OVER_CAPM))
        for net, side in band["sides"].items():
            turn = db.Trans() if net == "XA" else band["turn"]
            for child, trans in side["instances"]:
                cell.insert(db.CellInstArray(child.cell_index(), shift * trans))
            for layer, box in side["shapes"]:
                insert(layout, cell, layer, box.transformed(shift))

            # UNITS AND THEIR SHEET
            capm = [box.transformed(turn).transformed(shift) for box in band["capm"]]
            for box in capm:
                cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(box.left, box.bottom)))
            sheet = xa_sheet.transformed(turn).transformed(shift)
            top_plate = span(capm).enlarged(-um(MET4_INSIDE_CAPM))
            insert(layout, cell, MET3, [sheet, side["landing"].transformed(shift)])
            insert(layout, cell, MET4, top_plate)

            # The landing is the group's only via stack down to its switch node.
            insert(layout, cell, VIA2, [cut.transformed(shift) for cut in side["stack"]])
            groups[net].append({"bit": band["bit"], "capm": capm, "sheet": sheet, "top": top_plate})

    # RINGS
    # All n devices share one p-tap ring, and the pull-ups of each side sit
    # in an n-tap ring of their own beside it.
    device_boxes = [child.bbox().transformed(db.Trans(0, band["y"]) * trans)
                    for band in bands for side in list(band["sides"].values()) + [band]
                    for child, trans in side["instances"]]
    lines = [line for band in bands for line in band["cap_lines"]]
    devices = span(device_boxes + lines)
    bottom = devices.bottom - um(RING_CLEARANCE)
    top = devices.top + um(RING_CLEARANCE)
    ptap_inner = db.Box(plan["ptap_inner"], bottom, -plan["ptap_inner"], top)
    ptap, ptap_sides = draw_ptap_ring(layout, f"{name}_ptap", ptap_inner, RING_WIDTH)
    cell.insert(db.CellInstArray(ptap.cell_index(), db.Trans()))
    ntap_inner = db.Box(plan["ntap_inner"], bottom, plan["ntap_inner_right"], top)
    ntap, ntap_sides = draw_ntap_ring(layout, f"{name}_ntap", ntap_inner, RING_WIDTH)
    mirror = db.Trans(db.Trans.M90, 0, 0)
    cell.insert(db.CellInstArray(ntap.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(ntap.cell_index(), mirror))
    well = ntap_inner.enlarged(um(RING_WIDTH) + um(NWELL_OVER_TAP))
    column = db.Box(well.left, well.bottom, -well.left, well.top)

    # One hvi box covers the column, since the gaps between the device and
    # ring markers are narrower than the hvi spacing.
    insert(layout, cell, HVI, column)
    sheets = [group["sheet"] for group in groups["XA"] + groups["XB"]]
    frame_bottom = cell.bbox().bottom

    # P AND Q SPINES
    # Each field's top plates join on a met4 spine over its outer column.
    # The spine on the TM side runs down to the cell's bottom, where the
    # block takes TM from it.
    spines = {}
    for net, sign in (("XA", -1), ("XB", 1)):
        tops = [group["top"] for group in groups[net]]
        plates = span(group["sheet"] for group in groups[net])
        low = frame_bottom if net == tm_side else plates.bottom
        if sign < 0:
            spine = db.Box(plates.left, low, plates.left + um(SPINE_WIDTH), plates.top)
            links = [db.Box(spine.left, box.bottom, box.left + um(MET4_INSIDE_CAPM), box.top) for box in tops]
        else:
            spine = db.Box(plates.right - um(SPINE_WIDTH), low, plates.right, plates.top)
            links = [db.Box(box.right - um(MET4_INSIDE_CAPM), box.bottom, spine.right, box.top) for box in tops]
        insert(layout, cell, MET4, [spine] + links)
        spines[net] = spine
    ports["P"] = spines["XA"]
    ports["Q"] = spines["XB"]

    # CAP TRACKS
    # Each bit drops on a met3 track at the edge on the TM side, outside the
    # fields, so that no track crosses either node.
    sign = -1 if tm_side == "XA" else 1
    for band in bands:
        outer = reach - (bits - 1 - band["bit"]) * track_pitch
        left = -outer if sign < 0 else outer - um(TRACK_WIDTH)
        upper_line = max(band["cap_lines"], key=lambda line: line.top)
        track = db.Box(left, frame_bottom, left + um(TRACK_WIDTH), upper_line.top)
        insert(layout, cell, MET3, track)
        for line in band["cap_lines"]:
            via2_stack(layout, cell, db.Box(left, line.bottom, left + um(TRACK_WIDTH), line.top))
        ports[f"CAP[{band['bit']}]"] = track

    # SUPPLIES
    # VDD joins both n-tap rings across the top and leaves the other side's
    # ring at the bottom. VSS leaves the p-tap ring along its bottom side
    # and drops on the TM side, beyond the field's outer edge.
    vdd_side = ntap_sides[1]
    join = db.Box(vdd_side.left, vdd_side.bottom, -vdd_side.left, vdd_side.top)
    insert(layout, cell, MET2, join)
    via1_stack(layout, cell, vdd_side)
    via1_stack(layout, cell, vdd_side.transformed(mirror))
    supply_width = um(SUPPLY_PORT_WIDTH)
    ring_bottom = ntap_sides[0] if sign > 0 else ntap_sides[0].transformed(mirror)
    middle = snap(layout, (ring_bottom.left + ring_bottom.right) // 2 - supply_width // 2)
    vdd = db.Box(middle, frame_bottom, middle + supply_width, ring_bottom.top)
    insert(layout, cell, MET2, vdd)
    via1_stack(layout, cell, db.Box(vdd.left, ring_bottom.bottom, vdd.right, ring_bottom.top))
    ports["VDD"] = vdd

    vss_side = ptap_sides[0]
    field_edge = max(max(-box.left, box.right) for box in sheets)
    drop = db.Box(field_edge - supply_width, frame_bottom, field_edge, vss_side.top)
    if sign < 0:
        drop = db.Box(-field_edge, frame_bottom, -field_edge + supply_width, vss_side.top)
    tap = db.Box(-supply_width // 2, vss_side.bottom, supply_width // 2, vss_side.top)
    insert(layout, cell, MET2, [drop, tap + db.Box(drop.left, vss_side.bottom, drop.right, vss_side.top)])
    via1_stack(layout, cell, tap)
    ports["VSS"] = drop

    # PORT LABELS
    for net, box in ports.items():
        if net in ("P", "Q"):
            centre = box.center()
            cell.shapes(layout.layer(*MET4_LABEL)).insert(db.Text(net, db.Trans(centre.x, centre.y)))
        else:
            label(layout, cell, MET2 if net in ("VSS", "VDD") else MET3, box, net)
    return cell, ports


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cap_bank.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    sizes = read_sizes()
    cells = [draw_cap_bank(layout, f"cap_bank{bank}", sizes[f"bank{bank}"], TM_SIDES[bank]) for bank in (1, 2)]
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    for cell, _ in cells:
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
