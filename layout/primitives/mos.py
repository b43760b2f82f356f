import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)

LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), LI1: (67, 5)}

DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}

# CUTS, um
GRID = 0.005
LICON_SIZE = 0.17
LICON_SPACE = 0.17
MCON_SIZE = 0.17
MCON_SPACE = 0.19
VIA1_SIZE = 0.15
VIA1_SPACE = 0.17
VIA2_SIZE = 0.2
VIA2_SPACE = 0.2

# THICK-OXIDE DEVICE RULES, um
MIN_LENGTH = 0.5
MIN_WIDTH = 0.42
GATE_TO_CONTACT = 0.065
DIFF_OVER_CONTACT = 0.08
POLY_ENDCAP = 0.15
IMPLANT_OVER_DIFF = 0.125
NWELL_OVER_DIFF = 0.33
HVI_OVER_DIFF = 0.185

# Poly contacts keep 0.25 um from the diffusion, which covers both licon.14
# (0.19) and the p+ case of licon.9 with psdm.5a (0.235).
HEAD_GAP = 0.25
POLY_OVER_CONTACT = 0.08
NPC_OVER_CONTACT = 0.1
LI_OVER_CONTACT = 0.08
MET1_OVER_MCON = 0.06
HEAD_PAD_HEIGHT = 0.37

# Strips are wider than the mcon needs so that drain current and a via1
# column both fit.
STRIP_WIDTH = 0.4

# DERIVED
SOURCE_DRAIN_WIDTH = LICON_SIZE + 2 * GATE_TO_CONTACT
END_WIDTH = GATE_TO_CONTACT + LICON_SIZE + GATE_TO_CONTACT


def to_dbu(layout, value):
    """Convert um to dbu, refusing values off the 5 nm grid."""
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return int(round(value / layout.dbu))


def snap(layout, value):
    """Round a dbu value down to the 5 nm grid."""
    grid = to_dbu(layout, GRID)
    return value // grid * grid


def cut_positions(layout, start, stop, size, space):
    """Lower edges of a centred row of cuts between start and stop, in dbu."""
    size = to_dbu(layout, size)
    pitch = size + to_dbu(layout, space)
    if stop - start < size:
        return []
    count = (stop - start - size) // pitch + 1
    extent = (count - 1) * pitch + size
    offset = snap(layout, (stop - start - extent) // 2)
    return [start + offset + i * pitch for i in range(count)]


def cut_array(layout, box, size, space):
    """Cuts of one size filling a box, centred, as a list of boxes."""
    side = to_dbu(layout, size)
    return [
        db.Box(x, y, x + side, y + side)
        for x in cut_positions(layout, box.left, box.right, size, space)
        for y in cut_positions(layout, box.bottom, box.top, size, space)
    ]


def insert(layout, cell, layer, shapes):
    """Insert one box or a list of boxes on a (layer, datatype) pair."""
    index = layout.layer(*layer)
    if isinstance(shapes, db.Box):
        shapes = [shapes]
    for shape in shapes:
        cell.shapes(index).insert(shape)


def label(layout, cell, layer, box, text):
    """Put a port label on the label purpose of a metal, at a box centre."""
    index = layout.layer(*LABELS[layer])
    centre = box.center()
    cell.shapes(index).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def port_boxes(layout, cell, metal=MET3):
    """Box of the metal shape under each port label of a cell, in dbu."""
    shapes = db.Region(cell.shapes(layout.layer(*metal))).merged()
    boxes = {}
    for shape in cell.shapes(layout.layer(*LABELS[metal])).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        under = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if under.count() != 1:
            raise ValueError(f"label {shape.text.string} is not on one {metal} shape")
        boxes[shape.text.string] = under.bbox()
    return boxes


def via_array(layout, cell, box, via, size, space, enclosure):
    """Fill a box with cuts of one via, keeping the metal enclosure inside it."""
    cuts = cut_array(layout, box.enlarged(-to_dbu(layout, enclosure)), size, space)
    if not cuts:
        raise ValueError(f"no room for {via} cuts in {box}")
    insert(layout, cell, via, cuts)
    return cuts


def via1_stack(layout, cell, box):
    return via_array(layout, cell, box, VIA1, VIA1_SIZE, VIA1_SPACE, 0.085)


def via2_stack(layout, cell, box):
    return via_array(layout, cell, box, VIA2, VIA2_SIZE, VIA2_SPACE, 0.085)


def mos_pitch(length):
    """Poly pitch in um for a gate length."""
    return length + SOURCE_DRAIN_WIDTH


def draw_mos(layout, name, polarity, finger_width, length, gates, diffusions, heads="above"):
    """Draw one row of thick-oxide fingers on a continuous diffusion.

    The diffusion's lower left corner is the origin. heads is "above",
    "below" or a list with one of these for each finger. Returns the cell
    and a dict from net name to the met1 boxes of that net, in dbu, left to
    right.
    """
    if polarity not in DEVICES:
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    if len(gates) < 1 or len(diffusions) != len(gates) + 1:
        raise ValueError("need one gate net per finger and one more diffusion net")
    if length < MIN_LENGTH:
        raise ValueError(f"thick-oxide length {length} um below {MIN_LENGTH} um")
    if finger_width < MIN_WIDTH:
        raise ValueError(f"finger width {finger_width} um below {MIN_WIDTH} um")
    sides = [heads] * len(gates) if isinstance(heads, str) else list(heads)
    if len(sides) != len(gates) or set(sides) - {"above", "below"}:
        raise ValueError("heads must be 'above', 'below' or one of these per finger")

    cell = layout.create_cell(name)

    def dbu(value):
        return to_dbu(layout, value)

    width = dbu(finger_width)
    gate_length = dbu(length)
    pitch = dbu(mos_pitch(length))
    end = dbu(END_WIDTH)
    fingers = len(gates)
    terminals = {}

    # DIFFUSION AND IMPLANTS
    diff_box = db.Box(0, 0, 2 * end + fingers * gate_length + (fingers - 1) * dbu(SOURCE_DRAIN_WIDTH), width)
    insert(layout, cell, DIFF, diff_box)
    implant = NSDM if polarity == "n" else PSDM
    insert(layout, cell, implant, diff_box.enlarged(dbu(IMPLANT_OVER_DIFF)))

    # SOURCE AND DRAIN COLUMNS
    contact_side = dbu(LICON_SIZE)
    strip_half = dbu(STRIP_WIDTH) // 2
    for index, net in enumerate(diffusions):
        if index == 0:
            centre = end // 2
        elif index == fingers:
            centre = diff_box.right - end // 2
        else:
            centre = end + index * pitch - dbu(SOURCE_DRAIN_WIDTH) // 2
        left = centre - contact_side // 2
        column = db.Box(left, dbu(DIFF_OVER_CONTACT), left + contact_side, width - dbu(DIFF_OVER_CONTACT))
        contacts = cut_array(layout, column, LICON_SIZE, LICON_SPACE)
        insert(layout, cell, LICON, contacts)

        li_box = db.Box(left, contacts[0].bottom - dbu(LI_OVER_CONTACT), left + contact_side, contacts[-1].top + dbu(LI_OVER_CONTACT))
        insert(layout, cell, LI1, li_box)

        strip = db.Box(centre - strip_half, 0, centre + strip_half, width)
        mcon_range = db.Box(left, max(li_box.bottom, dbu(MET1_OVER_MCON)), left + contact_side, min(li_box.top, width - dbu(MET1_OVER_MCON)))
        insert(layout, cell, MCON, cut_array(layout, mcon_range, MCON_SIZE, MCON_SPACE))
        insert(layout, cell, MET1, strip)
        terminals.setdefault(net, []).append(strip)

    # GATES AND CONTACT HEADS
    head_gap = dbu(HEAD_GAP)
    poly_cap = dbu(POLY_ENDCAP)
    npc_rows = {"above": [], "below": []}
    for index, (net, side) in enumerate(zip(gates, sides)):
        left = end + index * pitch
        right = left + gate_length
        if side == "above":
            head_bottom = width + head_gap
            head_top = head_bottom + contact_side
        else:
            head_top = -head_gap
            head_bottom = head_top - contact_side

        contact_row = db.Box(left + dbu(POLY_OVER_CONTACT), head_bottom, right - dbu(POLY_OVER_CONTACT), head_top)
        contacts = cut_array(layout, contact_row, LICON_SIZE, LICON_SPACE)
        insert(layout, cell, LICON, contacts)
        npc_rows[side].extend(contacts)

        if side == "above":
            poly = db.Box(left, -poly_cap, right, head_top + dbu(POLY_OVER_CONTACT))
        else:
            poly = db.Box(left, head_bottom - dbu(POLY_OVER_CONTACT), right, width + poly_cap)
        insert(layout, cell, POLY, poly)

        li_box = db.Box(contacts[0].left, head_bottom, contacts[-1].right, head_top).enlarged(dbu(LI_OVER_CONTACT))
        insert(layout, cell, LI1, li_box)
        insert(layout, cell, MCON, cut_array(layout, li_box, MCON_SIZE, MCON_SPACE))

        middle = (head_bottom + head_top) // 2
        pad_half = dbu(HEAD_PAD_HEIGHT) // 2
        pad = db.Box(min(left, contacts[0].left - dbu(MET1_OVER_MCON)), snap(layout, middle - pad_half),
                     max(right, contacts[-1].right + dbu(MET1_OVER_MCON)), snap(layout, middle - pad_half) + dbu(HEAD_PAD_HEIGHT))
        insert(layout, cell, MET1, pad)
        terminals.setdefault(net, []).append(pad)

    # One npc box for each side keeps the gaps between heads free of npc slivers.
    for contacts in npc_rows.values():
        if contacts:
            row = db.Box(contacts[0].left, contacts[0].bottom, contacts[-1].right, contacts[-1].top)
            insert(layout, cell, NPC, row.enlarged(dbu(NPC_OVER_CONTACT)))

    # WELL AND THICK-OXIDE MARKER
    marker = diff_box.enlarged(dbu(HVI_OVER_DIFF))
    if polarity == "p":
        well = diff_box.enlarged(dbu(NWELL_OVER_DIFF))
        insert(layout, cell, NWELL, well)
        marker += well
    marker += cell.bbox()
    insert(layout, cell, HVI, marker)

    for net in terminals:
        terminals[net].sort(key=lambda box: (box.left, box.bottom))
    return cell, terminals


def draw_simple_mos(layout, name, polarity, finger_width, length, fingers):
    """Draw fingers with alternating S and D regions and every gate on G."""
    diffusions = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    return draw_mos(layout, name, polarity, finger_width, length, ["G"] * fingers, diffusions)
