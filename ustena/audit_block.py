"""The audit of a block: every placed cell where the record puts it, and each judged by its own primitive's audit."""

import klayout.db as db

from . import kit
from .audit import SIZE_TOLERANCE, Verdict, audit_record


def placement(layout, top, record):
    """Each placed cell appears once in the top cell, unrotated, unmirrored, unscaled, at the record's position,
    and the top cell holds no other instance."""
    verdict = Verdict("placement")
    wanted = {entry["cell"]: entry for entry in record["placements"]}
    seen = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in wanted:
            verdict.problems.append(f"the top cell holds {name}, which the record does not place")
            continue
        seen.setdefault(name, []).append(instance)
    for name, entry in wanted.items():
        found = seen.get(name, [])
        if len(found) != 1:
            verdict.problems.append(f"{entry['name']}: the cell {name} is placed {len(found)} times, not once")
            continue
        instance = found[0]
        trans = instance.dcplx_trans
        if instance.is_regular_array():
            verdict.problems.append(f"{entry['name']}: placed as an array")
        if trans.angle != 0 or trans.is_mirror() or abs(trans.mag - 1) > 1e-12:
            verdict.problems.append(f"{entry['name']}: rotated, mirrored or scaled ({trans})")
        x, y = trans.disp.x, trans.disp.y
        dbu = layout.dbu
        if round(x / dbu) != round(entry["x"] / dbu) or round(y / dbu) != round(entry["y"] / dbu):
            verdict.problems.append(f"{entry['name']}: placed at ({x:.3f}, {y:.3f}), "
                                    f"the record says ({entry['x']:.3f}, {entry['y']:.3f})")
    verdict.summary = f"{len(wanted)} cells where the record puts them"
    return verdict


def audit_block(layout, top, record):
    verdicts = [placement(layout, top, record)]
    for entry in record["placements"]:
        cell = layout.cell(entry["cell"])
        if cell is None:
            verdicts.append(Verdict(entry["name"], [f"the GDS holds no cell {entry['cell']}"]))
            continue
        for verdict in audit_record(layout, cell, entry["record"]):
            verdict.audit = f"{entry['name']}.{verdict.audit}"
            verdicts.append(verdict)
    return verdicts


def audit_mim(layout, cell, record):
    """A lone MiM holds no diffusion, so it needs no ring; its one capm must have the recorded size."""
    verdict = Verdict("pattern")
    index = layout.find_layer(*kit.CAPM)
    region = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    polygons = list(region.each())
    verdict.summary = f"{len(polygons)} capm shapes"
    if len(polygons) != 1:
        verdict.problems.append(f"{len(polygons)} capm shapes, not one")
    else:
        box = polygons[0].bbox()
        width, height = box.width() * layout.dbu, box.height() * layout.dbu
        if polygons[0].area() != box.area():
            verdict.problems.append(f"capm is not a rectangle (its box is {width:g} x {height:g} um)")
        if abs(width - record["w"]) > SIZE_TOLERANCE or abs(height - record["l"]) > SIZE_TOLERANCE:
            verdict.problems.append(f"capm is {width:g} x {height:g} um, the record asks {record['w']:g} x {record['l']:g}")
        verdict.summary = f"one capm of {width:g} x {height:g} um"
    return [Verdict("ring", summary="a MiM holds no diffusion and takes no ring", judged=False),
            Verdict("dummy", summary="a lone MiM has no dummies", judged=False),
            verdict]
