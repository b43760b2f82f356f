import klayout.db as db
import pytest

import dual_osc

DRAWING = {(69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


@pytest.fixture(scope="module")
def block():
    layout = db.Layout()
    layout.dbu = 0.001
    top = dual_osc.draw_dual_osc(layout)
    dual_osc.strip_inner_labels(layout, top)
    return layout, top


def top_labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append(((info.layer, info.datatype), shape.text.trans.disp))
    return found


def test_every_pin_labelled_once_on_metal(block):
    layout, top = block
    found = top_labels(layout, top)
    assert sorted(found) == sorted(dual_osc.PINS)
    for name, places in found.items():
        assert len(places) == 1, name
        label_layer, point = places[0]
        metal = db.Region(top.begin_shapes_rec(layout.layer(*DRAWING[label_layer])))
        assert not metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty(), name


def test_inner_labels_removed(block):
    layout, top = block
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype == 5:
                assert cell.shapes(index).is_empty(), cell.name


def test_cells_placed(block):
    layout, top = block
    children = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    assert children == {"tail_bias", "core_pair_n", "core_pair_p", "short_switch", "tank1", "tank2"}
    switches = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == "short_switch"]
    assert len(switches) == 2


def test_tank_units_match_schematic(block):
    layout, top = block
    capm = layout.layer(89, 44)
    units = {name: db.Region(layout.cell(name).begin_shapes_rec(capm)).merged().count() for name in ("tank1", "tank2")}
    assert units == {"tank1": dual_osc.TANK1[0], "tank2": dual_osc.TANK2[0]}


def test_pairs_inside_guard_rings(block):
    layout, top = block
    for name in ("core_pair_n", "core_pair_p"):
        cell = layout.cell(name)
        diffusion = db.Region(cell.begin_shapes_rec(layout.layer(65, 20))).merged()
        ring = db.Region(cell.begin_shapes_rec(layout.layer(65, 44))).merged()
        assert ring.count() == 1, name
        assert ring.holes().covering(diffusion).count() == 1, name
