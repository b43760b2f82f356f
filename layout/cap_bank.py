#!/usr/bin/env python3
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
LANDING_LENGTH = 1.2
LANDING_SPACE = 0.4
PLATE_SPACE = 1.0
HEAD_OFFSET = 0.15
GATE_LINE = 0.6
TRACK_WIDTH = 0.6
TRACK_SPACE = 0.4
SPINE_WIDTH = 2.0
SUPPLY_PORT_WIDTH = 1.5
MIN_SWITCH_WIDTH = 2.0

# Groups on different bottom plates keep their capm 1.6 um apart, since
# capm.2b asks 1.2 um between plates grown 0.14 um around their capm.
GROUP_GAP = 1.6

# An n-tap and a p-tap keep 0.76 um apart under the thick-oxide rules.
NTAP_TO_PTAP = 0.8

# Columns tried for the unit arrays of each side, powers of two so that
# every group is a full rectangle.
COLUMN_CHOICES = (1, 2, 4, 8, 16)

# LABEL LAYERS
MET4_LABEL = (71, 5)

# VIA ENCLOSURE, um, as in via1_stack and via2_stack
VIA_ENCLOSURE = 0.085


def on_grid(value):
    """A size rounded to the 5 nm grid, well inside the 1% that LVS allows."""
    return round(round(value / GRID) * GRID, 6)


def group_shape(units, columns):
    """Columns and rows of one group's rectangle of units."""
    across = min(units, columns)
    return across, units // across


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
    # right, so that a tall bit takes them beside its switch.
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


# BANDS
def draw_band(layout, bit, switch, pulls, plan):
    """Shapes and instances of one bit in band coordinates, the switch diffusion's bottom at y = 0.

    The XA side is drawn left of the switch and turned by 180 degrees about
    the switch's centre for the XB side, so both nodes get the same
    junctions, vias and wiring.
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
    # The XA strips join on a met2 bar in the lower half of the diffusion,
    # which leaves the switch to the left at the exit level.
    low = um(BAR_MARGIN)
    high = snap(layout, width // 2 - um(BAR_GAP) // 2)
    middle = snap(layout, (low + high) // 2)
    exit_half = snap(layout, min(um(EXIT_WIDTH), high - low) // 2)
    exit_level = (middle - exit_half, middle + exit_half)
    xa_strips = strips(terms, "XA", diffusion)
    side["shapes"].append((MET2, db.Box(xa_strips[0].left, low, xa_strips[-1].right, high)))
    side["shapes"].append((MET2, db.Box(plan["landing"][0], exit_level[0], xa_strips[0].left, exit_level[1])))
    for strip in xa_strips:
        side["shapes"] += [(VIA1, cut) for cut in cuts(layout, db.Box(strip.left, low, strip.right, high), VIA1_SIZE,
                                                       VIA1_SPACE)]

    # PULLS
    # Each pull's gate climbs or drops to the CAP line below the switch.
    upper = (snap(layout, width + um(HEAD_OFFSET)), snap(layout, width + um(HEAD_OFFSET)) + um(GATE_LINE))
    lower = (width - upper[1], width - upper[0])
    reaches = []
    for polarity, right, ring_inner in (("n", plan["pull_n_right"], plan["ptap_inner"]),
                                        ("p", plan["pull_p_right"], plan["ntap_inner"])):
        pull = pulls[polarity]
        trans = place_pull(pull, middle, right)
        side["instances"].append((pull[0], trans))
        pull_terms = transformed(pull[1], db.Trans(trans.disp))
        side["shapes"] += [(VIA1, cut) for cut in cuts(layout, pull_terms["X"][0], VIA1_SIZE, VIA1_SPACE)]
        supply = pull_terms["VSS" if polarity == "n" else "VDD"][0]
        side["shapes"].append((MET1, db.Box(ring_inner - um(RING_WIDTH) // 2, supply.bottom, supply.right, supply.top)))
        riser, via = gate_riser(pull_terms["CAP"][0], lower)
        side["shapes"].append((MET1, riser))
        side["shapes"] += [(VIA1, cut) for cut in cuts(layout, via, VIA1_SIZE, VIA1_SPACE)]
        reaches.append(via)
    side["landing"] = db.Box(plan["landing"][0], exit_level[0], plan["landing"][1], exit_level[1])
    side["stack"] = cuts(layout, side["landing"], VIA2_SIZE, VIA2_SPACE)

    # XB SIDE
    other = {
        "shapes": [(layer, box.transformed(turn)) for layer, box in side["shapes"]],
        "instances": [(child, turn * trans) for child, trans in side["instances"]],
        "landing": side["landing"].transformed(turn),
        "stack": [cut.transformed(turn) for cut in side["stack"]],
    }

    # CAP LINES
    # The switch heads join on a bar under the upper line, which the XB
    # pulls reach. The lower line is the upper one turned, and the CAP
    # tracks join the two at both ends.
    pads = heads(terms, "CAP", diffusion)
    bar = db.Box(pads[0].left, upper[0], pads[-1].right, upper[1])
    ends = [bar] + reaches + [via.transformed(turn) for via in reaches]
    upper_line = db.Box(min(box.left for box in ends), upper[0], max(box.right for box in ends), upper[1])
    shapes = [(MET1, bar), (MET2, upper_line), (MET2, upper_line.transformed(turn))]

    return {
        "bit": bit,
        "width": width,
        "turn": turn,
        "shapes": shapes,
        "instances": [(cell, db.Trans(x, 0))],
        "gate_bar": bar,
        "cap_lines": [upper_line, upper_line.transformed(turn)],
        "sides": {"XA": side, "XB": other},
    }


def device_extent(band):
    """Lowest and highest y of a band's devices and wiring, in band coordinates."""
    boxes = [box for _, box in band["shapes"]]
    boxes += [child.bbox().transformed(trans) for child, trans in band["instances"]]
    for side in band["sides"].values():
        boxes += [box for _, box in side["shapes"]]
        boxes += [child.bbox().transformed(trans) for child, trans in side["instances"]]
    found = span(boxes)
    return found.bottom, found.top


# GROUPS
def group_boxes(layout, bit, width, columns, side_length, capm_right):
    """Capm boxes of the XA group of one bit, right-aligned and centred on a switch of finger width width."""
    def um(value):
        return to_dbu(layout, value)

    across, rows = group_shape(2 ** bit, columns)
    side = um(side_length)
    pitch = side + um(UNIT_GAP)
    height = rows * side + (rows - 1) * um(UNIT_GAP)
    bottom = snap(layout, (width - height) // 2)
    return [db.Box(capm_right - column * pitch - side, bottom + row * pitch, capm_right - column * pitch,
                   bottom + row * pitch + side)
            for row in range(rows) for column in range(across)]


def tab_box(sheet, landing):
    """Met3 from a group's sheet to its landing, reaching into the sheet by one landing height."""
    reach = landing.height()
    bottom = min(landing.bottom, sheet.top - reach)
    top = max(landing.top, sheet.bottom + reach)
    return db.Box(sheet.right, bottom, landing.right, top)


def bank_plan(layout, switches, pulls):
    """X positions shared by every band: pulls, rings, landings and the inner capm edge."""
    def um(value):
        return to_dbu(layout, value)

    switch_left = min(-snap(layout, cell.bbox_per_layer(layout.layer(*DIFF)).width() // 2) + cell.bbox().left
                      for cell, _ in switches)
    pull_n_right = switch_left - um(DEVICE_SPACE)
    ptap_inner = pull_n_right - pulls["n"][2].width() - um(RING_CLEARANCE)
    ntap_inner_right = ptap_inner - um(RING_WIDTH) - um(NTAP_TO_PTAP) - um(RING_WIDTH)
    pull_p_right = ntap_inner_right - um(RING_CLEARANCE)
    ntap_inner = pull_p_right - pulls["p"][2].width() - um(RING_CLEARANCE)
    well_left = ntap_inner - um(RING_WIDTH) - um(NWELL_OVER_TAP)
    landing_right = well_left - um(LANDING_SPACE)
    landing_left = landing_right - um(LANDING_LENGTH)
    return {
        "pull_n_right": pull_n_right,
        "ptap_inner": ptap_inner,
        "ntap_inner_right": ntap_inner_right,
        "pull_p_right": pull_p_right,
        "ntap_inner": ntap_inner,
        "landing": (landing_left, landing_right),
        "capm_right": landing_left - um(PLATE_SPACE),
    }


def choose_columns(layout, bands, side_length, capm_right):
    """Columns of the unit arrays that give the smallest bank."""
    def um(value):
        return to_dbu(layout, value)

    side = um(side_length)
    best = None
    for columns in COLUMN_CHOICES:
        if columns > 2 ** (len(bands) - 1):
            break
        height = 0
        for band in bands:
            _, rows = group_shape(2 ** band["bit"], columns)
            group = rows * side + (rows - 1) * um(UNIT_GAP) + um(GROUP_GAP)
            low, high = band["extent"]
            height += max(high - low + um(BAND_SPACE), group)
        width = -capm_right + columns * side + (columns - 1) * um(UNIT_GAP) + um(SPINE_WIDTH)
        if best is None or width * height < best[0]:
            best = (width * height, columns)
    return best[1]


# BANK
def draw_cap_bank(layout, name, sizes):
    """Draw one switched MIM bank between P and Q, with ports P, Q, VDD, VSS and CAP[b].

    Bit b is a band of its own, the lowest bit at the bottom: its switch on
    the cell's centre line with the pulls beside it, its XA units left and
    its XB units right. Returns the cell and the port boxes in dbu.
    """
    def um(value):
        return to_dbu(layout, value)

    bits = sizes["bits"]
    if len(sizes["switch_widths"]) != bits or len(sizes["switch_fingers"]) != bits:
        raise ValueError(f"{name}: {bits} bits need {bits} switch widths and finger counts")
    side_length = on_grid(sizes["unit_side"])
    cell = layout.create_cell(name)
    unit, _ = draw_mim(layout, f"{name}_unit", side_length, side_length)
    switches, pulls = draw_devices(layout, name, sizes)
    plan = bank_plan(layout, switches, pulls)

    # BAND HEIGHTS
    bands = [draw_band(layout, bit, switch, pulls, plan) for bit, switch in enumerate(switches)]
    for band in bands:
        band["extent"] = device_extent(band)
    columns = choose_columns(layout, bands, side_length, plan["capm_right"])
    for band in bands:
        band["capm"] = group_boxes(layout, band["bit"], band["width"], columns, side_length, plan["capm_right"])
        plates = span(band["capm"])
        low, high = band["extent"]
        low = min(low - um(BAND_SPACE) // 2, plates.bottom - um(GROUP_GAP) // 2)
        high = max(high + um(BAND_SPACE) // 2, plates.top + um(GROUP_GAP) // 2)
        band["extent"] = (low, high)
    level = 0
    for band in bands:
        band["y"] = level - band["extent"][0]
        level = band["y"] + band["extent"][1]

    # BANDS
    ports = {}
    groups = {"XA": [], "XB": []}
    for band in bands:
        shift = db.Trans(0, band["y"])
        for child, trans in band["instances"]:
            cell.insert(db.CellInstArray(child.cell_index(), shift * trans))
        for layer, box in band["shapes"]:
            insert(layout, cell, layer, box.transformed(shift))
        via1_stack(layout, cell, band["gate_bar"].transformed(shift))
        band["cap_lines"] = [line.transformed(shift) for line in band["cap_lines"]]

        # The XB group is the XA group turned with the rest of its side.
        xa_sheet = span(band["capm"]).enlarged(um(MET3_OVER_CAPM))
        xa_tab = tab_box(xa_sheet, band["sides"]["XA"]["landing"])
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
            insert(layout, cell, MET3, [sheet, xa_tab.transformed(turn).transformed(shift)])
            insert(layout, cell, MET4, top_plate)

            # The landing is the group's only via stack down to its switch node.
            insert(layout, cell, VIA2, [cut.transformed(shift) for cut in side["stack"]])
            groups[net].append({"bit": band["bit"], "capm": capm, "sheet": sheet, "top": top_plate})

    # P AND Q SPINES
    # Each side's top plates join on a met4 spine along the cell's outer edge.
    spines = {}
    for net, sign in (("XA", -1), ("XB", 1)):
        tops = [group["top"] for group in groups[net]]
        bottom = min(box.bottom for box in tops)
        top = max(box.top for box in tops)
        if sign < 0:
            outer = min(box.left for box in tops)
            spine = db.Box(outer - um(SPINE_WIDTH), bottom, outer + um(MET4_INSIDE_CAPM), top)
            links = [db.Box(spine.left, box.bottom, box.left + um(MET4_INSIDE_CAPM), box.top) for box in tops]
        else:
            outer = max(box.right for box in tops)
            spine = db.Box(outer - um(MET4_INSIDE_CAPM), bottom, outer + um(SPINE_WIDTH), top)
            links = [db.Box(box.right - um(MET4_INSIDE_CAPM), box.bottom, spine.right, box.top) for box in tops]
        insert(layout, cell, MET4, [spine] + links)
        spines[net] = spine
    ports["P"] = spines["XA"]
    ports["Q"] = spines["XB"]

    # RINGS
    # All n devices share one p-tap ring, and the pull-ups of each side sit
    # in an n-tap ring of their own beside it.
    device_boxes = [child.bbox().transformed(db.Trans(0, band["y"]) * trans)
                    for band in bands for side in list(band["sides"].values()) + [band]
                    for child, trans in side["instances"]]
    devices = span(device_boxes + [line for band in bands for line in band["cap_lines"]])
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

    # CAP TRACKS
    # Each bit drops to the bottom edge on a pair of met3 tracks placed
    # symmetrically about the centre line, so that both nodes of every band
    # see the same crossings. Only the left track of a pair leaves the cell.
    sheets = [group["sheet"] for group in groups["XA"] + groups["XB"]]
    frame_bottom = min([column.bottom] + [box.bottom for box in sheets])
    frame_top = max([column.top] + [box.top for box in sheets])
    pitch = um(TRACK_WIDTH) + um(TRACK_SPACE)
    track_width = um(TRACK_WIDTH)
    start = um(SUPPLY_PORT_WIDTH) // 2 + um(TRACK_SPACE)
    for band in bands:
        inner = start + band["bit"] * pitch
        if inner + track_width > column.right:
            raise ValueError(f"{name}: the CAP tracks do not fit in the device column")
        upper_line = band["cap_lines"][0]
        for left in (-inner - track_width, inner):
            for line in band["cap_lines"]:
                via2_stack(layout, cell, db.Box(left, line.bottom, left + track_width, line.top))
            track = db.Box(left, frame_bottom if left < 0 else column.bottom, left + track_width, upper_line.top)
            insert(layout, cell, MET3, track)
            if left < 0:
                ports[f"CAP[{band['bit']}]"] = track

    # SUPPLIES
    # VSS leaves the p-tap ring at the bottom, and VDD joins both n-tap
    # rings across the top and leaves there.
    supply_half = um(SUPPLY_PORT_WIDTH) // 2
    vss_side = ptap_sides[0]
    vss = db.Box(-supply_half, frame_bottom, supply_half, vss_side.top)
    insert(layout, cell, MET2, vss)
    via1_stack(layout, cell, db.Box(-supply_half, vss_side.bottom, supply_half, vss_side.top))
    ports["VSS"] = vss

    vdd_side = ntap_sides[1]
    join = db.Box(vdd_side.left, vdd_side.bottom, -vdd_side.left, vdd_side.top)
    insert(layout, cell, MET2, join)
    via1_stack(layout, cell, vdd_side)
    via1_stack(layout, cell, vdd_side.transformed(mirror))
    via2_stack(layout, cell, db.Box(-supply_half, join.bottom, supply_half, join.top))
    vdd = db.Box(-supply_half, join.bottom, supply_half, frame_top)
    insert(layout, cell, MET3, vdd)
    ports["VDD"] = vdd

    # PORT LABELS
    for net, box in ports.items():
        if net in ("P", "Q"):
            centre = box.center()
            cell.shapes(layout.layer(*MET4_LABEL)).insert(db.Text(net, db.Trans(centre.x, centre.y)))
        else:
            label(layout, cell, MET2 if net == "VSS" else MET3, box, net)
    return cell, ports


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cap_bank.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    sizes = read_sizes()
    cells = [draw_cap_bank(layout, f"cap_bank{bank}", sizes[f"bank{bank}"]) for bank in (1, 2)]
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    for cell, _ in cells:
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
