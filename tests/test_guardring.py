import klayout.db as db
import pytest

from ustena import build, kit
from ustena.geometry import GeometryError, ring_problems
from ustena.guardring import GuardRing


@pytest.fixture(scope="module")
def rings(tmp_path_factory):
    out = tmp_path_factory.mktemp("rings")
    return {
        "psub": build.cell(GuardRing("psub", 4, 3, "vss"), "ring_p", out) / "ring_p.gds",
        "nwell": build.cell(GuardRing("nwell", 10, 6, "vdd"), "ring_n", out) / "ring_n.gds",
    }


def edited(source, target, change):
    """A copy of the ring's GDS with one change made to its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def cut(spec, width):
    """Remove a slot of the given width across the ring's bottom side."""
    def change(layout, cell):
        index = layout.layer(*spec)
        box = cell.dbbox()
        gap = db.DBox(box.center().x, box.bottom - 1, box.center().x + width, box.bottom + 1)
        shapes = db.Region(cell.shapes(index)) - db.Region(gap.to_itype(layout.dbu))
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes)
    return change


@pytest.mark.parametrize("kind, net", [("psub", "vss"), ("nwell", "vdd")])
def test_built_ring_is_one_loop(rings, kind, net):
    cell = "ring_p" if kind == "psub" else "ring_n"
    assert ring_problems(rings[kind], cell, net) == []


@pytest.mark.parametrize("layer, name", [(kit.TAP, "tap"), (kit.LI, "li"), (kit.MET1, "met1")])
def test_one_grid_step_gap_opens_the_loop(rings, tmp_path, layer, name):
    broken = edited(rings["psub"], tmp_path / "ring_p.gds", cut(layer, kit.GRID))
    problems = ring_problems(broken, "ring_p", "vss")
    assert any(problem.startswith(f"{name} is not one closed loop") for problem in problems)


def test_second_loop_fails(rings, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*kit.TAP)).insert(
            (db.Region(db.Box(-5000, -5000, -3000, -3000)) - db.Region(db.Box(-4500, -4500, -3500, -3500))))
    broken = edited(rings["psub"], tmp_path / "ring_p.gds", change)
    assert any("tap is not one closed loop" in problem for problem in ring_problems(broken, "ring_p", "vss"))


def test_wrong_net_label_fails(rings):
    assert any("labels" in problem for problem in ring_problems(rings["psub"], "ring_p", "vdd"))


def test_contacts_removed_fail(rings, tmp_path):
    def change(layout, cell):
        cell.shapes(layout.layer(*kit.MCON)).clear()
    broken = edited(rings["psub"], tmp_path / "ring_p.gds", change)
    assert "no mcon joins li and met1" in ring_problems(broken, "ring_p", "vss")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        ring_problems(tmp_path / "absent.gds", "ring_p", "vss")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    with pytest.raises(GeometryError, match="cannot be read"):
        ring_problems(garbled, "ring_p", "vss")


def test_missing_cell_fails(rings):
    with pytest.raises(GeometryError, match="no cell named"):
        ring_problems(rings["psub"], "nocell", "vss")
