import importlib.util

import klayout.db as db
import pytest

from fidra.qa.hardening import QaError, block_wells, main, read_layout
from fidra.rules import ROOT, load

RULES = load()
SPEC = importlib.util.spec_from_file_location("row_well_blocks", ROOT / "tests" / "cases" / "row_wells" / "blocks.py")
blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blocks)
TEMPLATE = (2.20, 4.73)


def measure(path):
    return block_wells(read_layout(path), RULES)


def test_mirrored_rows_on_the_template_are_0_62_apart_and_pass(tmp_path):
    found = measure(blocks.write(tmp_path / "block.gds", [TEMPLATE, TEMPLATE]))
    # Each well ends 5.04 - 4.73 = 0.31 um short of the shared VDD rail.
    assert found.gap[0] == pytest.approx(2 * (5.04 - 4.73), abs=1e-6)
    assert (found.rows, found.islands, found.findings) == (2, 2, [])


def test_wells_0_01_um_closer_are_a_finding(tmp_path):
    found = measure(blocks.write(tmp_path / "block.gds", [(2.20, 4.735), (2.20, 4.735)]))
    assert found.gap[0] == pytest.approx(0.61, abs=1e-6)
    assert [finding.rule for finding in found.findings] == ["row wells"]
    assert found.findings[0].y == pytest.approx(5.04, abs=1e-3)


def test_wells_of_two_rows_that_merge_are_a_finding(tmp_path):
    found = measure(blocks.write(tmp_path / "block.gds", [(2.20, 5.04), (2.20, 5.04)]))
    assert found.islands == 1
    assert "lies in no one row" in found.findings[0].what


def test_a_well_of_the_top_cell_joining_two_rows_is_a_finding(tmp_path):
    found = measure(blocks.write(tmp_path / "block.gds", [TEMPLATE, TEMPLATE], top_well=(1.0, 4.5, 2.0, 5.6)))
    assert found.islands == 1
    assert len(found.findings) == 1 and "from y = 2.200 to 7.880 um" in found.findings[0].what


@pytest.mark.parametrize("wells, least_y", [
    ([TEMPLATE, TEMPLATE, (2.20, 4.69), (2.20, 4.69)], 5.04),
    ([(2.20, 4.69), (2.20, 4.69), TEMPLATE, TEMPLATE], 15.12),
])
def test_the_least_gap_of_neighbouring_rows_wins_in_either_order(tmp_path, wells, least_y):
    found = measure(blocks.write(tmp_path / "block.gds", wells))
    assert found.gap[0] == pytest.approx(0.62, abs=1e-6)
    assert found.gap[2] == pytest.approx(least_y, abs=1e-3)
    assert (found.rows, found.islands, found.findings) == (4, 4, [])


def test_one_row_has_no_gap_and_passes(tmp_path):
    found = measure(blocks.write(tmp_path / "block.gds", [TEMPLATE]))
    assert (found.gap, found.findings) == (None, [])


def test_a_block_without_nwell_fails(tmp_path):
    with pytest.raises(QaError, match="has no NWell"):
        measure(blocks.write(tmp_path / "block.gds", [None, None]))


def test_a_block_whose_cells_have_no_boundary_fails(tmp_path):
    with pytest.raises(QaError, match="rows are unknown"):
        measure(blocks.write(tmp_path / "block.gds", [TEMPLATE, TEMPLATE], boundary=False))


def test_a_layout_with_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(tmp_path / "block.gds"))
    with pytest.raises(QaError, match="2 top cells"):
        measure(tmp_path / "block.gds")


def test_the_command_passes_a_good_block_and_fails_a_merged_one(tmp_path, capsys):
    assert main(["--block", str(blocks.write(tmp_path / "good.gds", [TEMPLATE, TEMPLATE]))]) == 0
    assert "qa: block block, 0 findings" in capsys.readouterr().out
    assert main(["--block", str(blocks.write(tmp_path / "merged.gds", [(2.20, 5.04), (2.20, 5.04)]))]) == 1


def test_the_command_fails_a_missing_or_garbled_gds(tmp_path, capsys):
    assert main(["--block", str(tmp_path / "missing.gds")]) == 1
    assert "is missing" in capsys.readouterr().out
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    assert main(["--block", str(tmp_path / "garbled.gds")]) == 1
    assert "can't read the layout" in capsys.readouterr().out
