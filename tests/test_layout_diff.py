import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "layout_diff.py"
spec = importlib.util.spec_from_file_location("layout_diff", SCRIPT)
layout_diff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_diff)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL1_LABEL = (8, 25)


def write_cell(folder, name, boxes, labels=(), lines=()):
    """One top cell with a subcell, so that the comparison flattens."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    child = layout.create_cell(name + "_part")
    for layer, box in boxes:
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    for layer, points in lines:
        top.shapes(layout.layer(*layer)).insert(db.DPath([db.DPoint(*point) for point in points], 0))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(5.0, 0.0)))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))


BOXES = [(METAL1, (0, 0, 2, 1)), (METAL2, (0, 0, 1, 3))]
LABELS = [(METAL1_LABEL, "vss", 0.5, 0.5)]


def test_equal_drawings_give_no_difference(tmp_path, capsys):
    write_cell(tmp_path / "reference", "jaslna_leaf", BOXES, LABELS)
    write_cell(tmp_path / "current", "jaslna_leaf", BOXES, LABELS)
    assert layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref") == 0
    output = capsys.readouterr().out
    assert "jaslna_leaf 8/0: 0 shapes and 0 labels differ" in output
    assert "jaslna_leaf 10/0: 0 shapes and 0 labels differ" in output


def test_moved_shape_is_counted_on_its_layer(tmp_path, capsys):
    write_cell(tmp_path / "reference", "jaslna_leaf", BOXES, LABELS)
    moved = [(METAL1, (0, 0, 2, 1)), (METAL2, (0, 0.5, 1, 3.5))]
    write_cell(tmp_path / "current", "jaslna_leaf", moved, LABELS)
    assert layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref") == 2
    output = capsys.readouterr().out
    assert "jaslna_leaf 10/0: 2 shapes and 0 labels differ" in output
    assert "jaslna_leaf 8/0: 0 shapes and 0 labels differ" in output


def test_layer_on_one_side_only_is_counted(tmp_path, capsys):
    write_cell(tmp_path / "reference", "jaslna_leaf", BOXES, LABELS)
    write_cell(tmp_path / "current", "jaslna_leaf", BOXES[:1], LABELS)
    assert layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref") == 1
    assert "jaslna_leaf 10/0: 1 shapes and 0 labels differ" in capsys.readouterr().out


def test_renamed_label_is_counted(tmp_path, capsys):
    write_cell(tmp_path / "reference", "jaslna_leaf", BOXES, LABELS)
    write_cell(tmp_path / "current", "jaslna_leaf", BOXES, [(METAL1_LABEL, "vcc", 0.5, 0.5)])
    assert layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref") == 2
    assert "jaslna_leaf 8/25: 0 shapes and 2 labels differ" in capsys.readouterr().out


def test_missing_cell_is_a_difference(tmp_path, capsys):
    write_cell(tmp_path / "reference", "jaslna_leaf", BOXES, LABELS)
    write_cell(tmp_path / "reference", "jaslna_other", BOXES, LABELS)
    write_cell(tmp_path / "current", "jaslna_leaf", BOXES, LABELS)
    assert layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref") == 1
    assert "jaslna_other: missing from current build" in capsys.readouterr().out


def test_line_without_width_fails(tmp_path):
    write_cell(tmp_path / "reference", "jaslna_leaf", BOXES, LABELS)
    write_cell(tmp_path / "current", "jaslna_leaf", BOXES, LABELS, lines=[(METAL1, [(0, 0), (1, 1)])])
    with pytest.raises(SystemExit, match="not read"):
        layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref")


def test_empty_builds_fail(tmp_path):
    (tmp_path / "reference").mkdir()
    (tmp_path / "current").mkdir()
    with pytest.raises(SystemExit, match="no GDS"):
        layout_diff.compare(tmp_path / "reference", tmp_path / "current", "ref")
