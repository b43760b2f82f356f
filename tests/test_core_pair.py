import sys
import klayout.db as db
import pytest

from geometry import shapes
import core_pair
from primitives import mos
from sizes import read_sizes

COMMITTED = read_sizes()["pair"]

# The sizing picks 4 or 8 fingers a device for each pair.
FINGERS = (4, 8)


def sizes_with(fingers):
    return {**COMMITTED, "n_fingers": fingers, "p_fingers": fingers}


def build(polarity, fingers=None):
    layout = db.Layout()
    layout.dbu = 0.001
    if fingers is None:
        cell = core_pair.draw_core_pair(layout, polarity)
    else:
        cell = core_pair.draw_core_pair(layout, polarity, sizes_with(fingers))
    return layout, cell


def under(region, point):
    return not region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).is_empty()


def texts(layout, cell, layer):
    found = {}
    for shape in cell.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


# FINGER ORDER
@pytest.mark.parametrize("fingers", FINGERS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_finger_order(polarity, fingers):
    gates, diffusions = core_pair.finger_order(polarity, fingers)
    source = core_pair.SOURCE[polarity]
    assert len(gates) == 2 * fingers + 2 and len(diffusions) == len(gates) + 1
    assert gates[0] == gates[-1] == source
    assert diffusions[:2] == diffusions[-2:] == [source, source]
    assert source not in gates[1:-1]

    # Each device has its fingers, each drain between two of its gates.
    for drain, gate in (("TA", "TB"), ("TB", "TA")):
        positions = [index for index, net in enumerate(diffusions) if net == drain]
        assert all(gates[index - 1] == gates[index] == gate for index in positions)
        assert gates.count(gate) == fingers


@pytest.mark.parametrize("fingers", FINGERS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_devices_share_one_centroid(polarity, fingers):
    gates, _ = core_pair.finger_order(polarity, fingers)
    centre = (len(gates) - 1) / 2
    for gate in ("TA", "TB"):
        places = [index for index, net in enumerate(gates) if net == gate]
        assert sum(places) / len(places) == centre


@pytest.mark.parametrize("fingers", [2, 6, 10])
def test_fingers_off_the_common_centroid_refused(fingers):
    with pytest.raises(ValueError):
        core_pair.finger_order("n", fingers)


@pytest.mark.parametrize("fingers", FINGERS + (None,))
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_fingers_drawn(polarity, fingers):
    layout, cell = build(polarity, fingers)
    sizes = COMMITTED if fingers is None else sizes_with(fingers)
    count, width, length = core_pair.pair_sizes(polarity, sizes)
    diffusion = shapes(layout, cell, mos.DIFF).merged()
    assert diffusion.count() == 1
    channels = (shapes(layout, cell, mos.POLY) & diffusion).merged()
    assert channels.count() == 2 * count + 2
    for polygon in channels.each():
        assert polygon.bbox().width() == round(length * 1000)
        assert polygon.bbox().height() == round(width * 1000)


# DUMMIES
@pytest.mark.parametrize("fingers", FINGERS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_dummies_tied_to_end_sources(polarity, fingers):
    layout, cell = build(polarity, fingers)
    diffusion = shapes(layout, cell, mos.DIFF).bbox()
    gates = sorted(shapes(layout, cell, mos.POLY).merged().each(), key=lambda polygon: polygon.bbox().left)
    met1 = shapes(layout, cell, mos.MET1).merged()
    for gate, end_x in ((gates[0], diffusion.left), (gates[-1], diffusion.right)):
        head = db.Region(gate).interacting(shapes(layout, cell, mos.LICON)) & shapes(layout, cell, mos.LICON)
        plate = met1.interacting(head)
        assert plate.count() == 1
        end_strip = db.Region(db.Box(end_x - 10, diffusion.bottom, end_x + 10, diffusion.top))
        assert not plate.interacting(end_strip).is_empty()


# PORTS
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ports_labelled_on_metal(polarity):
    layout, cell = build(polarity)
    labels = {}
    for drawing, purpose in mos.LABELS.items():
        for text, point in texts(layout, cell, purpose).items():
            assert under(shapes(layout, cell, drawing), point), text
            labels[text] = drawing
    assert set(labels) == set(core_pair.PORTS[polarity])


@pytest.mark.parametrize("fingers", FINGERS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_cross_coupled_bars_match(polarity, fingers):
    layout, cell = build(polarity, fingers)
    met2 = shapes(layout, cell, mos.MET2).merged()
    via1 = shapes(layout, cell, mos.VIA1)
    bars = {}
    for net, point in texts(layout, cell, mos.LABELS[mos.MET2]).items():
        bars[net] = met2.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    assert bars["TA"].bbox().width() == bars["TB"].bbox().width()
    assert bars["TA"].bbox().height() == bars["TB"].bbox().height()
    assert via1.interacting(bars["TA"]).count() == via1.interacting(bars["TB"]).count()


# GUARD RING
@pytest.mark.parametrize("fingers", FINGERS)
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_ring_encloses_pair(polarity, fingers):
    layout, cell = build(polarity, fingers)
    diffusion = shapes(layout, cell, mos.DIFF).bbox()
    taps = shapes(layout, cell, mos.TAP).merged()
    assert taps.count() == 1
    ring = next(taps.each())
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    assert hole.contains(diffusion.p1) and hole.contains(diffusion.p2)

    # Every part of the pair's metal lies inside the ring's outer edge.
    assert (shapes(layout, cell, mos.MET1) - db.Region(ring.bbox())).is_empty()

    implant = mos.PSDM if polarity == "n" else mos.NSDM
    assert not (shapes(layout, cell, implant) & taps).is_empty()
    well = shapes(layout, cell, mos.NWELL)
    if polarity == "n":
        assert well.is_empty()
    else:
        assert (db.Region(ring.bbox()) - well).is_empty()

    # The ring's met1 carries the bulk label (n) or meets the source bar (p).
    ring_metal = shapes(layout, cell, mos.MET1).merged().interacting(taps)
    assert ring_metal.count() == 1
    bulk = core_pair.BULK[polarity]
    if polarity == "n":
        assert under(ring_metal, texts(layout, cell, mos.LABELS[mos.MET1])[bulk])
    else:
        assert not shapes(layout, cell, mos.VIA1).interacting(ring_metal).is_empty()


def test_main_writes_both_cells(tmp_path, monkeypatch):
    out = tmp_path / "core_pair.gds"
    monkeypatch.setattr(sys, "argv", ["core_pair.py", str(out)])
    core_pair.main()
    layout = db.Layout()
    layout.read(str(out))
    assert {cell.name for cell in layout.top_cells()} == {"core_pair_n", "core_pair_p"}
