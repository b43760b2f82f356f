import subprocess
import sys
from collections import Counter
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

import tail_dac
from geometry import shapes, touches_edge
from primitives import mos
from sizes import read_sizes

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = read_sizes()["tail_dac"]

# The earlier plans of 10 um units, kept for the one-row and two-row layouts of even counts
FIXED = {"unit_width": 10.0, "reference_fingers": 2, "base_lsb": 8, "dummy_fingers": 4}
VARIANTS = {"committed": None, "lsb2": {"lsb_fingers": 2, **FIXED}, "lsb4": {"lsb_fingers": 4, **FIXED}}

INPUTS = ["EN", "IBIAS"] + [f"TAIL[{bit}]" for bit in range(4)]
PORTS = {"SINK": 1, "VSS": 2, "VDD": 2, **{name: 1 for name in INPUTS}}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}


def sizes_of(variant):
    extra = VARIANTS[variant]
    return COMMITTED if extra is None else {**COMMITTED, **extra}


@lru_cache(maxsize=None)
def build(variant):
    layout = db.Layout()
    layout.dbu = 0.001
    if VARIANTS[variant] is None:
        cell = tail_dac.draw_tail_dac(layout)
    else:
        cell = tail_dac.draw_tail_dac(layout, sizes_of(variant))
    return layout, cell


@lru_cache(maxsize=None)
def devices(variant):
    """Every transistor of the drawn cell with its kind, size, nets and gate centre."""
    layout, cell = build(variant)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    texts = [l2n.make_text_layer(layout.layer(*spec), f"text{index}") for index, spec in enumerate(((69, 5), (70, 5)))]
    pdiff = layer["diff"] & layer["nwell"]
    ndiff = layer["diff"] - layer["nwell"]
    gates = {"PMOS": pdiff & layer["poly"], "NMOS": ndiff & layer["poly"]}
    sources = {"PMOS": pdiff - gates["PMOS"], "NMOS": ndiff - gates["NMOS"]}
    for kind in gates:
        l2n.register(gates[kind], f"gate_{kind}")
        l2n.register(sources[kind], f"sd_{kind}")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": sources[kind], "G": gates[kind], "P": layer["poly"]})
    chain = [layer[name] for name in ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3")]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for name in ("poly", "tap"):
        l2n.connect(layer[name], layer["licon"])
    for kind in sources:
        l2n.connect(sources[kind], layer["licon"])
    l2n.connect(layer["met2"], texts[0])
    l2n.connect(layer["met3"], texts[1])
    for region in [layer["poly"], layer["tap"], *sources.values(), *chain]:
        l2n.connect(region)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    found = []
    for device in netlist.circuit_by_name(cell.name).each_device():
        channel = tuple(sorted(device.net_for_terminal(terminal).expanded_name() for terminal in ("S", "D")))
        found.append({
            "kind": device.device_class().name,
            "width": round(device.parameter("W"), 3),
            "length": round(device.parameter("L"), 3),
            "gate": device.net_for_terminal("G").expanded_name(),
            "channel": channel,
            "x": device.trans.disp.x,
            "y": device.trans.disp.y,
        })
    return found


def unit_devices(variant):
    sizes = sizes_of(variant)
    return [device for device in devices(variant)
            if (device["width"], device["length"]) == (sizes["unit_width"], sizes["unit_length"])]


def expected_fingers(sizes):
    fingers = dict(tail_dac.output_fingers(sizes))
    fingers["IBIAS"] = sizes["reference_fingers"]
    fingers["VSS"] = sizes["dummy_fingers"]
    return fingers


# FINGER PLAN
@pytest.mark.parametrize("variant", VARIANTS)
def test_plan_mirrors_its_halves_with_the_sized_counts(variant):
    sizes = sizes_of(variant)
    rows = tail_dac.row_count(sizes)
    left, *middle, right = tail_dac.row_gates(sizes)
    assert right == left[::-1]
    assert middle[0] == ["IBIAS"] * (sizes["reference_fingers"] // rows)
    gates = [gate for island in (left, *middle, right) for gate in island]
    assert {net: count * rows for net, count in Counter(gates).items()} == expected_fingers(sizes)
    dummies = sizes["dummy_fingers"] // (2 * rows)
    assert gates[:dummies] == gates[-dummies:] == ["VSS"] * dummies
    assert "VSS" not in gates[dummies:-dummies]


def test_odd_lsb_finger_sits_beside_the_reference():
    sizes = {**COMMITTED, **FIXED, "lsb_fingers": 3}
    left, reference, centre, right = tail_dac.row_gates(sizes)
    assert centre == ["G0"]
    assert left.count("G0") == right.count("G0") == 1
    assert tail_dac.row_gates({**COMMITTED, "lsb_fingers": 1, "reference_fingers": 1})[2] == ["G0"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_dummies_between_vss_strips(variant):
    gates = tail_dac.half_gates(sizes_of(variant))
    diffusions = tail_dac.half_diffusions(gates)
    for index, gate in enumerate(gates):
        sides = sorted(diffusions[index:index + 2])
        assert sides == (["VSS", "VSS"] if gate == "VSS" else ["SINK", "VSS"])


def test_row_count():
    assert tail_dac.row_count({**COMMITTED, "lsb_fingers": 2, **FIXED}) == 1
    assert tail_dac.row_count({**COMMITTED, "lsb_fingers": 4, **FIXED}) == 2
    assert tail_dac.row_count({**COMMITTED, "lsb_fingers": 1, "reference_fingers": 1, "dummy_fingers": 2}) == 1

    # four dummies no longer split over four row ends
    assert tail_dac.row_count({**COMMITTED, "lsb_fingers": 4, **FIXED, "dummy_fingers": 2}) == 1


@pytest.mark.parametrize("dummies", [1, 3])
def test_odd_dummy_counts_refused(dummies):
    with pytest.raises(ValueError, match="dummy"):
        tail_dac.row_count({**COMMITTED, **FIXED, "lsb_fingers": 2, "dummy_fingers": dummies})


def test_spread_keeps_counts_and_spreads_them():
    counts = {"NBIAS": 8, "G3": 8, "G2": 4, "G1": 2, "G0": 1}
    order = tail_dac.spread(counts)
    assert Counter(order) == counts
    total = len(order)
    for net, count in counts.items():
        places = [index for index, gate in enumerate(order) if gate == net]
        gaps = [after - before for before, after in zip(places, places[1:])]
        assert all(gap <= total / count + 1 for gap in gaps), net


# DRAWN DEVICES
@pytest.mark.parametrize("variant", VARIANTS)
def test_drawn_fingers_per_net_equal_the_sizes(variant):
    sizes = sizes_of(variant)
    units = unit_devices(variant)
    assert Counter(device["gate"] for device in units) == expected_fingers(sizes)
    for device in units:
        assert device["kind"] == "NMOS"
        if device["gate"] == "VSS":
            assert device["channel"] == ("VSS", "VSS")
        elif device["gate"] == "IBIAS":
            assert device["channel"] == ("IBIAS", "VSS")
        else:
            assert device["channel"] == ("SINK", "VSS")


@pytest.mark.parametrize("variant", VARIANTS)
def test_drawn_rows_mirror_about_one_centroid(variant):
    sizes = sizes_of(variant)
    units = unit_devices(variant)
    rows = sorted({device["y"] for device in units})
    assert len(rows) == tail_dac.row_count(sizes)
    middle_nets = {"IBIAS", *tail_dac.centre_gates(sizes)}
    for y in rows:
        row = sorted((device for device in units if device["y"] == y), key=lambda device: device["x"])
        halves = [device for device in row if device["gate"] not in middle_nets]
        gates = [device["gate"] for device in halves]
        assert gates == gates[::-1]
        assert abs((row[0]["x"] + row[-1]["x"]) / 2) < 0.005

    # The base and the even weights share the array's centre. The reference and an odd LSB finger
    # stand side by side on it, each within one finger pitch and the island gap.
    middle = sum(rows) / len(rows)
    offset = mos.mos_pitch(sizes["unit_length"]) + tail_dac.ISLAND_GAP
    for net in expected_fingers(sizes):
        fingers = [device for device in units if device["gate"] == net]
        centroid = sum(device["x"] for device in fingers) / len(fingers)
        if net in middle_nets and tail_dac.centre_gates(sizes):
            assert 0 < abs(centroid) <= offset, net
        else:
            assert abs(centroid) < 0.005, net
        assert abs(sum(device["y"] for device in fingers) / len(fingers) - middle) < 0.005, net


def marker(device):
    x, y = round(device["x"] * 1000), round(device["y"] * 1000)
    return db.Region(db.Box(x, y, x + 1, y + 1))


@pytest.mark.parametrize("variant", VARIANTS)
def test_reference_has_its_own_island(variant):
    layout, cell = build(variant)
    islands = shapes(layout, cell, mos.DIFF).merged()
    units = unit_devices(variant)
    for device in units:
        if device["gate"] == "IBIAS":
            island = islands.interacting(marker(device))
            assert island.count() == 1
            sharing = {other["gate"] for other in units if not island.interacting(marker(other)).is_empty()}
            assert sharing == {"IBIAS"}


@pytest.mark.parametrize("variant", VARIANTS)
def test_switches_wired(variant):
    small = [device for device in devices(variant) if (device["width"], device["length"]) == (2.0, 0.5)]
    assert len(small) == 20
    switches = [("EN", "IBIAS", "NBIAS")] + [(f"TAIL[{bit}]", "NBIAS", f"G{bit}") for bit in range(4)]
    for control, source, output in switches:
        by_gate = [device for device in small if device["gate"] == control]
        passes = [device for device in by_gate if device["channel"] == tuple(sorted((source, output)))]
        assert len(passes) == 1 and passes[0]["kind"] == "NMOS", control

        # the inverter makes the complement, which pulls the output low
        inverters = {device["kind"]: device for device in by_gate if device not in passes}
        assert sorted(inverters) == ["NMOS", "PMOS"], control
        complement = set(inverters["NMOS"]["channel"]) - {"VSS"}
        assert len(complement) == 1
        (complement,) = complement
        assert inverters["PMOS"]["channel"] == tuple(sorted((complement, "VDD")))
        pulls = [device for device in small if device["gate"] == complement]
        assert [device["channel"] for device in pulls] == [tuple(sorted((output, "VSS")))], control


# RINGS
@pytest.mark.parametrize("variant", VARIANTS)
def test_rings_enclose_their_devices(variant):
    layout, cell = build(variant)
    taps = shapes(layout, cell, mos.TAP).merged()
    wells = shapes(layout, cell, mos.NWELL)
    diffusion = shapes(layout, cell, mos.DIFF)
    holes = {"n": [], "p": []}
    columns = []
    for polygon in taps.each():
        if polygon.holes() == 0:
            columns.append(db.Region(polygon))
            continue
        assert polygon.holes() == 1
        kind = "n" if not (db.Region(polygon) & wells).is_empty() else "p"
        holes[kind].append(db.Region(db.Polygon(list(polygon.each_point_hole(0)))))
    assert len(holes["p"]) == 1 and len(holes["n"]) == 2

    # two p-tap columns inside each row, one each side of its middle
    rows = tail_dac.row_count(sizes_of(variant))
    assert len(columns) == 2 * rows
    for column in columns:
        assert (column - holes["p"][0]).is_empty() and (column & wells).is_empty()
    assert sorted(column.bbox().center().x > 0 for column in columns) == [False] * rows + [True] * rows

    # the p-tap ring holds every NMOS, the n-tap rings every PMOS
    n_diffusion = diffusion - wells
    p_diffusion = diffusion & wells
    assert (n_diffusion - holes["p"][0]).is_empty()
    assert (p_diffusion - (holes["n"][0] + holes["n"][1])).is_empty()
    assert (p_diffusion & holes["p"][0]).is_empty()


# PORTS
@pytest.mark.parametrize("variant", VARIANTS)
def test_ports_on_met3(variant):
    layout, cell = build(variant)
    ports = tail_dac.tail_dac_ports(layout, cell)
    assert {net: len(boxes) for net, boxes in ports.items()} == PORTS
    met3 = shapes(layout, cell, mos.MET3).merged()
    assert met3.count() == sum(PORTS.values())
    frame = cell.bbox()
    for net, boxes in ports.items():
        for box in boxes:
            assert min(box.width(), box.height()) >= 600, net
            assert touches_edge(box, frame), net
            edge = frame.top if net in ("SINK", "VDD") else frame.bottom
            assert edge in (box.top, box.bottom), net


@pytest.mark.parametrize("variant", VARIANTS)
def test_supplies_leave_both_sides(variant):
    layout, cell = build(variant)
    ports = tail_dac.tail_dac_ports(layout, cell)
    for net in ("VSS", "VDD"):
        left, right = sorted(ports[net], key=lambda box: box.left)
        assert (left.left, left.right) == (-right.right, -right.left), net
    left, right = ports["VSS"]
    assert (left.bottom, left.top) == (right.bottom, right.top)


def test_ntap_rings_joined_by_own_metal():
    layout, cell = build("committed")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")
    specs = {**LAYERS, "via3": (70, 44), "met4": (71, 20)}
    chain = [l2n.make_layer(layout.layer(*specs[name]), name) for name in names]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for region in chain:
        l2n.connect(region)
    l2n.extract_netlist()

    # A point on each n-tap ring's tap and one on the p-tap ring's
    taps = shapes(layout, cell, mos.TAP).merged()
    wells = shapes(layout, cell, mos.NWELL)
    rings = sorted((polygon for polygon in taps.each() if polygon.holes() == 1),
                   key=lambda polygon: polygon.bbox().left)
    points = [polygon.bbox().p1 + db.Vector(1, 1) for polygon in rings]
    kinds = ["n" if not (db.Region(polygon) & wells).is_empty() else "p" for polygon in rings]
    assert kinds == ["n", "p", "n"]
    nets = [l2n.probe_net(chain[0], point).cluster_id for point in points]
    assert nets[0] == nets[2]
    assert nets[1] != nets[0]


def test_vss_bar_reaches_both_ring_sides():
    layout, cell = build("committed")
    row = layout.cell(f"{cell.name}_row")
    bar = min((polygon.bbox() for polygon in shapes(layout, row, mos.MET2).merged().each()),
              key=lambda box: box.bottom)
    met2 = shapes(layout, cell, mos.MET2).merged()
    strap = met2.interacting(db.Region(bar))
    ring = tail_dac.ptap_frame(layout, cell)
    width = round(tail_dac.RING_WIDTH * 1000)
    sides = [db.Box(ring.left, ring.bottom, ring.left + width, ring.top),
             db.Box(ring.right - width, ring.bottom, ring.right, ring.top)]
    via1 = shapes(layout, cell, (68, 44))
    heights = []
    for side in sides:
        landing = strap & db.Region(side)
        assert not landing.is_empty()
        assert not (via1 & landing).is_empty()
        heights.append((landing.bbox().bottom, landing.bbox().top))
    assert heights[0] == heights[1]


def test_script_writes_gds(tmp_path):
    out = tmp_path / "tail_dac.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "tail_dac.py"), str(out)], check=True, capture_output=True)
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == "tail_dac"
