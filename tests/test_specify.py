import pytest

from choxstack.specify import ROOT, SpecifyError, read_delays, specify_block, typical_liberty, with_block

CASES = ROOT / "tests" / "cases" / "specify"
MODULE = "module duo (input A, input B, output X);\n    assign X = A & B;\nendmodule\n"


def test_delays_come_from_the_fixed_point():
    delays = read_delays(CASES / "two_arcs.lib", "duo")
    assert delays == {("A", "X"): (6.2, 8.2), ("B", "X"): (2.2, 4.2)}


def test_femtofarad_units_scale_the_load(tmp_path):
    text = (CASES / "two_arcs.lib").read_text()
    text = text.replace("(1, pf)", "(1, ff)").replace("0.001, 0.01, 0.05", "1, 10, 50")
    library = tmp_path / "ff_units.lib"
    library.write_text(text)
    assert read_delays(library, "duo")[("B", "X")] == (2.2, 4.2)


def test_point_off_the_grid_fails(tmp_path):
    library = tmp_path / "coarse.lib"
    library.write_text((CASES / "two_arcs.lib").read_text().replace("0.1, 0.3", "0.1, 0.31"))
    with pytest.raises(SpecifyError, match="no input transition of 0.3"):
        read_delays(library, "duo")


def test_missing_and_garbled_liberty_fail(tmp_path):
    with pytest.raises(SpecifyError, match="absent.lib: missing"):
        read_delays(tmp_path / "absent.lib", "duo")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (duo) { pin (X) { timing ( ")
    with pytest.raises(SpecifyError, match="garbled.lib: unreadable"):
        read_delays(garbled, "duo")
    with pytest.raises(SpecifyError, match="no cell nokit_cell"):
        read_delays(CASES / "two_arcs.lib", "nokit_cell")


def test_block_is_inserted_once_and_replaced_in_place():
    block = specify_block(read_delays(CASES / "two_arcs.lib", "duo"), CASES / "two_arcs.lib")
    once = with_block(MODULE, block, "duo.v")
    assert once.count("    specify\n") == 1 and once.endswith("endmodule\n")
    assert "(A => X) = (6.200, 8.200);" in once
    assert with_block(once, block, "duo.v") == once

    other = specify_block({("A", "X"): (1.0, 2.0)}, CASES / "two_arcs.lib")
    replaced = with_block(once, other, "duo.v")
    assert "(A => X) = (1.000, 2.000);" in replaced and "6.200" not in replaced


def test_committed_block_matches_the_typical_liberty():
    liberty = typical_liberty()
    if not liberty.is_file():
        pytest.fail(f"{liberty} is missing")
    expected = specify_block(read_delays(liberty, "chox_and4a"), liberty)
    text = (ROOT / "cells" / "chox_and4a.v").read_text()
    assert with_block(text, expected, "chox_and4a.v") == text


def test_tables_may_take_their_index_from_the_template(tmp_path):
    text = (CASES / "two_arcs.lib").read_text()
    text = text.replace(' index_1 ("0.1, 0.3"); index_2 ("0.001, 0.01, 0.05");', "")
    library = tmp_path / "template_index.lib"
    library.write_text(text)
    assert read_delays(library, "duo") == {("A", "X"): (6.2, 8.2), ("B", "X"): (2.2, 4.2)}

    orphan = tmp_path / "no_index.lib"
    orphan.write_text(text.replace("    index_1 (\"0.1, 0.3\");\n", ""))
    with pytest.raises(SpecifyError, match="no index_1"):
        read_delays(orphan, "duo")
