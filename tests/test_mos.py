import klayout.db as db
import pytest

from geometry import shapes
from primitives import mos
from primitives.mos import draw_mos, draw_simple_mos


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def diffusion_box(layout, cell):
    return shapes(layout, cell, mos.DIFF).bbox()


# SIZES
@pytest.mark.parametrize("polarity, width, length, fingers", [("n", 5.0, 0.5, 4), ("p", 2.0, 1.0, 3)])
def test_layers_present(polarity, width, length, fingers):
    layout = new_layout()
    cell, _ = draw_simple_mos(layout, "m", polarity, width, length, fingers)
    for layer in (mos.DIFF, mos.POLY, mos.LICON, mos.NPC, mos.LI1, mos.MCON, mos.MET1, mos.HVI):
        assert not shapes(layout, cell, layer).is_empty(), layer
    implant, other = (mos.NSDM, mos.PSDM) if polarity == "n" else (mos.PSDM, mos.NSDM)
    assert not shapes(layout, cell, implant).is_empty()
    assert shapes(layout, cell, other).is_empty()
    assert shapes(layout, cell, mos.NWELL).is_empty() == (polarity == "n")
    assert shapes(layout, cell, mos.TAP).is_empty()


@pytest.mark.parametrize("polarity, width, length, fingers", [("n", 5.0, 0.5, 4), ("p", 2.0, 1.0, 3)])
def test_diffusion_and_fingers(polarity, width, length, fingers):
    layout = new_layout()
    cell, _ = draw_simple_mos(layout, "m", polarity, width, length, fingers)
    diffusion = diffusion_box(layout, cell)
    assert diffusion.height() == round(width * 1000)
    assert diffusion.left == 0 and diffusion.bottom == 0

    gates = shapes(layout, cell, mos.POLY).merged()
    assert gates.count() == fingers
    channels = (gates & shapes(layout, cell, mos.DIFF)).merged()
    assert all(polygon.bbox().width() == round(length * 1000) for polygon in channels.each())

    marker = shapes(layout, cell, mos.HVI).bbox()
    assert marker.contains(diffusion.enlarged(185, 185).p1) and marker.contains(diffusion.enlarged(185, 185).p2)
    if polarity == "p":
        well = shapes(layout, cell, mos.NWELL).bbox()
        assert well == diffusion.enlarged(330, 330)


@pytest.mark.parametrize("polarity, width, length, fingers", [("n", 5.0, 0.5, 4), ("p", 2.0, 1.0, 3)])
def test_simple_terminals(polarity, width, length, fingers):
    layout = new_layout()
    cell, terminals = draw_simple_mos(layout, "m", polarity, width, length, fingers)
    diffusion = diffusion_box(layout, cell)
    assert set(terminals) == {"S", "D", "G"}
    assert len(terminals["S"]) == fingers // 2 + 1
    assert len(terminals["D"]) == (fingers + 1) // 2
    assert len(terminals["G"]) == fingers

    # Strips alternate S and D at the poly pitch, over the diffusion.
    strips = sorted(terminals["S"] + terminals["D"], key=lambda box: box.left)
    pitch = round(mos.mos_pitch(length) * 1000)
    inner = [box.center().x for box in strips[1:-1]]
    assert all(b - a == pitch for a, b in zip(inner, inner[1:]))
    assert all(box.bottom == 0 and box.top == diffusion.top for box in strips)
    assert [box in terminals["S"] for box in strips] == [index % 2 == 0 for index in range(fingers + 1)]

    # Heads sit above the diffusion, one on each finger.
    gates = sorted(shapes(layout, cell, mos.POLY).merged().each(), key=lambda polygon: polygon.bbox().left)
    for head, gate in zip(terminals["G"], gates):
        assert head.bottom > diffusion.top
        assert gate.bbox().left <= head.center().x <= gate.bbox().right


def test_terminal_boxes_are_met1():
    layout = new_layout()
    cell, terminals = draw_simple_mos(layout, "m", "n", 5.0, 0.5, 4)
    met1 = shapes(layout, cell, mos.MET1)
    for boxes in terminals.values():
        for box in boxes:
            assert (db.Region(box) - met1).is_empty()


def test_named_nets_and_heads_below():
    layout = new_layout()
    cell, terminals = draw_mos(layout, "m", "n", 1.0, 1.0, ["A", "B", "A"], ["X", "Y", "Z", "X"], heads="below")
    assert set(terminals) == {"A", "B", "X", "Y", "Z"}
    assert len(terminals["A"]) == 2 and len(terminals["X"]) == 2
    assert all(box.top < 0 for box in terminals["A"] + terminals["B"])
    assert terminals["X"][0].left < terminals["Y"][0].left < terminals["Z"][0].left < terminals["X"][1].left


def test_mixed_heads():
    layout = new_layout()
    cell, terminals = draw_mos(layout, "m", "p", 2.0, 0.5, ["A", "B"], ["S", "D", "S"], heads=["above", "below"])
    assert terminals["A"][0].bottom > 2000
    assert terminals["B"][0].top < 0
    assert shapes(layout, cell, mos.NPC).merged().count() == 2


def test_on_grid():
    layout = new_layout()
    cell, _ = draw_mos(layout, "m", "p", 2.5, 0.75, ["A", "B", "A"], ["S", "D", "S", "D"], heads=["above", "below", "above"])
    for layer in (mos.DIFF, mos.POLY, mos.LICON, mos.LI1, mos.MCON, mos.MET1, mos.NPC, mos.NWELL, mos.HVI):
        for polygon in shapes(layout, cell, layer).each():
            assert all(point.x % 5 == 0 and point.y % 5 == 0 for point in polygon.each_point_hull())


def test_rejects_bad_input():
    layout = new_layout()
    with pytest.raises(ValueError):
        draw_mos(layout, "a", "n", 5.0, 0.35, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        draw_mos(layout, "b", "x", 5.0, 0.5, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        draw_mos(layout, "c", "n", 5.0, 0.5, ["G", "G"], ["S", "D"])
    with pytest.raises(ValueError):
        draw_mos(layout, "d", "n", 5.0001, 0.5, ["G"], ["S", "D"])
    with pytest.raises(ValueError):
        draw_mos(layout, "e", "n", 5.0, 0.5, ["G"], ["S", "D"], heads="left")


def test_port_boxes_need_metal_under_each_label():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ports")
    mos.insert(layout, cell, mos.MET2, db.Box(0, 0, 1000, 400))
    mos.label(layout, cell, mos.MET2, db.Box(0, 0, 1000, 400), "A")
    assert mos.port_boxes(layout, cell, mos.MET2) == {"A": db.Box(0, 0, 1000, 400)}
    mos.label(layout, cell, mos.MET2, db.Box(5000, 5000, 5100, 5100), "B")
    with pytest.raises(ValueError):
        mos.port_boxes(layout, cell, mos.MET2)
