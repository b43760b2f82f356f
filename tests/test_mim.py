import klayout.db as db
import pytest

from geometry import merged as region
from primitives.mim import CAPM, MET3, MET4, VIA3, draw_mim, mim_capacitance

SIZES = [(19.0, 19.0), (2.5, 7.35)]


def um(layout, value):
    return int(round(value / layout.dbu))


@pytest.fixture(params=SIZES, ids=lambda size: f"{size[0]}x{size[1]}")
def unit(request):
    width, length = request.param
    layout = db.Layout()
    layout.dbu = 0.001
    cell, terminals = draw_mim(layout, "mim", width, length)
    return layout, cell, terminals, width, length


# LAYERS
def test_layers_present(unit):
    layout, cell, _, _, _ = unit
    for layer in (MET3, CAPM, VIA3, MET4):
        assert not region(layout, cell, layer).is_empty(), layer


def test_capm_size(unit):
    layout, cell, _, width, length = unit
    capm = region(layout, cell, CAPM)
    assert capm.count() == 1
    box = capm.bbox()
    assert (box.width(), box.height()) == (um(layout, width), um(layout, length))


# ENCLOSURES
def test_capm_inside_met3(unit):
    layout, cell, _, _, _ = unit
    capm = region(layout, cell, CAPM)
    met3 = region(layout, cell, MET3)
    assert (capm.sized(um(layout, 0.14)) - met3).is_empty()


def test_via3_inside_capm(unit):
    layout, cell, _, _, _ = unit
    via3 = region(layout, cell, VIA3)
    capm = region(layout, cell, CAPM)
    assert (via3.sized(um(layout, 0.14)) - capm).is_empty()


def test_met4_over_via3(unit):
    layout, cell, _, _, _ = unit
    via3 = region(layout, cell, VIA3)
    met4 = region(layout, cell, MET4)
    assert (via3.sized(um(layout, 0.065)) - met4).is_empty()


def test_via3_squares(unit):
    layout, cell, _, _, _ = unit
    vias = db.Region(cell.begin_shapes_rec(layout.layer(*VIA3)))
    size = um(layout, 0.2)
    grid = um(layout, 0.005)
    for via in vias.each():
        box = via.bbox()
        assert (box.width(), box.height()) == (size, size)
        assert box.left % grid == 0 and box.bottom % grid == 0
    assert vias.space_check(um(layout, 0.2)).is_empty()


# TERMINALS
def test_terminals(unit):
    layout, cell, terminals, _, _ = unit
    assert set(terminals) == {"top", "bottom"}
    assert (db.Region(terminals["top"]) ^ region(layout, cell, MET4)).is_empty()
    assert (db.Region(terminals["bottom"]) ^ region(layout, cell, MET3)).is_empty()


# CAPACITANCE
def test_capacitance_hand_value():
    # 19 x 19 x 2 fF plus 38 x 0.38 fF
    assert mim_capacitance(19.0, 19.0) == pytest.approx(736.44e-15, rel=1e-9)


# ARGUMENTS
def test_off_grid_refused():
    layout = db.Layout()
    with pytest.raises(ValueError):
        draw_mim(layout, "mim", 10.002, 10.0)


def test_too_small_refused():
    layout = db.Layout()
    with pytest.raises(ValueError):
        draw_mim(layout, "mim", 1.0, 10.0)
