from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "edges.txt"
LAYOUT = ROOT / "build" / "layout"

# drawn blocks, and the kit's drawing and text layers of the metals that the table names
DRAWN = ("sram_core", "col_periphery", "sense_write")
METALS = {"m1": ((8, 0), (8, 25)), "m2": ((10, 0), (10, 25)), "m3": ((30, 0), (30, 25)),
          "m4": ((50, 0), (50, 25))}
PITCH, COLUMNS = 4.0, 16


def read_table(text):
    """Edges as name: (axis, at, low side, high side), and pins as (edge, net, layer, centre, width)."""
    edges, pins = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            if fields[0] == "edge" and len(fields) == 6 and fields[2] in ("x", "y"):
                edges[fields[1]] = (fields[2], float(fields[3]), fields[4], fields[5])
            elif fields[0] in ("pin", "column") and len(fields) == 6 and fields[3] in METALS:
                edge, net, layer = fields[1:4]
                centre, width = float(fields[4]), float(fields[5])
                if fields[0] == "pin":
                    pins.append((edge, net, layer, centre, width))
                else:
                    pins += [(edge, f"{net}{c}", layer, c * PITCH + centre, width) for c in range(COLUMNS)]
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"edges.txt line {number}: cannot read {line.strip()!r}") from None
    for edge, *_ in pins:
        if edge not in edges:
            raise ValueError(f"edges.txt: a pin on {edge}, which is no edge")
    return edges, pins


def load(path, cell):
    assert path.is_file(), f"{path} is missing; make layout draws it"
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{path}: no cell {cell}"
    return layout, top


def inside(axis, at, side, centre, width, depth=0.01):
    """A strip of the given width just inside the block on one side of the edge, in um."""
    a1, a2 = centre - width / 2, centre + width / 2
    b1, b2 = (at - depth, at) if side == "low" else (at, at + depth)
    return kdb.DBox(a1, b1, a2, b2) if axis == "y" else kdb.DBox(b1, a1, b2, a2)


def labels_on(layout, top, text_layer, shapes):
    """Names of the labels that lie on the given metal shapes."""
    names = set()
    for item in top.begin_shapes_rec(text_layer).each():
        shape = item.shape()
        if shape.is_text():
            point = item.trans() * kdb.Point(shape.text.trans.disp)
            if not shapes.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty():
                names.add(shape.text_string)
    return names


def faults_of_side(layout, top, edge, axis, at, side, pins):
    """A block's box must end on the edge, and each pin's metal must meet the edge over exactly the
    pin's width and carry the net's label."""
    faults = []
    box = top.dbbox()
    end = {("y", "low"): box.top, ("y", "high"): box.bottom, ("x", "low"): box.right, ("x", "high"): box.left}
    if abs(end[axis, side] - at) > 1e-6:
        faults.append(f"{top.name} ends at {end[axis, side]:g}, not on {edge} at {at:g}")
    for _, net, layer, centre, width in pins:
        drawing, text = (layout.layer(*numbers) for numbers in METALS[layer])
        metal = kdb.Region(top.begin_shapes_rec(drawing)).merged()
        pin = kdb.Region(inside(axis, at, side, centre, width).to_itype(layout.dbu))
        near = kdb.Region(inside(axis, at, side, centre, width + 0.4).to_itype(layout.dbu))
        reaching = metal & near
        if not (pin ^ reaching).is_empty():
            faults.append(f"{top.name}: {net} on {layer} does not meet {edge} over "
                          f"{centre - width / 2:g} to {centre + width / 2:g}")
            continue
        names = labels_on(layout, top, text, metal.interacting(pin))
        if net not in names:
            faults.append(f"{top.name}: {net}'s metal on {edge} is labelled {sorted(names) or 'nothing'}")
    return faults


def sides():
    edges, pins = read_table(TABLE.read_text())
    for edge, (axis, at, low, high) in edges.items():
        for cell, side in ((low, "low"), (high, "high")):
            if cell in DRAWN:
                yield edge, axis, at, cell, side, [pin for pin in pins if pin[0] == edge]


@pytest.mark.parametrize("edge, axis, at, cell, side, pins", list(sides()),
                         ids=lambda value: value if isinstance(value, str) else "")
def test_drawn_block_meets_its_edge(edge, axis, at, cell, side, pins):
    layout, top = load(LAYOUT / f"{cell}.gds", cell)
    assert faults_of_side(layout, top, edge, axis, at, side, pins) == []


def test_every_drawn_block_has_an_edge():
    assert {cell for _, _, _, cell, _, _ in sides()} == set(DRAWN)


# a block below a y edge at 0 with BL0 on Metal4 from 0.35 to 0.55, labelled
def write_block(path, shapes, labels):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for layer, name, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(kdb.DText(name, x, y))
    layout.write(str(path))
    return load(path, "block")


PIN = [("core_bottom", "BL0", "m4", 0.45, 0.2)]
BODY = ((8, 0), (-1, -5, 5, -4))


def test_a_pin_that_meets_its_edge_passes(tmp_path):
    layout, top = write_block(tmp_path / "a.gds", [BODY, ((50, 0), (0.35, -1, 0.55, 0))],
                              [((50, 25), "BL0", 0.45, -0.5)])
    assert faults_of_side(layout, top, "core_bottom", "y", 0.0, "low", PIN) == []


@pytest.mark.parametrize("box, label, says", [
    ((0.35, -1, 0.55, -0.05), "BL0", "does not meet"),  # short of the edge
    ((0.30, -1, 0.55, 0), "BL0", "does not meet"),  # wider than the table
    ((0.45, -1, 0.65, 0), "BL0", "does not meet"),  # shifted along the edge
    ((0.35, -1, 0.55, 0), "BLB0", "labelled"),  # the wrong net
])
def test_a_wrong_pin_fails(tmp_path, box, label, says):
    top_box = (-1, -5, 5, 0)
    layout, top = write_block(tmp_path / "a.gds", [BODY, ((8, 0), top_box), ((50, 0), box)],
                              [((50, 25), label, 0.45, -0.5)])
    faults = faults_of_side(layout, top, "core_bottom", "y", 0.0, "low", PIN)
    assert len(faults) == 1 and says in faults[0]


def test_a_block_short_of_its_edge_fails(tmp_path):
    layout, top = write_block(tmp_path / "a.gds", [BODY], [])
    faults = faults_of_side(layout, top, "core_bottom", "y", 0.0, "low", [])
    assert faults == ["block ends at -4, not on core_bottom at 0"]


def test_a_pin_on_the_high_side_of_an_x_edge(tmp_path):
    layout, top = write_block(tmp_path / "a.gds", [((8, 0), (-1.5, 0, 3, 2)), ((10, 0), (-1.5, 0.9, -1, 1.1))],
                              [((10, 25), "SAE", -1.25, 1.0)])
    pins = [("left", "SAE", "m2", 1.0, 0.2)]
    assert faults_of_side(layout, top, "left", "x", -1.5, "high", pins) == []


def test_the_table_expands_columns():
    edges, pins = read_table("edge a y 0 low high\ncolumn a BL m4 0.45 0.2\npin a VSS m4 -0.45 0.2\n")
    assert edges == {"a": ("y", 0.0, "low", "high")}
    assert pins[0] == ("a", "BL0", "m4", 0.45, 0.2) and pins[15] == ("a", "BL15", "m4", 60.45, 0.2)
    assert pins[16] == ("a", "VSS", "m4", -0.45, 0.2) and len(pins) == 17


@pytest.mark.parametrize("text", [
    "edge a y zero low high\n",  # a coordinate that is no number
    "edge a y 0 low high\npin a BL0 m9 0.45 0.2\n",  # no such metal
    "edge a y 0 low high\npin b BL0 m4 0.45 0.2\n",  # no such edge
    "edge a y 0 low\n",  # a side missing
    "wire a BL0 m4 0.45 0.2\n",  # no such kind
])
def test_a_garbled_table_fails(text):
    with pytest.raises(ValueError):
        read_table(text)
