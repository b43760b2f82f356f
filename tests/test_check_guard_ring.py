import klayout.db as db
import pytest

import check_guard_ring
import core_pair
import dual_osc
from primitives import mos

# Four fingers a device keep the drawings small: one ABBA row of units of two fingers.
SIZES = {"n_fingers": 4, "n_width": 2.0, "p_fingers": 4, "p_width": 3.0, "length": 0.5}
PAIR_GAP = 3.0
GRID_NM = round(mos.GRID * 1000)


def lift_labels(layout, top, cell, trans, renamed=None, dropped=()):
    """Copy a placed cell's own labels into the top cell, as the block's build does for its pins."""
    renamed = renamed or {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 5:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text.string
            key = (text, layout.get_info(index).layer)
            if key in dropped:
                continue
            moved = db.Text(renamed.get(key, text), trans * shape.text.trans)
            top.shapes(index).insert(moved)


def draw_block(path, ring_label=None, drop_ring_label=False, drop_ring=False, only_n=False, edit=None, strip=True):
    """Both pairs in a top cell dual_osc, with the inner labels stripped, written to path.

    ring_label renames the n ring's VSS label in the top cell, drop_ring_label leaves it
    out, drop_ring removes the n pair's ring instance and edit(layout, pairs) changes the
    drawing before it is written.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dual_osc")
    pairs = {}
    y = 0
    for polarity in ("n",) if only_n else ("n", "p"):
        cell = core_pair.draw_core_pair(layout, polarity, SIZES)
        trans = db.Trans(0, y - cell.bbox().bottom)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        pairs[polarity] = (cell, trans)
        y = cell.bbox().transformed(trans).top + mos.to_dbu(layout, PAIR_GAP)

    # LABELS INTO THE TOP CELL
    ring_key = ("VSS", mos.MET1[0])
    for polarity, (cell, trans) in pairs.items():
        renamed, dropped = {}, ()
        if polarity == "n":
            if ring_label is not None:
                renamed = {ring_key: ring_label}
            if drop_ring_label:
                dropped = (ring_key,)
        lift_labels(layout, top, cell, trans, renamed, dropped)

    if drop_ring:
        layout.delete_cell(layout.cell("core_pair_n_ring").cell_index())
    if edit is not None:
        edit(layout, pairs)
    if strip:
        dual_osc.strip_inner_labels(layout, top)
    layout.write(str(path))
    return path


def run(path, capsys):
    status = check_guard_ring.main([str(path)])
    return status, capsys.readouterr().out


def cut_ring(layout, pairs):
    """A slot one grid step wide through the bottom side of the n ring's tap."""
    ring = layout.cell("core_pair_n_ring")
    index = layout.layer(*mos.TAP)
    taps = db.Region(ring.shapes(index)).merged()
    bottom = taps.bbox()
    middle = bottom.center().x
    slot = db.Box(middle, bottom.bottom, middle + GRID_NM, bottom.bottom + mos.to_dbu(layout, 0.6))
    ring.shapes(index).clear()
    ring.shapes(index).insert(taps - db.Region(slot))


def move_finger(device, shift_nm):
    """Move the poly of the first finger of one device of the n pair by shift_nm."""
    head = "above" if device == "A" else "below"

    def edit(layout, pairs):
        cell = layout.cell("core_pair_n_mos")
        index = layout.layer(*mos.POLY)
        width = db.Region(cell.shapes(layout.layer(*mos.DIFF))).bbox()
        fingers = sorted((shape for shape in cell.shapes(index).each()), key=lambda shape: shape.bbox().left)

        # Heads above the row carry net TB, the gate of device A.
        chosen = [shape for shape in fingers[1:-1]
                  if (shape.bbox().top > width.top + 200) == (head == "above")][0]
        chosen.transform(db.Trans(shift_nm, 0))
    return edit


# GOOD PAIRS
def test_good_pairs_pass(tmp_path, capsys):
    status, out = run(draw_block(tmp_path / "good.gds"), capsys)
    assert status == 0, out
    assert "core_pair_n: p-tap ring 0.600 um wide on VSS" in out
    assert "core_pair_p: n-tap ring 0.600 um wide on VDD" in out
    assert out.count("gate centroids") == 2
    assert out.strip().endswith("layout-check: PASS")


def test_block_passes(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = dual_osc.draw_dual_osc(layout)
    dual_osc.strip_inner_labels(layout, top)
    path = tmp_path / "dual_osc.gds"
    layout.write(str(path))
    status, out = run(path, capsys)
    assert status == 0, out
    assert "core_pair_n: p-tap ring 0.600 um wide on VSS" in out


# RING FAULTS
def test_missing_ring_fails(tmp_path, capsys):
    status, out = run(draw_block(tmp_path / "missing.gds", drop_ring=True), capsys)
    assert status == 1
    assert "FAIL core_pair_n: no p-tap guard ring around the pair" in out


def test_ring_with_one_grid_gap_fails(tmp_path, capsys):
    status, out = run(draw_block(tmp_path / "gap.gds", edit=cut_ring), capsys)
    assert status == 1
    assert "FAIL core_pair_n: the p-tap guard ring is open" in out


def test_ring_one_grid_too_small_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(core_pair, "RING_CLEARANCE", -mos.GRID)
    status, out = run(draw_block(tmp_path / "small.gds"), capsys)
    assert status == 1
    assert "FAIL core_pair_n: the p-tap guard ring does not enclose the pair" in out
    assert "FAIL core_pair_p: the n-tap guard ring does not enclose the pair" in out


def test_ring_touching_the_diffusion_passes(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(core_pair, "RING_CLEARANCE", 0.0)
    status, out = run(draw_block(tmp_path / "touching.gds"), capsys)
    assert "does not enclose" not in out


def test_ring_not_tied_fails(tmp_path, capsys):
    status, out = run(draw_block(tmp_path / "untied.gds", drop_ring_label=True), capsys)
    assert status == 1
    assert "FAIL core_pair_n: the p-tap guard ring is tied to no labelled net, not VSS" in out


def test_ring_tied_to_the_wrong_supply_fails(tmp_path, capsys):
    status, out = run(draw_block(tmp_path / "wrong.gds", ring_label="VDD"), capsys)
    assert status == 1
    assert "FAIL core_pair_n: the p-tap guard ring is tied to VDD, not VSS" in out


def test_inner_label_is_not_a_tie(tmp_path, capsys):
    """A VSS label left in the pair cell is not read, since the block strips such labels."""
    def keep_inner(layout, pairs):
        cell = pairs["n"][0]
        ring_metal = db.Region(layout.cell("core_pair_n_ring").shapes(layout.layer(*mos.MET1))).bbox()
        mos.label(layout, cell, mos.MET1, ring_metal, "VSS")

    path = draw_block(tmp_path / "inner.gds", drop_ring_label=True, edit=keep_inner, strip=False)
    status, out = run(path, capsys)
    assert status == 1
    assert "tied to no labelled net" in out


# CENTROIDS AND ROW ENDS
@pytest.mark.parametrize("device", ["A", "B"])
@pytest.mark.parametrize("shift", [-8 * GRID_NM, 8 * GRID_NM])
def test_finger_moved_two_grid_steps_of_centroid_fails(tmp_path, capsys, device, shift):
    status, out = run(draw_block(tmp_path / "moved.gds", edit=move_finger(device, shift)), capsys)
    assert status == 1
    assert "FAIL core_pair_n: the A and B gate centroids differ by" in out
    sign = 1 if (device == "A") == (shift > 0) else -1
    assert f"differ by {sign * 2 * mos.GRID:.4f} um in x" in out


@pytest.mark.parametrize("shift, fails", [(4 * GRID_NM, False), (5 * GRID_NM, True)])
def test_centroid_bar_is_one_grid_step(tmp_path, capsys, shift, fails):
    status, out = run(draw_block(tmp_path / "bar.gds", edit=move_finger("A", shift)), capsys)
    assert ("gate centroids differ" in out) == fails, out


def test_row_without_end_dummies_fails(tmp_path, capsys, monkeypatch):
    original = core_pair.finger_order

    def no_dummies(polarity, fingers):
        gates, diffusions = original(polarity, fingers)
        return gates[1:-1], diffusions[1:-1]

    monkeypatch.setattr(core_pair, "finger_order", no_dummies)
    status, out = run(draw_block(tmp_path / "ends.gds"), capsys)
    assert status == 1
    assert "FAIL core_pair_n: the row at" in out
    assert "not a dummy at each end" in out


# WIDTH
@pytest.mark.parametrize("left, right", [(600, 800), (800, 600)])
def test_ring_width_is_the_narrowest_side(left, right):
    outer = db.Box(0, 0, 10000, 10000)
    hole = db.Box(left, 700, 10000 - right, 9300)
    polygon = db.Polygon(outer)
    polygon.insert_hole(hole)
    assert check_guard_ring.ring_width(polygon, 0) == 600


# FILES
def test_missing_gds_fails(tmp_path, capsys):
    status, out = run(tmp_path / "absent.gds", capsys)
    assert status == 1
    assert "layout-check: FAIL no GDS at" in out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file at all")
    status, out = run(path, capsys)
    assert status == 1
    assert "layout-check: FAIL" in out


def test_gds_without_a_pair_cell_fails(tmp_path, capsys):
    status, out = run(draw_block(tmp_path / "only_n.gds", only_n=True), capsys)
    assert status == 1
    assert "layout-check: FAIL no cell core_pair_p in" in out
