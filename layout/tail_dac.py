#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from primitives.guard_ring import draw_ntap_ring, draw_ptap_bar, draw_ptap_ring  # noqa: E402
from primitives.mim import MET4, via3_stack  # noqa: E402
from primitives.mos import (  # noqa: E402
    DIFF, HVI, IMPLANT_OVER_DIFF, LABELS, LI1, MET1, MET2, MET3, NSDM, POLY, PSDM, TAP, draw_mos, insert, label,
    snap, to_dbu, via1_stack, via2_stack,
)
from primitives.switch import heads, place, row_bars, strips  # noqa: E402
from sizes import read_sizes  # noqa: E402

# SIZES, um
LOGIC_WIDTH = 2.0
LOGIC_LENGTH = 0.5
RING_WIDTH = 0.6
RING_CLEARANCE = 0.5
ISLAND_GAP = 0.4
TAP_WIDTH = 0.6
TAP_SPACE = 0.4
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.3
TRACK_START = 0.6
VERTICAL_WIDTH = 0.5
VERTICAL_SPACE = 0.4
CHANNEL_SPACE = 0.6
BAND_BASE = 0.4
BAND_PITCH = 3.6
COLUMN_WIDTH = 0.6
COLUMN_PITCH = 1.0
SINK_PORT_WIDTH = 6.0
SINK_STRAP = (1.0, 2.5)
PORT_WIDTH = 1.0
SUPPLY_PORT_WIDTH = 1.5
VSS_PORT_OFFSET = 3.5
WELL_JOIN_WIDTH = 1.5
VSS_REACH_SPACE = 0.3
VSS_REACH_MIN = 1.0

# An n-tap and a p-tap keep 0.76 um apart under the thick-oxide rules.
NTAP_TO_PTAP = 0.8

# NETS
BITS = 4
TRACKS = ("NBIAS", "G0", "G1", "G2", "G3", "IBIAS")
CHANNEL_TRACKS = 4


def group(bit=None):
    """Nets of one gate switch: the pass device joins IN to OUT when C is high."""
    if bit is None:
        return {"IN": "IBIAS", "C": "EN", "OUT": "NBIAS", "CB": "ENB"}
    return {"IN": "NBIAS", "C": f"TAIL[{bit}]", "OUT": f"G{bit}", "CB": f"TAILB{bit}"}


# The enable switch and the upper bits sit right of the rows, the lower
# bits left, each list from the bottom band up.
SIDES = {"left": [group(0), group(1)], "right": [group(), group(2), group(3)]}


# FINGER PLAN
def output_fingers(sizes):
    """Fingers of each output gate net: the base on NBIAS and bit i on Gi."""
    lsb = sizes["lsb_fingers"]
    fingers = {"NBIAS": sizes["base_lsb"] * lsb}
    for bit in range(BITS):
        fingers[f"G{bit}"] = lsb * 2 ** bit
    return fingers


def row_count(sizes):
    """Two rows when every net splits evenly over four half rows, else one row."""
    counts = list(output_fingers(sizes).values()) + [sizes["dummy_fingers"]]
    if all(count % 4 == 0 for count in counts) and sizes["reference_fingers"] % 2 == 0:
        return 2
    if sizes["dummy_fingers"] % 2 == 0:
        return 1
    raise ValueError(f"{sizes['dummy_fingers']} dummy fingers do not split over the two ends of a row")


def spread(counts):
    """Gate nets in an order that spreads each net evenly along a half row."""
    total = sum(counts.values())
    slots = []
    for rank, (net, count) in enumerate(counts.items()):
        slots += [((index + 0.5) * total / count, rank, net) for index in range(count)]
    return [net for _, _, net in sorted(slots)]


def half_gates(sizes):
    """Gate nets of the left half of one row, outer end first, dummies on VSS."""
    rows = row_count(sizes)
    halves = 2 * rows
    counts = {net: count // halves for net, count in output_fingers(sizes).items() if count >= halves}
    return ["VSS"] * (sizes["dummy_fingers"] // halves) + spread(counts)


def reference_gates(sizes):
    return ["IBIAS"] * (sizes["reference_fingers"] // row_count(sizes))


def centre_gates(sizes):
    """The odd finger of each output net with an odd count, which sits beside the reference at the row's centre."""
    return [net for net, count in output_fingers(sizes).items() if count % 2]


def row_gates(sizes):
    """Gate nets of one row, left to right, as its islands."""
    left = half_gates(sizes)
    middle = [reference_gates(sizes)]
    if centre_gates(sizes):
        middle.append(centre_gates(sizes))
    return [left, *middle, left[::-1]]


def half_diffusions(gates):
    """Every dummy sits between two VSS strips, and every output finger has SINK on one side."""
    diffusions = ["VSS"]
    for gate in gates:
        if gate == "VSS":
            diffusions.append("VSS")
        else:
            diffusions.append("SINK" if diffusions[-1] == "VSS" else "VSS")
    return diffusions


def reference_diffusions(gates):
    return ["VSS" if index % 2 == 0 else "IBIAS" for index in range(len(gates) + 1)]


# HELPERS
def span(boxes):
    box = db.Box()
    for item in boxes:
        box += item
    return box


def clipped(strip, bottom, top):
    """The part of a strip between two heights, for a via."""
    return db.Box(strip.left, max(bottom, strip.bottom), strip.right, min(top, strip.top))


def ordered(terminals, diffusion, pick):
    found = [box for net in terminals for box in pick(terminals, net, diffusion)]
    return sorted(found, key=lambda box: box.left)


def drawn_bbox(layout, cell, layers=(DIFF, POLY, LI1, MET1)):
    box = db.Box()
    for layer in layers:
        box += db.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox()
    return box


# OUTPUT ROW
def draw_row(layout, name, sizes):
    """One row of output units and dummies with the reference and the odd LSB fingers at its centre.

    The row's centre is x = 0 and the heads of the output and reference
    fingers lie below it. Returns the cell and the boxes the DAC routes to.
    """
    cell = layout.create_cell(name)
    output_width = sizes["unit_width"]
    reference_width = sizes["unit_width"]
    length = sizes["unit_length"]
    left_gates, reference, *centre, right_gates = row_gates(sizes)

    # ISLANDS
    plans = [("left", left_gates, half_diffusions(left_gates), output_width),
             ("reference", reference, reference_diffusions(reference), reference_width)]
    if centre:
        plans.append(("centre", centre[0], half_diffusions(centre[0]), output_width))
    plans.append(("right", right_gates, half_diffusions(left_gates)[::-1], output_width))
    islands = []
    for suffix, gates, diffusions, width in plans:
        sides = ["above" if gate == "VSS" else "below" for gate in gates]
        island, terminals = draw_mos(layout, f"{name}_{suffix}", "n", width, length, gates, diffusions, heads=sides)
        islands.append((island, terminals, gates, island.bbox_per_layer(layout.layer(*DIFF)).width()))

    # The halves mirror each other about x = 0, with the reference and any centre island between them. The
    # middle sits within one grid step of the centre when its width is an odd number of steps.
    gap = to_dbu(layout, ISLAND_GAP)
    tap_gap = to_dbu(layout, 2 * TAP_SPACE + TAP_WIDTH)
    middle_width = sum(island[3] for island in islands[1:-1]) + gap * (len(islands) - 3)
    offsets = [snap(layout, -middle_width // 2)]
    for island in islands[1:-2]:
        offsets.append(offsets[-1] + island[3] + gap)
    right_x = offsets[-1] + islands[-2][3] + tap_gap
    offsets = [-(right_x + islands[0][3]), *offsets, right_x]
    placed = []
    for (island, terminals, gates, _), x in zip(islands, offsets):
        diffusion = island.bbox_per_layer(layout.layer(*DIFF)).moved(x, 0)
        moved = place(cell, island, terminals, x, 0)
        placed.append({
            "diffusion": diffusion,
            "gates": gates,
            "strips": ordered(moved, diffusion, strips),
            "heads": ordered(moved, diffusion, heads),
            "terminals": moved,
        })
    left, middle, *centre, right = placed
    outputs = left["diffusion"] + right["diffusion"]
    row = span(island["diffusion"] for island in placed)

    # P-TAP COLUMNS
    # A column of p-tap stands in each gap beside the middle islands, since the fingers are taller than
    # twice the 15 um that latch-up allows from n-diffusion to a p-tap.
    space = to_dbu(layout, TAP_SPACE)
    columns = [db.Box(left["diffusion"].right + space, row.bottom, left["diffusion"].right + space
                      + to_dbu(layout, TAP_WIDTH), row.top)]
    columns.append(db.Box(-columns[0].right, row.bottom, -columns[0].left, row.top))
    for index, column in enumerate(columns):
        cell.insert(db.CellInstArray(draw_ptap_bar(layout, f"{name}_tap{index}", column).cell_index(), db.Trans()))

    # The implants abut halfway between a column and the diffusions beside it.
    implant = db.Region(row.enlarged(to_dbu(layout, IMPLANT_OVER_DIFF)))
    psdm = db.Region([column.enlarged(space // 2, to_dbu(layout, IMPLANT_OVER_DIFF)) for column in columns])
    cell.shapes(layout.layer(*NSDM)).insert(implant - psdm)
    cell.shapes(layout.layer(*PSDM)).insert(psdm)

    # SOURCE AND DRAIN BARS
    vss_track, sink_track = row_bars(layout, outputs)
    tracks = {"VSS": vss_track, "SINK": sink_track}
    bars = {net: db.Box(row.left, track[0], row.right, track[1]) for net, track in tracks.items()}
    insert(layout, cell, MET2, list(bars.values()))
    for island in placed:
        for net, track in tracks.items():
            if net in island["terminals"]:
                for strip in strips(island["terminals"], net, island["diffusion"]):
                    via1_stack(layout, cell, clipped(strip, *track))
    for column in columns:
        via1_stack(layout, cell, clipped(column, *vss_track))

    # DUMMY TIES
    # The dummy heads join the VSS strips on both sides of them above the row.
    for island in (left, right):
        dummies = [index for index, gate in enumerate(island["gates"]) if gate == "VSS"]
        if not dummies:
            continue
        pad = island["heads"][dummies[0]]
        ties = island["strips"][min(dummies):max(dummies) + 2]
        for strip in ties:
            insert(layout, cell, MET1, db.Box(strip.left, strip.top, strip.right, pad.top))
        insert(layout, cell, MET1, db.Box(ties[0].left, pad.bottom, ties[-1].right, pad.top))

    # DIODE
    # The IBIAS strips drop to the reference heads below the row.
    pads = middle["heads"]
    drains = strips(middle["terminals"], "IBIAS", middle["diffusion"])
    for strip in drains:
        insert(layout, cell, MET1, db.Box(strip.left, pads[0].bottom, strip.right, strip.bottom))
    diode = db.Box(pads[0].left, pads[0].bottom, max(pads[-1].right, drains[-1].right), pads[0].top)
    insert(layout, cell, MET1, diode)

    # HEADS TO ROUTE
    risers = [(gate, pad) for island in (left, *centre, right) for gate, pad in zip(island["gates"], island["heads"])
              if gate != "VSS"]
    risers.append(("IBIAS", diode))
    return cell, {"bars": bars, "risers": risers, "end": right["diffusion"].right}


# GATE SWITCH BANDS
def draw_switch_devices(layout, name):
    """The pass, pull and inverter NMOS on one island, and the inverter PMOS."""
    n_cell, n_terms = draw_mos(layout, f"{name}_n", "n", LOGIC_WIDTH, LOGIC_LENGTH,
                               ["C", "CB", "C"], ["IN", "OUT", "VSS", "CB"], heads=["above", "below", "above"])
    p_cell, p_terms = draw_mos(layout, f"{name}_p", "p", LOGIC_WIDTH, LOGIC_LENGTH,
                               ["C"], ["CB", "VDD"], heads="above")
    return (n_cell, n_terms), (p_cell, p_terms)


def band_levels(layout):
    """Lower and upper met2 levels inside a band's diffusion."""
    width = to_dbu(layout, LOGIC_WIDTH)
    low = (to_dbu(layout, 0.25), to_dbu(layout, 0.85))
    return low, (width - low[1], width - low[0])


def side_nets(groups):
    """Bundle nets a side's bands take, in channel order."""
    nets = []
    for switch in groups:
        for net in (switch["IN"], switch["OUT"]):
            if net not in nets:
                nets.append(net)
    if len(nets) > CHANNEL_TRACKS:
        raise ValueError(f"{len(nets)} nets need more than {CHANNEL_TRACKS} channel tracks")
    return nets


def draw_bands(layout, cell, devices, tracks, channel_left, flip, groups):
    """NMOS of one side's switch bands, with the channel that lifts their tracks.

    Geometry is built for the right side and turned by flip. Returns the
    bands and the x edges each track must reach.
    """
    n_cell, n_terms = devices
    n_diff = n_cell.bbox_per_layer(layout.layer(*DIFF))
    vertical = to_dbu(layout, VERTICAL_WIDTH)
    pitch = vertical + to_dbu(layout, VERTICAL_SPACE)
    band_x = channel_left + CHANNEL_TRACKS * pitch - to_dbu(layout, VERTICAL_SPACE) + to_dbu(layout, CHANNEL_SPACE)
    verticals = {net: channel_left + index * pitch for index, net in enumerate(side_nets(groups))}
    low_level, high_level = band_levels(layout)
    bands = []
    lifted = {}
    for index, switch in enumerate(groups):
        y = to_dbu(layout, BAND_BASE) + index * to_dbu(layout, BAND_PITCH)
        diffusion = n_diff.moved(band_x, y)
        terms = {net: [box.moved(band_x, y) for box in boxes] for net, boxes in n_terms.items()}
        cell.insert(db.CellInstArray(n_cell.cell_index(), flip * db.Trans(band_x, y)))
        bands.append({"nets": switch, "y": y, "diffusion": diffusion, "terms": terms})

        # IN and OUT stubs from the channel
        for role, level in (("IN", high_level), ("OUT", low_level)):
            net = switch[role]
            strip = strips(terms, role, diffusion)[0]
            stub = db.Box(verticals[net], y + level[0], strip.right, y + level[1])
            insert(layout, cell, MET2, stub.transformed(flip))
            via1_stack(layout, cell, db.Box(stub.left, stub.bottom, stub.left + vertical, stub.top).transformed(flip))
            via1_stack(layout, cell, clipped(strip, stub.bottom, stub.top).transformed(flip))
            lifted[net] = max(lifted.get(net, stub.top), stub.top)

        # C heads joined above, CB head and drain joined below
        c_pads = heads(terms, "C", diffusion)
        cb_pad = heads(terms, "CB", diffusion)[0]
        cb_strip = strips(terms, "CB", diffusion)[0]
        insert(layout, cell, MET1, [box.transformed(flip) for box in (
            db.Box(c_pads[0].left, c_pads[0].bottom, c_pads[-1].right, c_pads[0].top),
            db.Box(cb_pad.left, cb_pad.bottom, cb_strip.right, cb_pad.top),
            db.Box(cb_strip.left, cb_pad.bottom, cb_strip.right, cb_strip.bottom),
        )])

    # Verticals from each track up to its highest stub
    reaches = {}
    for net, x in verticals.items():
        low, high = tracks[net]
        insert(layout, cell, MET1, db.Box(x, low, x + vertical, lifted[net]).transformed(flip))
        via1_stack(layout, cell, db.Box(x, low, x + vertical, high).transformed(flip))
        reaches[net] = [(flip * db.Point(x, 0)).x, (flip * db.Point(x + vertical, 0)).x]
    return bands, reaches


def draw_pmos(layout, cell, devices, bands, p_x, ptap, flip, name):
    """One side's inverter PMOS in an n-tap ring, wired to their bands.

    Returns the box on the ring's top side where VDD leaves, unturned.
    """
    p_cell, p_terms = devices
    p_diff = p_cell.bbox_per_layer(layout.layer(*DIFF))
    clearance = to_dbu(layout, RING_CLEARANCE)
    ring_width = to_dbu(layout, RING_WIDTH)
    low_level, high_level = band_levels(layout)
    ptap_outer, ptap_right = ptap

    # The drain of each PMOS drops below its diffusion to meet CB.
    drops = []
    for band in bands:
        cell.insert(db.CellInstArray(p_cell.cell_index(), flip * db.Trans(p_x, band["y"])))
        cb_pad = heads(band["terms"], "CB", band["diffusion"])[0]
        p_cb = strips(p_terms, "CB", p_diff)[0].moved(p_x, band["y"])
        drops.append(db.Box(p_cb.left, cb_pad.bottom, p_cb.right, p_cb.bottom))
    insert(layout, cell, MET1, [drop.transformed(flip) for drop in drops])

    # N-TAP RING
    pfets = span([drawn_bbox(layout, p_cell).moved(p_x, band["y"]) for band in bands] + drops)
    ntap_outer = pfets.enlarged(clearance + ring_width)
    if ntap_outer.left - ptap_outer.right < to_dbu(layout, NTAP_TO_PTAP):
        raise ValueError("n-tap ring closer than the tap spacing to the p-tap ring")
    ntap, _ = draw_ntap_ring(layout, name, pfets.enlarged(clearance).transformed(flip), RING_WIDTH)
    cell.insert(db.CellInstArray(ntap.cell_index(), db.Trans()))

    column_pitch = to_dbu(layout, COLUMN_PITCH)
    column_width = to_dbu(layout, COLUMN_WIDTH)
    for index, band in enumerate(bands):
        y = band["y"]
        terms = band["terms"]
        diffusion = band["diffusion"]
        p_here = {net: [box.moved(p_x, y) for box in boxes] for net, boxes in p_terms.items()}
        p_diffusion = p_diff.moved(p_x, y)

        # C from the n heads to the p head, with room for its port column
        c_pad = heads(terms, "C", diffusion)[0]
        p_pad = heads(p_here, "C", p_diffusion)[0]
        column_left = diffusion.left + snap(layout, (column_pitch - column_width) // 2) + index * column_pitch
        if column_left + column_width > ptap_outer.right:
            raise ValueError("more switch bands on a side than port columns inside the p-tap ring")
        insert(layout, cell, MET2, db.Box(min(column_left, c_pad.left), c_pad.bottom, p_pad.right, c_pad.top).transformed(flip))
        via1_stack(layout, cell, c_pad.transformed(flip))
        via1_stack(layout, cell, p_pad.transformed(flip))
        band["column"] = db.Box(column_left, c_pad.bottom, column_left + column_width, c_pad.top)

        # CB from the n plate below to the p drain
        cb_pad = heads(terms, "CB", diffusion)[0]
        p_cb = strips(p_here, "CB", p_diffusion)[0]
        insert(layout, cell, MET2, db.Box(cb_pad.left, cb_pad.bottom, p_cb.right, cb_pad.top).transformed(flip))
        via1_stack(layout, cell, cb_pad.transformed(flip))
        via1_stack(layout, cell, db.Box(p_cb.left, cb_pad.bottom, p_cb.right, cb_pad.top).transformed(flip))

        # VSS to the p-tap ring, VDD to the n-tap ring
        vss_strip = strips(terms, "VSS", diffusion)[0]
        vss = db.Box(vss_strip.left, y + high_level[0], ptap_right.right, y + high_level[1])
        insert(layout, cell, MET2, vss.transformed(flip))
        via1_stack(layout, cell, clipped(vss_strip, vss.bottom, vss.top).transformed(flip))
        via1_stack(layout, cell, db.Box(ptap_right.left, vss.bottom, ptap_right.right, vss.top).transformed(flip))
        vdd_strip = strips(p_here, "VDD", p_diffusion)[0]
        vdd = db.Box(vdd_strip.left, y + low_level[0], ntap_outer.right, y + low_level[1])
        insert(layout, cell, MET2, vdd.transformed(flip))
        via1_stack(layout, cell, clipped(vdd_strip, vdd.bottom, vdd.top).transformed(flip))
        via1_stack(layout, cell, db.Box(ntap_outer.right - ring_width, vdd.bottom, ntap_outer.right, vdd.top).transformed(flip))

    supply = to_dbu(layout, SUPPLY_PORT_WIDTH)
    middle = snap(layout, (ntap_outer.left + ntap_outer.right) // 2 - supply // 2)
    return db.Box(middle, ntap_outer.top - ring_width, middle + supply, ntap_outer.top)


# TAIL DAC
def draw_tail_dac(layout, sizes=None, name="tail_dac"):
    """Draw the binary tail DAC: output rows, reference diode, enable and code switches."""
    if sizes is None:
        sizes = read_sizes()["tail_dac"]
    cell = layout.create_cell(name)

    def um(value):
        return to_dbu(layout, value)

    rows = row_count(sizes)
    clearance = um(RING_CLEARANCE)
    sides = {"right": db.Trans(), "left": db.Trans(db.Trans.M90, 0, 0)}

    # ROWS
    row_cell, row = draw_row(layout, f"{name}_row", sizes)
    cell.insert(db.CellInstArray(row_cell.cell_index(), db.Trans()))
    tracks = {}
    for index, net in enumerate(TRACKS):
        upper = -um(TRACK_START) - index * (um(TRACK_WIDTH) + um(TRACK_SPACE))
        tracks[net] = (upper - um(TRACK_WIDTH), upper)
    bundle_bottom = min(low for low, _ in tracks.values())

    # Row B is row A mirrored about the middle of the bundle, so that both
    # face the bundle with their heads.
    mirror = db.Trans(db.Trans.M0, 0, -um(TRACK_START) + bundle_bottom)
    bars = [row["bars"]]
    if rows == 2:
        cell.insert(db.CellInstArray(row_cell.cell_index(), mirror))
        bars.append({net: box.transformed(mirror) for net, box in row["bars"].items()})

    # RISERS
    # Each head drops on met1 across the bundle, with vias onto its own track.
    reaches = {net: [] for net in TRACKS}
    for net, pad in row["risers"]:
        low, high = tracks[net]
        bottom = pad.transformed(mirror).bottom if rows == 2 else low
        insert(layout, cell, MET1, db.Box(pad.left, bottom, pad.right, pad.top))
        via1_stack(layout, cell, db.Box(pad.left, low, pad.right, high))
        reaches[net] += [pad.left, pad.right]

    # SWITCH BANDS BESIDE THE ROWS
    n_devices, p_devices = draw_switch_devices(layout, f"{name}_switch")
    channel_left = row["end"] + um(CHANNEL_SPACE)
    bands = {}
    for side, groups in SIDES.items():
        bands[side], side_reaches = draw_bands(layout, cell, n_devices, tracks, channel_left, sides[side], groups)
        for net, edges in side_reaches.items():
            reaches[net] += edges

    # BUNDLE
    for net, (low, high) in tracks.items():
        if not reaches[net]:
            raise ValueError(f"track {net} reaches nothing")
        track = db.Box(min(reaches[net]), low, max(reaches[net]), high)
        insert(layout, cell, MET2, track)
        if net != "IBIAS":
            label(layout, cell, MET2, track, net)

    # P-TAP RING
    inner = drawn_bbox(layout, cell).enlarged(clearance)
    if inner.left != -inner.right:
        raise ValueError("the n devices are not symmetric about the row's centre")
    ptap, ptap_sides = draw_ptap_ring(layout, f"{name}_ptap", inner, RING_WIDTH)
    cell.insert(db.CellInstArray(ptap.cell_index(), db.Trans()))
    ptap_outer = inner.enlarged(um(RING_WIDTH))

    # PMOS BESIDE THE P-TAP RING
    p_terms = p_devices[1]
    overhang = -min(box.left for boxes in p_terms.values() for box in boxes)
    p_x = ptap_outer.right + um(NTAP_TO_PTAP) + um(RING_WIDTH) + clearance + overhang
    supplies = {side: draw_pmos(layout, cell, p_devices, bands[side], p_x, (ptap_outer, ptap_sides[3]), sides[side],
                                f"{name}_ntap_{side}") for side in SIDES}

    # VSS BARS TO THE RING
    # Each row's VSS bar runs on over both channels to the p-tap ring's sides, where the switch bands leave
    # it room, so that the row is strapped to VSS at both of its ends. Both sides take the same heights.
    vss_reach(layout, cell, [row_bars_here["VSS"] for row_bars_here in bars], ptap_sides[2], ptap_sides[3])

    # One hvi box covers the whole cell, since the gaps between the device
    # markers are narrower than the hvi spacing.
    insert(layout, cell, HVI, cell.bbox())
    frame = cell.bbox()

    # MET3 PORTS
    # Ports run to the edge of everything drawn below met3, inputs and VSS
    # to the bottom and SINK and VDD to the top.
    ports = []
    sink_a = bars[0]["SINK"]
    half = um(SINK_PORT_WIDTH) // 2
    sink_port = db.Box(-half, sink_a.bottom, half, frame.top)
    sink = db.Region(sink_port)
    via2_stack(layout, cell, db.Box(-half, sink_a.bottom, half, sink_a.top))
    if rows == 2:
        sink_b = bars[1]["SINK"]
        for strap_left, strap_right in ((um(SINK_STRAP[0]), um(SINK_STRAP[1])), (-um(SINK_STRAP[1]), -um(SINK_STRAP[0]))):
            sink.insert(db.Box(strap_left, sink_b.bottom, strap_right, sink_a.top))
            via2_stack(layout, cell, db.Box(strap_left, sink_b.bottom, strap_right, sink_b.top))
    ports.append(("SINK", sink.merged(), sink_port))

    ibias_half = um(PORT_WIDTH) // 2
    ibias_track = tracks["IBIAS"]
    ibias = db.Box(-ibias_half, frame.bottom, ibias_half, ibias_track[1])
    via2_stack(layout, cell, db.Box(-ibias_half, ibias_track[0], ibias_half, ibias_track[1]))
    ports.append(("IBIAS", db.Region(ibias), ibias))

    # VSS leaves the rows on both sides of IBIAS, and VDD both n-tap rings. The VSS columns stay near the
    # centre line, so that the block's met3 leads from above may pass over the rows further out.
    supply = um(SUPPLY_PORT_WIDTH)
    ring_bottom = ptap_sides[0]
    for side, flip in sides.items():
        column = db.Box(um(VSS_PORT_OFFSET), frame.bottom, um(VSS_PORT_OFFSET) + supply, bars[0]["VSS"].top)
        for row_bars_here in bars:
            vss_bar = row_bars_here["VSS"]
            via2_stack(layout, cell, db.Box(column.left, vss_bar.bottom, column.right, vss_bar.top).transformed(flip))
        crossing = db.Box(column.left, ring_bottom.bottom, column.right, ring_bottom.top).transformed(flip)
        insert(layout, cell, MET2, crossing)
        via1_stack(layout, cell, crossing)
        via2_stack(layout, cell, crossing)
        ports.append(("VSS", db.Region(column.transformed(flip)), column.transformed(flip)))

        vdd = supplies[side].transformed(flip)
        insert(layout, cell, MET2, vdd)
        via1_stack(layout, cell, vdd)
        via2_stack(layout, cell, vdd)
        vdd_port = db.Box(vdd.left, vdd.bottom, vdd.right, frame.top)
        ports.append(("VDD", db.Region(vdd_port), vdd_port))

        for band in bands[side]:
            column = band["column"].transformed(flip)
            via2_stack(layout, cell, column)
            port = db.Box(column.left, frame.bottom, column.right, column.top)
            ports.append((band["nets"]["C"], db.Region(port), port))

    # N-TAP RINGS JOINED
    # A met4 strap across the top of the cell joins the two VDD ports, so that the rings are one net in the
    # DAC itself and not only through the block's VDD rail. Met4 is the one layer free over the whole row.
    vdd_ports = sorted((anchor for net, _, anchor in ports if net == "VDD"), key=lambda box: box.left)
    join = db.Box(vdd_ports[0].left, frame.top - um(WELL_JOIN_WIDTH), vdd_ports[-1].right, frame.top)
    insert(layout, cell, MET4, join)
    for port in vdd_ports:
        via3_stack(layout, cell, db.Box(port.left, join.bottom, port.right, join.top))

    for net, region, anchor in ports:
        cell.shapes(layout.layer(*MET3)).insert(region)
        label(layout, cell, MET3, anchor, net)
    return cell


def vss_reach(layout, cell, vss_bars, left_side, right_side):
    """Met2 from each VSS bar out to the p-tap ring's left and right sides, with via1 onto them.

    Each strap takes the tallest part of its bar's height that keeps clear of the met2 already drawn
    between the bar's ends and the ring on either side. Rows of 10 um fingers are no taller than the
    switch bands, and their bars reach the ring only through the p-tap columns and the VSS ports.
    """
    space = to_dbu(layout, VSS_REACH_SPACE)
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*MET2))).merged()
    for bar in vss_bars:
        reaches = [db.Box(left_side.left, bar.bottom, bar.left, bar.top),
                   db.Box(bar.right, bar.bottom, right_side.right, bar.top)]

        # Heights taken by other met2 beside the bar
        blocked = []
        for polygon in drawn.each():
            box = polygon.bbox()
            if box == bar:
                continue
            if any(box.left < reach.right + space and box.right > reach.left - space for reach in reaches):
                blocked.append((box.bottom - space, box.top + space))
        free = [(bar.bottom, bar.top)]
        for low, high in blocked:
            free = [piece for start, stop in free
                    for piece in ((start, min(stop, low)), (max(start, high), stop)) if piece[1] > piece[0]]
        free = [(-snap(layout, -low), snap(layout, high)) for low, high in free]
        free = [(low, high) for low, high in free if high - low >= to_dbu(layout, VSS_REACH_MIN)]
        if not free:
            continue
        low, high = max(free, key=lambda piece: piece[1] - piece[0])
        for reach, side in zip(reaches, (left_side, right_side)):
            insert(layout, cell, MET2, db.Box(reach.left, low, reach.right, high))
            via1_stack(layout, cell, db.Box(side.left, low, side.right, high))


def tail_dac_ports(layout, cell, metal=MET3):
    """Metal box under each port label of the DAC, as lists, since VSS and VDD have two."""
    shapes = db.Region(cell.shapes(layout.layer(*metal))).merged()
    found = {}
    for shape in cell.shapes(layout.layer(*LABELS[metal])).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        under = shapes.interacting(db.Region(db.Box(point, point).enlarged(1)))
        if under.count() != 1:
            raise ValueError(f"label {shape.text.string} is not on one {metal} shape")
        found.setdefault(shape.text.string, []).append(under.bbox())
    return found


def ptap_frame(layout, cell):
    """Outer box of the DAC's p-tap ring, which the rings of the cells above meet."""
    for instance in cell.each_inst():
        if instance.cell.name == f"{cell.name}_ptap":
            tap = layout.layer(*TAP)
            return instance.cell.bbox_per_layer(tap).transformed(instance.trans)
    raise ValueError(f"{cell.name} has no p-tap ring")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: tail_dac.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_tail_dac(layout)
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = cell.dbbox()
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um")
    for net, boxes in sorted(tail_dac_ports(layout, cell).items()):
        for port in boxes:
            print(f"  {net}: {port.to_dtype(layout.dbu)}")


if __name__ == "__main__":
    main()
