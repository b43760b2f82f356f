import itertools
from pathlib import Path

import klayout.db as db
import pytest

import dual_osc
import sizes as layout_sizes

CASES = Path(__file__).resolve().parent / "cases"
DRAWING = {(69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

# Port names exactly as the netlist of the block gives them
CAP_PINS = [f"CAP{bank}[{bit}]" for bank in (1, 2) for bit in range(4, -1, -1)]
NETLIST_PORTS = ["VDD", "VSS", "IBIAS", "TA", "TM", "TB", "EN", "SHORT1", "SHORT2",
                 "TAIL[3]", "TAIL[2]", "TAIL[1]", "TAIL[0]"] + CAP_PINS
BOTTOM_PINS = ["SHORT1", "SHORT2", "IBIAS", "EN", "TAIL[0]", "TAIL[1]", "TAIL[2]", "TAIL[3]"] + CAP_PINS

# The sizing picks 4 or 8 fingers a pair device and 2 or 4 a DAC LSB.
COMBINATIONS = list(itertools.product((4, 8), (4, 8), (2, 4)))


def draw(sizes=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = dual_osc.draw_dual_osc(layout, sizes)
    dual_osc.strip_inner_labels(layout, top)
    return layout, top


def combination(n_fingers, p_fingers, lsb_fingers):
    sizes = layout_sizes.read_sizes()
    sizes["pair"].update(n_fingers=n_fingers, p_fingers=p_fingers)
    sizes["tail_dac"].update(lsb_fingers=lsb_fingers, reference_fingers=2, base_lsb=8, dummy_fingers=4)
    return sizes


@pytest.fixture(scope="module")
def block():
    return draw()


def top_labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.setdefault(shape.text.string, []).append(((info.layer, info.datatype), shape.text.trans.disp))
    return found


def own(layout, top, layer):
    """Shapes drawn in the top cell itself, not in its children."""
    return db.Region(top.shapes(layout.layer(*layer)))


def mirrored(region, frame):
    """A region reflected about the block's vertical centre line."""
    return region.transformed(db.Trans(db.Trans.M90, frame.left + frame.right, 0))


def check_pins(layout, top, ports=NETLIST_PORTS):
    found = top_labels(layout, top)
    assert sorted(found) == sorted(ports)
    for name, places in found.items():
        assert len(places) == 1, name
        label_layer, point = places[0]
        metal = db.Region(top.begin_shapes_rec(layout.layer(*DRAWING[label_layer])))
        assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


def net_metal(layout, top, point, metal):
    """The shapes on one metal of the net whose met3 lies under a point, over the whole block.

    Via3 joins met3 to met4 only off capm, since on capm it reaches the top
    plate and not the met3 under it.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name)
              for name, spec in (("met2", MET2), ("via2", VIA2), ("met3", MET3), ("via3", VIA3), ("met4", MET4),
                                 ("capm", CAPM))}
    plate_vias = layers["via3"] & layers["capm"]
    wire_vias = layers["via3"] - layers["capm"]
    l2n.register(plate_vias, "plate_vias")
    l2n.register(wire_vias, "wire_vias")
    for name in ("met2", "via2", "met3", "met4", "capm"):
        l2n.connect(layers[name])
    l2n.connect(plate_vias)
    l2n.connect(wire_vias)
    for first, second in (("met2", "via2"), ("via2", "met3")):
        l2n.connect(layers[first], layers[second])
    l2n.connect(layers["met3"], wire_vias)
    l2n.connect(wire_vias, layers["met4"])
    l2n.connect(layers["capm"], plate_vias)
    l2n.connect(plate_vias, layers["met4"])
    l2n.extract_netlist()
    net = l2n.probe_net(layers["met3"], point)
    assert net is not None
    return l2n.shapes_of_net(net, layers[metal], True)


def tm_route(layout, top):
    """The block's own met4 on TM, which joins the banks' TM spines to the switches."""
    point = top_labels(layout, top)["TM"][0][1]
    route = own(layout, top, MET4) & net_metal(layout, top, point, "met4")
    assert not route.is_empty()
    return route


def check_tank_routes_mirrored(layout, top):
    """TA and TB leave the pairs, switches and banks on met4 paths that mirror each other."""
    frame = top.bbox()
    pins = db.Region()
    for name, places in top_labels(layout, top).items():
        if name in ("TA", "TB"):
            point = places[0][1]
            pins += own(layout, top, MET4).interacting(db.Region(db.Box(point, point).enlarged(1)))
    # The routes are the two pair risers and, on each side, the strap from
    # the tank to the bank with the switch's lead in it.
    tm = tm_route(layout, top)
    routes = own(layout, top, MET4) - pins - tm
    assert tm.merged().count() == 2
    assert routes.merged().count() == 4
    assert (routes ^ mirrored(routes, frame)).is_empty()

    # The vias onto each route mirror across in x at the same heights.
    vias = own(layout, top, VIA3)
    assert not vias.interacting(routes).is_empty()
    for route in routes.merged().each():
        mine = vias.interacting(db.Region(route))
        theirs = vias.interacting(mirrored(db.Region(route), frame))
        assert mine.count() == theirs.count()
        assert (mine ^ mirrored(theirs, frame)).is_empty()


def check_pair_stacks_level(layout, top):
    """TA's and TB's stacks on the pairs meet their risers at equal heights, with leads that mirror in height.

    On each pair TB's via2 and met3 are TA's turned about the pair's middle and the centre line, and the via3
    stacks of both sit at that middle.
    """
    frame = top.bbox()
    centre = frame.left + frame.right
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name not in ("core_pair_n", "core_pair_p"):
            continue
        box = instance.bbox()
        # The pair's TA bar is its lowest met2 and its TB bar its highest.
        bars = [polygon.bbox().transformed(instance.trans) for polygon in own(layout, cell, MET2).merged().each()]
        twice_middle = min(bar.bottom for bar in bars) + max(bar.top for bar in bars)
        vias = own(layout, top, VIA3) & db.Region(box)
        columns = {}
        for net, side in (("TA", vias & db.Region(db.Box(box.left, box.bottom, centre // 2, box.top))),
                          ("TB", vias & db.Region(db.Box(centre // 2, box.bottom, box.right, box.top)))):
            assert not side.is_empty(), net
            reach = side.bbox()
            assert abs(reach.bottom + reach.top - twice_middle) <= 20, net
            columns[net] = db.Region(db.Box(reach.left - 1000, box.bottom, reach.right + 1000, box.top))
        turn = db.Trans(db.Trans.R180, centre, twice_middle)
        for layer in (VIA2, MET3):
            ta = own(layout, top, layer) & columns["TA"]
            tb = own(layout, top, layer) & columns["TB"]
            assert not ta.is_empty(), layer
            assert (tb ^ ta.transformed(turn)).is_empty(), layer
        ta = own(layout, top, VIA3) & columns["TA"]
        tb = own(layout, top, VIA3) & columns["TB"]
        assert (tb ^ mirrored(ta, frame)).is_empty()


# PINS
def test_pins_are_the_netlist_ports():
    assert sorted(dual_osc.pin_names(layout_sizes.read_sizes())) == sorted(NETLIST_PORTS)


def test_every_pin_labelled_once_on_metal(block):
    check_pins(*block)


def test_control_pins_reach_the_bottom_edge(block):
    layout, top = block
    frame = top.bbox()
    found = top_labels(layout, top)
    for name in BOTTOM_PINS:
        label_layer, point = found[name][0]
        metal = own(layout, top, DRAWING[label_layer]).interacting(db.Region(db.Box(point, point).enlarged(1)))
        assert metal.bbox().bottom == frame.bottom, name


def test_inner_labels_removed(block):
    layout, top = block
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype == 5:
                assert cell.shapes(index).is_empty(), cell.name


# CELLS
def test_cells_placed(block):
    layout, top = block
    children = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    assert children == {"tail_dac", "core_pair_n", "core_pair_p", "short_switch", "tank1", "tank2", "cap_bank1",
                        "cap_bank2"}
    switches = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == "short_switch"]
    assert len(switches) == 2


def test_tank_units_match_schematic(block):
    layout, top = block
    capm = layout.layer(89, 44)
    sizes = layout_sizes.read_sizes()
    for bank in (1, 2):
        tank = db.Region(layout.cell(f"tank{bank}").begin_shapes_rec(capm)).merged()
        side = round(sizes[f"bank{bank}"]["fixed_side"] * 1000)
        assert tank.count() == sizes[f"bank{bank}"]["fixed_units"]
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in tank.each())} == {(side, side)}


def test_pairs_inside_guard_rings(block):
    layout, top = block
    for name in ("core_pair_n", "core_pair_p"):
        cell = layout.cell(name)
        diffusion = db.Region(cell.begin_shapes_rec(layout.layer(65, 20))).merged()
        ring = db.Region(cell.begin_shapes_rec(layout.layer(65, 44))).merged()
        assert ring.count() == 1, name
        assert ring.holes().covering(diffusion).count() == 1, name


def test_dac_and_pairs_on_the_centre_line(block):
    layout, top = block
    frame = top.bbox()
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        if name in ("tail_dac", "core_pair_n", "core_pair_p"):
            box = instance.bbox()
            assert abs(box.left + box.right - frame.left - frame.right) <= 10, name


# ROUTES
def test_ta_and_tb_routes_are_mirror_images(block):
    check_tank_routes_mirrored(*block)


def test_ta_and_tb_stacks_at_the_same_heights(block):
    check_pair_stacks_level(*block)


def test_switches_mirror_each_other(block):
    layout, top = block
    frame = top.bbox()
    switches = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == "short_switch"]
    left, right = sorted(switches, key=lambda instance: instance.bbox().left)
    assert right.trans == db.Trans(db.Trans.M90, frame.left + frame.right, 0) * left.trans


def test_dac_vss_strapped_to_the_rail_on_both_sides(block):
    layout, top = block
    frame = top.bbox()
    rail = next(box for box in own(layout, top, MET2).each() if box.bbox().bottom == 0).bbox()
    dac = next(instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == "tail_dac").bbox()
    vias = own(layout, top, VIA2) & db.Region(rail)
    straps = [polygon.bbox() for polygon in own(layout, top, MET3).merged().each()
              if not vias.interacting(db.Region(polygon)).is_empty() and polygon.bbox().top > dac.bottom]
    assert len(straps) == 2
    left, right = sorted(straps, key=lambda box: box.left)
    assert left.right < (frame.left + frame.right) // 2 < right.left
    assert left.left + right.right == frame.left + frame.right
    for strap in straps:
        assert strap.bottom <= rail.bottom and strap.left >= dac.left and strap.right <= dac.right


# SIZE COMBINATIONS
@pytest.mark.parametrize("n_fingers, p_fingers, lsb_fingers", COMBINATIONS)
def test_every_size_combination_draws(n_fingers, p_fingers, lsb_fingers):
    layout, top = draw(combination(n_fingers, p_fingers, lsb_fingers))
    check_pins(layout, top)
    check_tank_routes_mirrored(layout, top)
    check_pair_stacks_level(layout, top)
    channels = db.Region(layout.cell("core_pair_n").begin_shapes_rec(layout.layer(66, 20))) & \
        db.Region(layout.cell("core_pair_n").begin_shapes_rec(layout.layer(65, 20)))
    assert channels.merged().count() == 2 * n_fingers + 2


# The healthy case has a 4-bit and a 6-bit bank, drawn in both orders.
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_banks_of_unequal_bits_draw(order):
    cases = layout_sizes.read_sizes(CASES / "layout_sizes_healthy.toml")
    sizes = layout_sizes.read_sizes()
    for bank, source in zip((1, 2), order):
        sizes[f"bank{bank}"] = cases[f"bank{source}"]
    layout, top = draw(sizes)
    ports = [name for name in NETLIST_PORTS if not name.startswith("CAP")] + list(dual_osc.bank_pins(sizes))
    assert len(ports) == 13 + 10
    check_pins(layout, top, ports)
    check_tank_routes_mirrored(layout, top)


# SIZES FILE
def test_sizes_read_from_the_file():
    sizes = layout_sizes.read_sizes(CASES / "layout_sizes_healthy.toml")
    assert sizes["pair"]["n_fingers"] == 4 and sizes["tail_dac"]["lsb_fingers"] == 2
    assert isinstance(sizes["tail_dac"]["dummy_fingers"], int)
    assert sizes["bank1"]["bits"] == 4 and sizes["bank2"]["bits"] == 6
    assert sizes["bank2"]["switch_fingers"] == [1, 1, 1, 3, 5, 7]
    assert all(isinstance(width, float) for width in sizes["bank1"]["switch_widths"])


@pytest.mark.parametrize("case", [
    "layout_sizes_garbled.toml",
    "layout_sizes_without_pair.toml",
    "layout_sizes_fractional_fingers.toml",
    "layout_sizes_zero_width.toml",
    "layout_sizes_text_fingers.toml",
    "layout_sizes_missing.toml",
    "layout_sizes_without_bank2.toml",
    "layout_sizes_even_switch_fingers.toml",
    "layout_sizes_fractional_switch_fingers.toml",
    "layout_sizes_text_switch_width.toml",
    "layout_sizes_widths_not_a_list.toml",
    "layout_sizes_empty_widths.toml",
    "layout_sizes_widths_short_of_bits.toml",
    "layout_sizes_fingers_past_bits.toml",
    "layout_sizes_zero_unit_side.toml",
    "layout_sizes_fractional_bits.toml",
])
def test_bad_sizes_refused(case):
    with pytest.raises(layout_sizes.SizesError):
        layout_sizes.read_sizes(CASES / case)
