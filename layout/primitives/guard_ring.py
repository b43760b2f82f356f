import klayout.db as db

from .mos import (
    HVI, LI1, LICON, LICON_SIZE, LICON_SPACE, MCON, MCON_SIZE, MCON_SPACE, MET1,
    NSDM, NWELL, PSDM, TAP, cut_array, insert, to_dbu,
)

# RING RULES, um
DEFAULT_WIDTH = 0.6
MIN_WIDTH = 0.41
TAP_OVER_CONTACT = 0.12
MET1_OVER_MCON = 0.06
IMPLANT_OVER_TAP = 0.125
HVI_OVER_TAP = 0.185

# An hvi n-tap needs 0.33 um of well around it (diff/tap.19), more than the
# 0.18 um of a thin-oxide tap.
NWELL_OVER_TAP = 0.33


def frame(outer, inner):
    """Four boxes between two nested boxes: bottom, top, left, right."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_tap_ring(layout, name, inner_box, width, implant):
    """Draw a contacted tap ring of one implant around inner_box."""
    ring_width = to_dbu(layout, width)
    if width < MIN_WIDTH:
        raise ValueError(f"ring width {width} um below {MIN_WIDTH} um")
    cell = layout.create_cell(name)
    outer = inner_box.enlarged(ring_width)
    sides = frame(outer, inner_box)

    # TAP, IMPLANT AND LI
    insert(layout, cell, TAP, sides)
    margin = to_dbu(layout, IMPLANT_OVER_TAP)
    insert(layout, cell, implant, frame(outer.enlarged(margin), inner_box.enlarged(-margin)))
    insert(layout, cell, LI1, sides)

    # CONTACTS
    # Side columns start a full licon space past the corners, since a ring
    # of 0.51 um or more takes two rows and the inner one ends near the corner.
    along = to_dbu(layout, TAP_OVER_CONTACT)
    corner = to_dbu(layout, LICON_SPACE)
    bottom, top, left, right = sides
    contact_areas = [
        db.Box(bottom.left + along, bottom.bottom, bottom.right - along, bottom.top),
        db.Box(top.left + along, top.bottom, top.right - along, top.top),
        db.Box(left.left, left.bottom + corner, left.right, left.top - corner),
        db.Box(right.left, right.bottom + corner, right.right, right.top - corner),
    ]
    for area in contact_areas:
        insert(layout, cell, LICON, cut_array(layout, area, LICON_SIZE, LICON_SPACE))

    enclosure = to_dbu(layout, MET1_OVER_MCON)
    for area in contact_areas:
        insert(layout, cell, MCON, cut_array(layout, area.enlarged(-enclosure), MCON_SIZE, MCON_SPACE))

    # MET1 RING
    insert(layout, cell, MET1, sides)
    return cell, sides


def draw_ptap_bar(layout, name, box):
    """Draw a straight contacted p-tap with li and met1 over it, filling box in dbu.

    The psdm implant is left to the caller, who abuts it to the n implant around.
    """
    if min(box.width(), box.height()) < to_dbu(layout, MIN_WIDTH):
        raise ValueError(f"tap bar {box} narrower than {MIN_WIDTH} um")
    cell = layout.create_cell(name)
    insert(layout, cell, TAP, box)
    insert(layout, cell, LI1, box)
    along = to_dbu(layout, TAP_OVER_CONTACT)
    contacts = box.enlarged(-along, -along) if box.height() > box.width() else box.enlarged(-along, 0)
    insert(layout, cell, LICON, cut_array(layout, contacts, LICON_SIZE, LICON_SPACE))
    insert(layout, cell, MCON, cut_array(layout, box.enlarged(-to_dbu(layout, MET1_OVER_MCON)), MCON_SIZE, MCON_SPACE))
    insert(layout, cell, MET1, box)
    return cell


def draw_ptap_ring(layout, name, inner_box, width=DEFAULT_WIDTH):
    """Draw a p-tap ring for thick-oxide NMOS in the p substrate.

    inner_box is the enclosed region in dbu. Returns the cell and the four
    met1 side boxes (bottom, top, left, right).
    """
    cell, sides = draw_tap_ring(layout, name, inner_box, width, PSDM)
    outer = inner_box.enlarged(to_dbu(layout, width))
    insert(layout, cell, HVI, outer.enlarged(to_dbu(layout, HVI_OVER_TAP)))
    return cell, sides


def draw_ntap_ring(layout, name, inner_box, width=DEFAULT_WIDTH):
    """Draw an n-tap ring in an n-well that also covers the enclosed region.

    inner_box is the enclosed region in dbu. Returns the cell and the four
    met1 side boxes (bottom, top, left, right).
    """
    cell, sides = draw_tap_ring(layout, name, inner_box, width, NSDM)
    outer = inner_box.enlarged(to_dbu(layout, width))
    well = outer.enlarged(to_dbu(layout, NWELL_OVER_TAP))
    insert(layout, cell, NWELL, well)

    # A thick-oxide well must lie wholly inside hvi (nwell.9).
    insert(layout, cell, HVI, well)
    return cell, sides
