import pytest

from choxstack import datasheet
from choxstack.datasheet import DatasheetError, fill, markdown

FRAME = "# cell\n\n<!-- table one -->\nold\n<!-- end table -->\n\ntext\n\n<!-- table two -->\n<!-- end table -->\n"


def test_tables_replace_their_places_only():
    text = fill(FRAME, {"one": "first", "two": "second"}, "cell.md")
    assert text == "# cell\n\n<!-- table one -->\nfirst\n<!-- end table -->\n\ntext\n\n<!-- table two -->\nsecond\n<!-- end table -->\n"
    assert fill(text, {"one": "first", "two": "second"}, "cell.md") == text


def test_place_without_a_generator_fails():
    with pytest.raises(DatasheetError, match="no generator for table two"):
        fill(FRAME, {"one": "first"}, "cell.md")


def test_generator_without_a_place_fails():
    with pytest.raises(DatasheetError, match="no place for table three"):
        fill(FRAME, {"one": "first", "two": "second", "three": "third"}, "cell.md")


def test_markdown_table():
    assert markdown(("a", "b"), [(1, 2)]) == "| a | b |\n| --- | --- |\n| 1 | 2 |"


def test_lef_without_size_fails(tmp_path, monkeypatch):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "nokit_cell.lef").write_text("MACRO nokit_cell\nEND nokit_cell\n")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(DatasheetError, match="no SIZE"):
        datasheet.area_table("nokit_cell", "0000000")
