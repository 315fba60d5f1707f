"""Copies of a built cell folder with one thing changed, and the audit's verdicts on them, for the audit tests."""

import json
import shutil

import klayout.db as db

from ustena.audit import audit


def verdicts(folder):
    return {verdict.audit: verdict for verdict in audit(folder)}


def edited(folder, tmp_path, change=None, record=None):
    """A copy of the cell folder under the same name, with one change to its top cell or its record."""
    copy = tmp_path / folder.name
    shutil.copytree(folder, copy)
    if change:
        gds = copy / f"{folder.name}.gds"
        layout = db.Layout()
        layout.read(str(gds))
        change(layout, layout.cell(folder.name))
        layout.write(str(gds))
    if record:
        path = copy / f"{folder.name}.json"
        path.write_text(json.dumps(dict(json.loads(path.read_text()), **record)))
    return copy


def cut_record(folder):
    path = folder / f"{folder.name}.json"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def garble_gds(folder):
    (folder / f"{folder.name}.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")


def rename_top_cell(folder):
    gds = folder / f"{folder.name}.gds"
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(folder.name).name = "other"
    layout.write(str(gds))
