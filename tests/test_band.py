import pytest

from ustena import build, kit
from ustena.geometry import read_cell
from ustena.layout import Box, Drawing
from ustena.mirror import band
from ustena.pair import BAND, RAIL, Pair
from ustena.route import Route


def neighbours(order, body="vss"):
    """Each net's neighbours in the band with its outer rails, RAIL read as the rail."""
    tracks = [body, *(body if net is RAIL else net for net in order), body]
    found = {}
    for index, net in enumerate(tracks[1:-1], 1):
        found.setdefault(net, []).append(sorted((tracks[index - 1], tracks[index + 1])))
    return found


def interchangeable(order, twins):
    """True when every twin has its twin's neighbours, the twins swapped."""
    swap = {}
    for first, second in twins:
        swap[first], swap[second] = second, first
    seen = neighbours(order)
    for first, second in twins:
        mapped = sorted(sorted(swap.get(net, net) for net in pair) for pair in seen[first])
        if mapped != sorted(seen[second]):
            return False
    return True


# finding 21: the order of the band alone made the two sides differ

PAIR_TWINS = [("ga", "gb"), ("da", "db")]


def test_pair_band_is_interchangeable():
    assert interchangeable(BAND, PAIR_TWINS)


def test_old_pair_band_is_not():
    assert not interchangeable(["ga", "gb", "da", "db"], PAIR_TWINS)


def test_pair_band_keeps_each_gate_off_its_drain():
    for gate, drain in (("ga", "da"), ("gb", "db")):
        assert all(drain not in pair for pair in neighbours(BAND)[gate])


@pytest.mark.parametrize("nets, order, twins", [
    (["ref", "db", "dc"], ["db", "ref", "dc"], [("db", "dc")]),
    (["ref", "db", "dc", "de", "df"], ["db", "de", "ref", "df", "dc"], [("db", "dc"), ("de", "df")]),
    (["ref", "db", "dc", "de"], ["de", RAIL, "db", "ref", "dc"], [("db", "dc")]),
])
def test_mirror_band(nets, order, twins):
    assert band(nets) == order
    assert interchangeable(order, twins)


def test_old_mirror_band_is_not():
    assert not interchangeable(["ref", "db", "dc"], [("db", "dc")])


# finding 23: every stub of a matched net runs across the whole band

def stubs(drawing, spec):
    return [box for box in drawing.boxes(drawing.top, spec) if box.height > box.width]


@pytest.mark.parametrize("through, y0, y1", [(None, 0.0, 2.0), (3.0, 0.0, 3.0 + kit.MET3_WIDTH / 2)])
def test_met2_pin_runs_through(through, y0, y1):
    drawing = Drawing("t")
    route = Route(drawing)
    track = route.horizontal("t.da", "da", 2.0, 0, 4)
    route.met2_pin(Box(0, -0.1, 2, 0.1), 1.0, track, through)
    stub = max(stubs(drawing, kit.MET3), key=lambda box: box.height)
    assert stub.y0 == pytest.approx(y0 - kit.MET3_WIDTH / 2, abs=1e-9)
    assert stub.y1 == pytest.approx(y1 if through else y1 + kit.MET3_WIDTH / 2, abs=1e-9)


def test_met1_pin_runs_through_downwards():
    drawing = Drawing("t")
    route = Route(drawing)
    track = route.horizontal("t.s", "s", -2.0, 0, 4)
    route.met1_pin(Box(0, -0.1, 2, 0.1), 1.0, track, -3.0)
    stub = max(stubs(drawing, kit.MET1), key=lambda box: box.height)
    assert stub.y0 == pytest.approx(-3.0 - kit.MET1_STUB / 2, abs=1e-9)
    assert stub.y1 == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("through", [1.5, -1.0])
def test_stub_that_stops_short_of_its_track_is_refused(through):
    drawing = Drawing("t")
    route = Route(drawing)
    track = route.horizontal("t.da", "da", 2.0, 0, 4)
    with pytest.raises(ValueError, match="does not pass its track"):
        route.met2_pin(Box(0, -0.1, 2, 0.1), 1.0, track, through)


def test_band_names_a_repeated_net_by_its_count():
    route = Route(Drawing("t"))
    tracks = route.band("r0.top", ["vss", "da", "vss", "db", "vss"], 0, kit.MET2_PITCH, 0, 4)
    assert [track.name for track in tracks] == ["r0.top.vss", "r0.top.da", "r0.top.vss.1", "r0.top.db",
                                                "r0.top.vss.2"]


# in the drawn cell: equal stubs for A and B, and a wall between every two units

@pytest.fixture(scope="module")
def pair4(tmp_path_factory):
    folder = build.cell(Pair("nfet_01v8", units=4, pattern="ABBA", dummies=1), "pair4", tmp_path_factory.mktemp("p4"))
    return read_cell(folder / "pair4.gds", "pair4")


def column_extents(layout, cell, spec):
    """The vertical met boxes of the top cell, drawn straight up, as (x centre, y0, y1) in um."""
    index = layout.find_layer(*spec)
    found = []
    for shape in cell.shapes(index).each():
        box = shape.dbbox()
        if box.height() > 1.0 and box.height() > box.width():
            found.append((round(box.center().x, 3), round(box.bottom, 3), round(box.top, 3)))
    return sorted(found)


def test_every_unit_stub_ends_at_one_height(pair4):
    layout, cell = pair4
    rising = [extent for extent in column_extents(layout, cell, kit.MET3) if extent[2] > 3.0]
    tops = sorted({top for _, _, top in rising})
    # the dummies' stubs end at the near rail, the units' at the band's last signal track, the walls at the far rail
    assert len(tops) == 3
    unit_top = tops[1]
    assert sum(1 for extent in rising if extent[2] == unit_top) == 4


def test_every_unit_gate_stub_is_the_same(pair4):
    layout, cell = pair4
    met3 = column_extents(layout, cell, kit.MET3)
    walls = {x for x, _, top in met3 if top == max(extent[2] for extent in met3)}
    gates = [(y0, y1) for x, y0, y1 in column_extents(layout, cell, kit.MET1) if x not in walls]
    assert len(gates) == 4
    assert len(set(gates)) == 1


def test_a_wall_between_every_two_units(pair4):
    layout, cell = pair4
    met1 = [extent for extent in column_extents(layout, cell, kit.MET1)]
    met3 = column_extents(layout, cell, kit.MET3)
    walls = [x for x, _, top in met3 if top == max(extent[2] for extent in met3)]
    assert len(walls) == 4 + 2 - 1
    assert all(any(abs(x - wall) < 1e-6 for x, _, _ in met1) for wall in walls)
