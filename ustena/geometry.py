"""Reading a cell back from its GDS: merged layers, closed loops and labels."""

from pathlib import Path

import klayout.db as db

from . import kit


CONTACTS = {"licon": kit.LICON, "mcon": kit.MCON}


class GeometryError(ValueError):
    pass


def read_cell(gds, name):
    gds = Path(gds)
    if not gds.is_file():
        raise GeometryError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise GeometryError(f"{gds} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise GeometryError(f"{gds} holds no cell named {name}")
    return layout, cell


def merged(layout, cell, spec):
    """The layer flattened through the hierarchy and merged."""
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def loops(layout, cell, spec):
    """Hole counts of the layer's merged polygons: [1] is exactly one closed loop."""
    return sorted(polygon.holes() for polygon in merged(layout, cell, spec).each())


def labels(layout, cell, spec):
    """(text, point) of every label on the layer's label purpose in the top cell."""
    index = layout.find_layer(*kit.LABEL[spec])
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((shape.text_string, shape.text.trans.disp))
    return found


def ring_problems(gds, name, net):
    """Why a ring cell is not one closed tap loop tied through li and met1 to its labelled net."""
    layout, cell = read_cell(gds, name)
    problems = []
    layers = {"tap": kit.TAP, "li": kit.LI, "met1": kit.MET1}
    for layer_name, spec in layers.items():
        found = loops(layout, cell, spec)
        if found != [1]:
            problems.append(f"{layer_name} is not one closed loop (holes per piece: {found})")

    # each layer reaches the next through its own contacts
    for lower, contact, upper in (("tap", "licon", "li"), ("li", "mcon", "met1")):
        cuts = merged(layout, cell, CONTACTS[contact])
        if cuts.is_empty():
            problems.append(f"no {contact} joins {lower} and {upper}")
        elif not (cuts - merged(layout, cell, layers[lower])).is_empty() or \
                not (cuts - merged(layout, cell, layers[upper])).is_empty():
            problems.append(f"{contact} sticks out of {lower} or {upper}")

    metal = merged(layout, cell, kit.MET1)
    on_metal = [text for text, point in labels(layout, cell, kit.MET1)
                if metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()]
    if on_metal != [net]:
        problems.append(f"met1 carries the labels {on_metal}, not [{net!r}]")
    return problems
