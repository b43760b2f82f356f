import klayout.db as db

MET3_LABEL = (70, 5)
MET4_LABEL = (71, 5)


def shapes(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def merged(layout, cell, layer):
    return shapes(layout, cell, layer).merged()


def labels(layout, cell, layer=MET3_LABEL):
    found = {}
    for shape in cell.shapes(layout.layer(*layer)).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    return found


def touches_edge(box, frame):
    return box.left == frame.left or box.right == frame.right or box.bottom == frame.bottom or box.top == frame.top


def check_met3_ports(layout, cell, boxes, ports):
    """Each port labelled once on its own met3 box, wide enough and on the cell's edge."""
    found = labels(layout, cell)
    assert set(found) == set(ports)
    assert merged(layout, cell, (70, 20)).count() == len(ports)
    frame = cell.bbox()
    for net, minimum in ports.items():
        box = boxes[net]
        assert box.contains(found[net])
        assert min(box.width(), box.height()) >= round(minimum * 1000), net
        assert touches_edge(box, frame), net
