import klayout.db as db
import pytest

import cap_bank
import sizes as layout_sizes
from geometry import labels

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
CONDUCTORS = {"licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
              "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
              "capm": (89, 44)}
JOINS = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"), ("capm", "via3"), ("via3", "met4")]
MET2_LABEL = (69, 5)

# Via2 cuts of one stack sit 0.2 um apart, and stacks far more.
STACK_REACH = 110

SIDES = ("XA", "XB")


def bank_table(bank=1, **changes):
    table = dict(layout_sizes.read_sizes()[f"bank{bank}"])
    table.update(changes)
    return table


# The committed banks, both ends of the bit range, the longest fingers, and
# the smallest and largest unit sides.
VARIANTS = {
    "bank1": bank_table(1),
    "bank2": bank_table(2),
    "four_bits": bank_table(1, bits=4, switch_widths=[6.0, 12.0, 24.0, 16.0], switch_fingers=[1, 1, 3, 3]),
    "six_bits": bank_table(2, bits=6, switch_widths=[4.0, 8.0, 16.0, 12.0, 16.0, 20.0],
                           switch_fingers=[1, 1, 1, 3, 5, 7]),
    "smallest_side": bank_table(2, unit_side=2.0),
    "largest_side": bank_table(1, unit_side=30.0, pull_width=2.0, pull_length=4.0),
}


def draw(table, name="cap_bank1", layout=None):
    layout = layout or db.Layout()
    layout.dbu = 0.001
    cell, ports = cap_bank.draw_cap_bank(layout, name, table)
    return layout, cell, ports


class Nets:
    """Connectivity of a bank cell, with diffusion split by its gates into source and drain pieces."""

    def __init__(self, layout, cell, removed=None):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
        diffusion = self.l2n.make_layer(layout.layer(*DIFF), "diff")
        self.layers["poly"] = self.l2n.make_layer(layout.layer(*POLY), "poly")
        self.layers["tap"] = self.l2n.make_layer(layout.layer(*TAP), "tap")
        self.layers["sd"] = diffusion - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        if removed is not None:
            self.layers["via2"] = self.layers["via2"] - removed
            self.l2n.register(self.layers["via2"], "via2_kept")
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for first, second in JOINS:
            self.l2n.connect(self.layers[first], self.layers[second])
        self.l2n.extract_netlist()

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        assert net is not None, f"no net on {layer} at {point}"
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)


def switch_frames(layout, cell):
    """Diffusion box of each bit's switch, in cell coordinates."""
    frames = {}
    for instance in cell.each_inst():
        name = layout.cell(instance.cell_index).name
        if "_switch" in name:
            bit = int(name.rsplit("_switch", 1)[1])
            frames[bit] = instance.cell.bbox_per_layer(layout.layer(*DIFF)).transformed(instance.trans)
    return frames


def groups(layout, cell):
    """Capm boxes of each unit group, keyed by (bit, side), found by the met3 sheet each unit sits on."""
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["capm"]))).merged()
    sheets = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["met3"]))).merged()
    frames = switch_frames(layout, cell)
    found = {}
    for sheet in sheets.each():
        units = capm.interacting(db.Region(sheet))
        if units.is_empty():
            continue
        box = units.bbox()
        bit = min(frames, key=lambda bit: abs(frames[bit].center().y - box.center().y))
        side = "XA" if box.center().x < frames[bit].center().x else "XB"
        assert (bit, side) not in found, f"two sheets for bit {bit} {side}"
        found[bit, side] = (db.Region(sheet), units)
    return found


def stacks(region):
    """Via2 cuts of a region grouped into stacks."""
    return region.sized(STACK_REACH).merged().count()


def group_stack_counts(layout, cell):
    """Via2 stacks on the met3 sheet of every group, keyed by (bit, side)."""
    via2 = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["via2"])))
    return {key: stacks(via2.interacting(sheet)) for key, (sheet, _) in groups(layout, cell).items()}


def drawn(variant):
    return draw(VARIANTS[variant])


# UNITS
@pytest.mark.parametrize("variant", VARIANTS)
def test_units_counted_per_bit(variant):
    layout, cell, _ = drawn(variant)
    table = VARIANTS[variant]
    found = groups(layout, cell)
    assert sorted(found) == sorted((bit, side) for bit in range(table["bits"]) for side in SIDES)
    side_length = round(table["unit_side"] * 1000)
    for (bit, side), (_, units) in found.items():
        assert units.count() == 2 ** bit, (bit, side)
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in units.each())} == \
            {(side_length, side_length)}


# DR-8: ONE VIA STACK FROM EACH GROUP TO ITS SWITCH
@pytest.mark.parametrize("variant", VARIANTS)
def test_each_group_reaches_its_switch_through_one_stack(variant):
    layout, cell, _ = drawn(variant)
    nets = Nets(layout, cell)
    frames = switch_frames(layout, cell)
    via2 = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["via2"])))
    via3 = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["via3"])))
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["capm"])))
    assert (via3 - capm).is_empty()
    for (bit, side), (sheet, units) in groups(layout, cell).items():
        assert stacks(via2.interacting(sheet)) == 1, (bit, side)

        # The sheet's net reaches diffusion inside the switch of its own bit.
        net = nets.net_at("met3", units.bbox().center())
        pieces = nets.shapes(net, "sd")
        assert not (pieces & db.Region(frames[bit])).is_empty(), (bit, side)
        for other, frame in frames.items():
            if other != bit:
                assert (pieces & db.Region(frame)).is_empty(), (bit, side, other)

        # Without the stack the plates float.
        cut = Nets(layout, cell, removed=via2.interacting(sheet))
        floating = cut.net_at("met3", units.bbox().center())
        assert cut.shapes(floating, "sd").is_empty(), (bit, side)
        assert cut.shapes(floating, "via2").is_empty(), (bit, side)


# XA AND XB
@pytest.mark.parametrize("variant", VARIANTS)
def test_switch_nodes_have_equal_diffusion(variant):
    layout, cell, _ = drawn(variant)
    nets = Nets(layout, cell)
    found = groups(layout, cell)
    for bit, frame in switch_frames(layout, cell).items():
        areas = {}
        for side in SIDES:
            net = nets.net_at("met3", found[bit, side][1].bbox().center())
            pieces = nets.shapes(net, "sd")
            areas[side] = ((pieces & db.Region(frame)).area(), pieces.area())
        assert areas["XA"] == areas["XB"], bit
        assert areas["XA"][0] > 0


@pytest.mark.parametrize("variant", VARIANTS)
def test_xb_node_is_the_xa_node_turned(variant):
    layout, cell, _ = drawn(variant)
    nets = Nets(layout, cell)
    found = groups(layout, cell)
    for bit, frame in switch_frames(layout, cell).items():
        turn = db.Trans(db.Trans.R180, frame.left + frame.right, frame.bottom + frame.top)
        xa = nets.net_at("met3", found[bit, "XA"][1].bbox().center())
        xb = nets.net_at("met3", found[bit, "XB"][1].bbox().center())
        for layer in ("sd", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
            mine = nets.shapes(xa, layer).merged()
            theirs = nets.shapes(xb, layer).merged()
            assert not mine.is_empty(), (bit, layer)
            assert (mine.transformed(turn) ^ theirs).is_empty(), (bit, layer)
        assert (found[bit, "XA"][1].transformed(turn) ^ found[bit, "XB"][1]).is_empty(), bit


# The gate wiring of a band turns onto itself, apart from the switch's gate
# heads, which all lie above it.
@pytest.mark.parametrize("variant", VARIANTS)
def test_gate_wiring_turns_onto_itself(variant):
    layout, cell, ports = drawn(variant)
    nets = Nets(layout, cell)
    for bit, frame in switch_frames(layout, cell).items():
        turn = db.Trans(db.Trans.R180, frame.left + frame.right, frame.bottom + frame.top)
        heads = db.Region(db.Box(frame.left, frame.top, frame.right, frame.top + 1000))
        heads += heads.transformed(turn)
        net = nets.net_at("met3", ports[f"CAP[{bit}]"].center())
        for layer in ("met1", "via1", "met2"):
            wiring = nets.shapes(net, layer).merged() - heads
            assert not wiring.is_empty(), (bit, layer)
            assert (wiring.transformed(turn) ^ wiring).is_empty(), (bit, layer)


# GATES AND PLATES
@pytest.mark.parametrize("variant", VARIANTS)
def test_every_gate_of_a_bit_on_its_cap_port(variant):
    layout, cell, ports = drawn(variant)
    nets = Nets(layout, cell)
    bits = VARIANTS[variant]["bits"]
    gates = 0
    for bit in range(bits):
        net = nets.net_at("met3", ports[f"CAP[{bit}]"].center())
        poly = nets.shapes(net, "poly") & db.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
        assert poly.merged().count() == VARIANTS[variant]["switch_fingers"][bit] + 4, bit
        gates += poly.merged().count()
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
    channels = db.Region(cell.begin_shapes_rec(layout.layer(*POLY))) & diffusion
    assert channels.merged().count() == gates


@pytest.mark.parametrize("variant", VARIANTS)
def test_top_plates_on_p_and_q(variant):
    layout, cell, ports = drawn(variant)
    nets = Nets(layout, cell)
    found = groups(layout, cell)
    for port, side in (("P", "XA"), ("Q", "XB")):
        net = nets.net_at("met4", ports[port].center())
        plates = nets.shapes(net, "capm")
        for bit in range(VARIANTS[variant]["bits"]):
            assert (found[bit, side][1] - plates).is_empty(), (port, bit)
        other = "XB" if side == "XA" else "XA"
        assert (plates & found[0, other][1]).is_empty(), port


# PORTS
# The supplies and the CAP tracks leave at the bottom edge, VSS and the
# tracks on the TM side, whose spine also runs down to that edge.
@pytest.mark.parametrize("tm_side", ["XA", "XB"])
@pytest.mark.parametrize("variant", VARIANTS)
def test_ports_on_the_edges(variant, tm_side):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, ports = cap_bank.draw_cap_bank(layout, "cap_bank1", VARIANTS[variant], tm_side)
    frame = cell.bbox()
    middle = (frame.left + frame.right) // 2
    bits = VARIANTS[variant]["bits"]
    assert set(ports) == {"P", "Q", "VDD", "VSS"} | {f"CAP[{bit}]" for bit in range(bits)}
    for name in ["VDD", "VSS"] + [f"CAP[{bit}]" for bit in range(bits)]:
        assert ports[name].bottom == frame.bottom, name
    on_tm = [ports["VSS"]] + [ports[f"CAP[{bit}]"] for bit in range(bits)]
    if tm_side == "XA":
        assert all(box.right < middle for box in on_tm)
        assert ports["VDD"].left > middle
    else:
        assert all(box.left > middle for box in on_tm)
        assert ports["VDD"].right < middle

    found = groups(layout, cell)
    assert all(ports["P"].left <= units.bbox().left for (_, side), (_, units) in found.items() if side == "XA")
    assert all(ports["Q"].right >= units.bbox().right for (_, side), (_, units) in found.items() if side == "XB")
    assert ports["P" if tm_side == "XA" else "Q"].bottom == frame.bottom
    assert set(labels(layout, cell)) == {f"CAP[{bit}]" for bit in range(bits)}
    assert set(labels(layout, cell, MET2_LABEL)) == {"VDD", "VSS"}


# Magic asks 1.34 um between capm and met3 that is not its own plate, the
# tracks and the sheets of other groups alike.
@pytest.mark.parametrize("variant", VARIANTS)
def test_met3_clear_of_other_units(variant):
    layout, cell, _ = drawn(variant)
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["capm"])))
    met3 = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["met3"]))).merged()
    assert not met3.not_interacting(capm).is_empty()
    for polygon in met3.each():
        piece = db.Region(polygon)
        assert piece.separation_check(capm.not_interacting(piece), 1340).is_empty()


# REFUSED SIZES
@pytest.mark.parametrize("changes", [
    {"switch_fingers": [1, 1, 2, 3, 5]},
    {"switch_widths": [8.0, 16.0, 1.995, 21.33, 25.6]},
    {"switch_widths": [8.0, 16.0, 32.0, 21.33]},
    {"bits": 6},
])
def test_bad_bank_refused(changes):
    with pytest.raises(ValueError):
        draw(bank_table(1, **changes))


def test_smallest_switch_width_drawn():
    layout, cell, _ = draw(bank_table(1, switch_widths=[2.0, 16.0, 32.0, 21.33, 25.6]))
    assert group_stack_counts(layout, cell)[0, "XA"] == 1
