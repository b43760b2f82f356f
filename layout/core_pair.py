#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from primitives.guard_ring import draw_ntap_ring, draw_ptap_ring  # noqa: E402
from primitives.mos import DIFF, MET1, MET2, draw_mos, insert, label, to_dbu, via1_stack  # noqa: E402
from sizes import read_sizes  # noqa: E402

# SIZES, um
BAR_HEIGHT = 0.8
BAR_GAP = 0.15
RING_CLEARANCE = 0.6
RING_WIDTH = 0.6
DUMMY_STRAP_OVERLAP = 0.4

# Source bar height as a share of the finger width
SOURCE_BAR_SHARE = 0.4

SOURCE = {"n": "SINK", "p": "VDD"}
BULK = {"n": "VSS", "p": "VDD"}
PORTS = {"n": ("TA", "TB", "SINK", "VSS"), "p": ("TA", "TB", "VDD")}

# Device A has drain TA and gate TB, device B drain TB and gate TA.
DEVICES = {"A": ("TA", "TB"), "B": ("TB", "TA")}


def pair_sizes(polarity, sizes):
    """Fingers of each device, finger width and length of one pair, from the [pair] table."""
    return sizes[f"{polarity}_fingers"], sizes[f"{polarity}_width"], sizes["length"]


def finger_order(polarity, fingers):
    """Gate and diffusion nets of the common-centroid row, left to right.

    A unit is two fingers around one drain. The units run ABBA, repeated,
    so that both devices share one centroid, with a dummy finger at each end.
    """
    if fingers < 4 or fingers % 4:
        raise ValueError(f"{fingers} fingers a device do not make a common-centroid row, use a multiple of 4")
    source = SOURCE[polarity]

    # The dummy gates sit on the source net, not on VSS, because LVS drops
    # a dummy only when its drain, gate and source are one net.
    gates = [source]
    diffusions = [source, source]
    for unit in "ABBA" * (fingers // 4):
        drain, gate = DEVICES[unit]
        gates += [gate, gate]
        diffusions += [drain, source]
    gates.append(source)
    diffusions.append(source)
    return gates, diffusions


def draw_core_pair(layout, polarity, sizes=None):
    """Draw the cross-coupled pair core_pair_n or core_pair_p with its ring."""
    if sizes is None:
        sizes = read_sizes()["pair"]
    fingers, finger_width, length = pair_sizes(polarity, sizes)
    name = f"core_pair_{polarity}"
    cell = layout.create_cell(name)
    source = SOURCE[polarity]
    bulk = BULK[polarity]
    gates, diffusions = finger_order(polarity, fingers)

    # Gates of device A (net TB) take their heads above the row and those of
    # device B (net TA) below it, so that each drain strip leaves the
    # diffusion on the side where no head of its neighbours sits.
    heads = ["below" if net == "TA" else "above" for net in gates]
    mos, terminals = draw_mos(layout, f"{name}_mos", polarity, finger_width, length, gates, diffusions, heads=heads)
    cell.insert(db.CellInstArray(mos.cell_index(), db.Trans()))
    diffusion = mos.bbox_per_layer(layout.layer(*DIFF))
    width = diffusion.height()

    def inside(box):
        return box.bottom >= diffusion.bottom and box.top <= diffusion.top

    # BAR TRACKS
    gap = to_dbu(layout, BAR_GAP)
    bar = to_dbu(layout, BAR_HEIGHT)
    top_track = (width + gap, width + gap + bar)
    bottom_track = (-gap - bar, -gap)
    source_height = max(to_dbu(layout, 0.4), int(width * SOURCE_BAR_SHARE) // 10 * 10)
    source_track = (width // 2 - source_height // 2, width // 2 - source_height // 2 + source_height)

    # GUARD RING
    clearance = to_dbu(layout, RING_CLEARANCE)
    inner = db.Box(diffusion.left - clearance, bottom_track[0] - clearance, diffusion.right + clearance, top_track[1] + clearance)
    draw_ring = draw_ptap_ring if polarity == "n" else draw_ntap_ring
    ring, sides = draw_ring(layout, f"{name}_ring", inner, width=RING_WIDTH)
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    ring_bottom, ring_top, ring_left, ring_right = sides

    def bar_box(track):
        return db.Box(ring_left.left, track[0], ring_right.right, track[1])

    # DRAIN STRAPS
    # Each drain strip runs out of the diffusion to the bar of its own net,
    # which also joins the gate heads of the other device.
    bars = {"TA": bar_box(bottom_track), "TB": bar_box(top_track)}
    for net, track in (("TA", bottom_track), ("TB", top_track)):
        insert(layout, cell, MET2, bars[net])
        for box in terminals[net]:
            if inside(box):
                extension = db.Box(box.left, min(box.bottom, track[0]), box.right, max(box.top, track[1]))
                insert(layout, cell, MET1, extension)
                via1_stack(layout, cell, db.Box(box.left, track[0], box.right, track[1]))
            else:
                via1_stack(layout, cell, box)

    # SOURCE STRAP
    bars[source] = bar_box(source_track)
    insert(layout, cell, MET2, bars[source])
    for box in terminals[source]:
        if inside(box):
            via1_stack(layout, cell, db.Box(box.left, source_track[0], box.right, source_track[1]))
    if source == bulk:
        for side in (ring_left, ring_right):
            via1_stack(layout, cell, db.Box(side.left, source_track[0], side.right, source_track[1]))

    # DUMMY GATES TO END SOURCES
    strips = [box for box in terminals[source] if inside(box)]
    overlap = to_dbu(layout, DUMMY_STRAP_OVERLAP)
    for head in terminals[source]:
        if not inside(head):
            outer = strips[0] if head.center().x < diffusion.center().x else strips[-1]
            insert(layout, cell, MET1, db.Box(min(head.left, outer.left), outer.top - overlap, max(head.right, outer.right), head.top))

    # PORT LABELS
    for net in ("TA", "TB", source):
        label(layout, cell, MET2, bars[net], net)
    if bulk != source:
        label(layout, cell, MET1, ring_bottom, bulk)
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core_pair.py OUT.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    sizes = read_sizes()["pair"]
    draw_core_pair(layout, "n", sizes)
    draw_core_pair(layout, "p", sizes)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
