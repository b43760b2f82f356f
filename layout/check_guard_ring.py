#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYOUT_DIR = Path(__file__).resolve().parent
if str(LAYOUT_DIR) not in sys.path:
    sys.path.insert(0, str(LAYOUT_DIR))

from primitives.mim import CAPM, MET4, VIA3  # noqa: E402
from primitives.mos import (  # noqa: E402
    DIFF, GRID, LI1, LICON, MCON, MET1, MET2, MET3, NSDM, POLY, PSDM, TAP, VIA1, VIA2,
)

# LAYERS
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM2 = (97, 44)

# Conductors from the taps up, each joined to the next by the cut between them.
STACK = (TAP, LICON, LI1, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5)

# A via3 or via4 over a MIM's capm lands on the top plate, not on the metal under
# the dielectric, so those cuts are dropped before the metals are joined.
MIM_CUTS = {VIA3: CAPM, VIA4: CAPM2}

# Texts on a conductor's drawing, label or pin purpose name its net.
LABEL_PURPOSES = (20, 5, 16)
NAMED = (LI1, MET1, MET2, MET3, MET4, MET5)

# PAIRS
# The n pair sits in a p-tap ring on VSS and the p pair in an n-tap ring on VDD.
PAIRS = {
    "core_pair_n": {"kind": "p-tap", "implant": PSDM, "supply": "VSS"},
    "core_pair_p": {"kind": "n-tap", "implant": NSDM, "supply": "VDD"},
}

# Device A drains into TA and takes its gate from TB, device B the reverse.
GATE_NETS = {"TB": "A", "TA": "B"}

# A ring is looked for this far outside the pair's diffusion, um. The nearest
# other tap in the block lies more than 4 um from either pair.
RING_SEARCH = 3.0


class LayoutCheckError(Exception):
    """The GDS cannot be judged at all."""


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def placement(layout, top, name):
    """The transformation of the one instance of a cell under the top cell."""
    cell = layout.cell(name)
    if cell is None:
        raise LayoutCheckError(f"no cell {name} in the GDS")
    found = []
    walker = db.RecursiveInstanceIterator(layout, top)
    walker.targets = [cell.cell_index()]
    while not walker.at_end():
        if walker.inst_cell().cell_index() == cell.cell_index():
            found.append(walker.trans() * walker.inst_trans())
        walker.next()
    if len(found) != 1:
        raise LayoutCheckError(f"{name} is placed {len(found)} times under {top.name}, not once")
    return cell, found[0]


def cell_region(layout, cell, trans, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).transformed(trans)


def top_region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer)))


def top_labels(layout, top):
    """(text, conductor, point) of every label in the top cell's own shapes."""
    found = []
    for conductor in NAMED:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(conductor[0], purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text.string, conductor, shape.text.trans.disp))
    return found


class Connectivity:
    """Nets of the flattened block through taps, poly, contacts, li, metals and vias only.

    Wells, diffusion and the substrate are left out, so a tie through them is no tie.
    Labels come from the top cell alone, since the block strips its inner cells' labels.
    """

    def __init__(self, path, top_name):
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(top_name)
        self.labels = top_labels(layout, top)
        layout.flatten(top.cell_index(), -1, True)
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for layer in STACK + (POLY,) + tuple(MIM_CUTS.values()):
            self.layers[layer] = self.extractor.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}")
        for cut, dielectric in MIM_CUTS.items():
            self.layers[cut] = self.layers[cut] - self.layers[dielectric]
            self.extractor.register(self.layers[cut], f"{cut[0]}_{cut[1]}_off_mim")
        for layer in STACK + (POLY,):
            self.extractor.connect(self.layers[layer])
        for position in range(len(STACK) - 1):
            self.extractor.connect(self.layers[STACK[position]], self.layers[STACK[position + 1]])
        self.extractor.connect(self.layers[POLY], self.layers[LICON])
        self.extractor.extract_netlist()
        self.named = {}
        for text, conductor, point in self.labels:
            net = self.probe(conductor, point)
            if net is not None:
                self.named.setdefault(net, set()).add(text)

    def probe(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def names(self, layer, point):
        """Top-cell labels on the net under a point, as a sorted list."""
        net = self.probe(layer, point)
        return sorted(self.named.get(net, ())) if net is not None else []


def inner_point(polygon):
    """A point inside a polygon, at the centre of its first trapezoid."""
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    return piece.bbox().center()


def um(layout, value):
    return value * layout.dbu


def find_ring(layout, top, devices, implant):
    """The tap polygon whose hole holds every device shape, or the reason there is none."""
    window = db.Region(devices.bbox().enlarged(round(RING_SEARCH / layout.dbu)))
    taps = (top_region(layout, top, TAP) & top_region(layout, top, implant)).merged()
    candidates = list(taps.interacting(window).each())
    if not candidates:
        return None, "missing"
    outside = None
    for polygon in candidates:
        for hole in range(polygon.holes()):
            hole_region = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            left_out = devices - hole_region
            if left_out.is_empty():
                return (polygon, hole), None
            outside = left_out
    if outside is None:
        return None, "open"
    return None, f"{outside.area() * layout.dbu ** 2:.4f} um2 of its diffusion and gates lie outside"


def ring_width(polygon, hole):
    """Least width of a ring between its outer edge and one hole, in dbu."""
    outer = polygon.bbox()
    inner = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
    return min(inner.left - outer.left, outer.right - inner.right, inner.bottom - outer.bottom, outer.top - inner.top)


def centroid(shapes):
    """Area-weighted centre of a list of polygons, in dbu."""
    area = sum(polygon.area() for polygon in shapes)
    x = sum(polygon.area() * polygon.bbox().center().x for polygon in shapes) / area
    y = sum(polygon.area() * polygon.bbox().center().y for polygon in shapes) / area
    return x, y


def check_pair(layout, top, name, rules, nets):
    """Printed lines and failures of one pair."""
    lines, failures = [], []
    cell, trans = placement(layout, top, name)
    diffusion = cell_region(layout, cell, trans, DIFF)
    gates = cell_region(layout, cell, trans, POLY) & diffusion
    if diffusion.is_empty() or gates.is_empty():
        raise LayoutCheckError(f"{name} has no diffusion or no gate")
    devices = diffusion + gates

    # RING
    found, reason = find_ring(layout, top, devices, rules["implant"])
    kind = rules["kind"]
    if found is None:
        if reason == "missing":
            failures.append(f"{name}: no {kind} guard ring around the pair")
        elif reason == "open":
            failures.append(f"{name}: the {kind} guard ring is open")
        else:
            failures.append(f"{name}: the {kind} guard ring does not enclose the pair, {reason}")
    else:
        polygon, hole = found
        width = um(layout, ring_width(polygon, hole))
        tie = nets.names(TAP, inner_point(polygon))
        tie_text = ", ".join(tie) if tie else "no labelled net"
        lines.append(f"{name}: {kind} ring {width:.3f} um wide on {tie_text}")
        if tie != [rules["supply"]]:
            failures.append(f"{name}: the {kind} guard ring is tied to {tie_text}, not {rules['supply']}")

    # CENTROIDS
    sides = {"A": [], "B": []}
    roles = []
    for gate in gates.each():
        labels = nets.names(POLY, inner_point(gate))
        device = [GATE_NETS[net] for net in labels if net in GATE_NETS]
        if len(device) > 1:
            centre = gate.bbox().center()
            failures.append(f"{name}: the gate at ({um(layout, centre.x):.3f}, {um(layout, centre.y):.3f}) um "
                            f"is on both TA and TB")
        role = device[0] if len(device) == 1 else "dummy"
        roles.append((gate, role))
        if role != "dummy":
            sides[role].append(gate)
    if not sides["A"] or not sides["B"]:
        failures.append(f"{name}: no gate on TB (device A) or none on TA (device B)")
        return lines, failures
    centres = {side: centroid(shapes) for side, shapes in sides.items()}
    (ax, ay), (bx, by) = centres["A"], centres["B"]
    lines.append(f"{name}: gate centroids A ({um(layout, ax):.4f}, {um(layout, ay):.4f}) um, "
                 f"B ({um(layout, bx):.4f}, {um(layout, by):.4f}) um")
    grid = GRID / layout.dbu
    if abs(ax - bx) > grid or abs(ay - by) > grid:
        failures.append(f"{name}: the A and B gate centroids differ by {um(layout, ax - bx):.4f} um in x and "
                        f"{um(layout, ay - by):.4f} um in y, more than {GRID} um")

    # ROW ENDS
    for row in diffusion.merged().each():
        inside = sorted(((gate, role) for gate, role in roles if row.inside(gate.bbox().center())),
                        key=lambda item: item[0].bbox().left)
        if not inside:
            continue
        ends = [inside[0][1], inside[-1][1]]
        if ends != ["dummy", "dummy"]:
            failures.append(f"{name}: the row at y {um(layout, row.bbox().bottom):.3f} um ends in {ends[0]} and "
                            f"{ends[1]}, not a dummy at each end")
    return lines, failures


def check(path):
    """Printed lines and failures of the whole GDS."""
    layout, top = read_layout(path)
    for name in PAIRS:
        if layout.cell(name) is None:
            raise LayoutCheckError(f"no cell {name} in {path}")
    nets = Connectivity(path, top.name)
    lines, failures = [], []
    for name, rules in PAIRS.items():
        pair_lines, pair_failures = check_pair(layout, top, name, rules, nets)
        lines += pair_lines
        failures += pair_failures
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard rings and common centroids of the core pairs.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        lines, failures = check(args.gds)
    except LayoutCheckError as error:
        print(f"layout-check: FAIL {error}")
        return 1
    for line in lines:
        print(line)
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        print(f"layout-check: FAIL, {len(failures)} problem{'s' if len(failures) > 1 else ''}")
        return 1
    print("layout-check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
