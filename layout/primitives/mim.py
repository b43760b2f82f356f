import klayout.db as db

from .mos import MET3, cut_array, to_dbu, via_array

# LAYERS
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# SIZES, um
MIN_SIDE = 2.0
MAX_SIDE = 30.0
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
VIA3_ENCLOSURE = 0.1

# Margins sit above the rule minimums (capm.3 0.14, capm.4 0.14, m4.3 0.065)
# so that the plates keep the kit PCell's clearances.
MET3_OVER_CAPM = 0.2
CAPM_OVER_VIA3 = 0.2
MET4_INSIDE_CAPM = 0.1

# CAPACITANCE MODEL, typical corner
AREA_CAPACITANCE = 2.0e-15
PERIMETER_CAPACITANCE = 0.38e-15


def mim_capacitance(width, length):
    """Nominal capacitance in farads of one unit, sides in um."""
    return width * length * AREA_CAPACITANCE + (width + length) * PERIMETER_CAPACITANCE


def via3_stack(layout, cell, box):
    return via_array(layout, cell, box, VIA3, VIA3_SIZE, VIA3_SPACE, VIA3_ENCLOSURE)


def draw_mim(layout, name, width, length):
    """Draw one sky130_fd_pr__cap_mim_m3_1 unit with its capm at the origin.

    Returns the cell and a dict of terminal boxes in dbu, "top" on met4
    and "bottom" on met3. The bottom box includes the met3 under the capm,
    so a via2 onto it must land at least 0.1 um outside the capm.
    """
    for side in (width, length):
        if not MIN_SIDE <= side <= MAX_SIDE:
            raise ValueError(f"MIM side {side} um outside {MIN_SIDE} to {MAX_SIDE} um")

    capm_box = db.Box(0, 0, to_dbu(layout, width), to_dbu(layout, length))
    cell = layout.create_cell(name)
    met3 = layout.layer(*MET3)
    via3 = layout.layer(*VIA3)
    met4 = layout.layer(*MET4)
    capm = layout.layer(*CAPM)

    # capm and bottom plate
    cell.shapes(capm).insert(capm_box)
    bottom_box = capm_box.enlarged(to_dbu(layout, MET3_OVER_CAPM))
    cell.shapes(met3).insert(bottom_box)

    # via3 array on capm
    inner = capm_box.enlarged(-to_dbu(layout, CAPM_OVER_VIA3))
    cell.shapes(via3).insert(db.Region(cut_array(layout, inner, VIA3_SIZE, VIA3_SPACE)))

    # top plate
    top_box = capm_box.enlarged(-to_dbu(layout, MET4_INSIDE_CAPM))
    cell.shapes(met4).insert(top_box)

    return cell, {"top": [top_box], "bottom": [bottom_box]}
