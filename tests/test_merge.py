import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

from fidra.rules import ROOT

SPEC = importlib.util.spec_from_file_location("merge", ROOT / "block" / "merge.py")
merge = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge)
PDK_ROOT = os.environ.get("PDK_ROOT")
PROBE = ROOT / "tests" / "cases" / "merge" / "probe.def"
TECH_LEF = Path(PDK_ROOT or "/nonexistent") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
LEFS = [TECH_LEF, ROOT / "tech" / "fidra_site.lef", *sorted(ROOT.glob("cells/*/*.lef"))]
GDS = ROOT / "build" / "gds"


@pytest.fixture
def layouts():
    found = sorted(GDS.glob("fidra_*.gds"))
    if not found:
        pytest.fail("build/gds holds no layout: run make gds first")
    return found


def shapes(layout, cell):
    """Every shape of a cell as {(layer, datatype): region}."""
    return {(layout.get_info(index).layer, layout.get_info(index).datatype): db.Region(cell.begin_shapes_rec(index))
            for index in layout.layer_indexes() if not cell.bbox(index).empty()}


def test_each_placed_cell_is_its_own_gds(tmp_path, layouts):
    top, count = merge.merge(PROBE, LEFS, layouts, tmp_path / "probe.gds", PDK_ROOT)
    assert (top, count) == ("probe", 3)
    merged = db.Layout()
    merged.read(str(tmp_path / "probe.gds"))
    for name in ("fidra_maj3_1", "fidra_fill_1"):
        drawn = db.Layout()
        drawn.read(str(GDS / f"{name}.gds"))
        mine, theirs = shapes(merged, merged.cell(name)), shapes(drawn, drawn.cell(name))
        assert mine.keys() == theirs.keys()
        assert all((mine[layer] ^ theirs[layer]).is_empty() for layer in mine)


def test_the_flipped_instance_is_mirrored_about_its_row(tmp_path, layouts):
    merge.merge(PROBE, LEFS, layouts, tmp_path / "probe.gds", PDK_ROOT)
    merged = db.Layout()
    merged.read(str(tmp_path / "probe.gds"))
    boxes = sorted((instance.bbox().bottom, instance.bbox().top) for instance in merged.top_cell().each_inst()
                   if instance.cell.name == "fidra_maj3_1")
    # The rails overhang the cell by 0.24 um; the FS row spans 5.04 to 10.08 um.
    assert boxes == [(-240, 5280), (4800, 10320)]


def test_a_cell_without_gds_fails(tmp_path, layouts):
    with pytest.raises(merge.MergeError, match="no layout for fidra_fill_1"):
        merge.merge(PROBE, LEFS, [path for path in layouts if path.stem != "fidra_fill_1"], tmp_path / "probe.gds", PDK_ROOT)


def test_a_missing_definition_or_lef_fails(tmp_path, layouts):
    with pytest.raises(merge.MergeError, match="does not exist"):
        merge.merge(tmp_path / "missing.def", LEFS, layouts, tmp_path / "probe.gds", PDK_ROOT)
    with pytest.raises(merge.MergeError, match="does not exist"):
        merge.merge(PROBE, [*LEFS, tmp_path / "missing.lef"], layouts, tmp_path / "probe.gds", PDK_ROOT)


def test_a_cut_off_definition_fails(tmp_path, layouts):
    (tmp_path / "cut.def").write_text(PROBE.read_text()[:300])
    with pytest.raises(merge.MergeError, match="can't read"):
        merge.merge(tmp_path / "cut.def", LEFS, layouts, tmp_path / "probe.gds", PDK_ROOT)


def test_a_file_that_is_no_definition_fails(tmp_path, layouts):
    (tmp_path / "text.def").write_text("not a design\n")
    with pytest.raises(merge.MergeError, match="places no cell"):
        merge.merge(tmp_path / "text.def", LEFS, layouts, tmp_path / "probe.gds", PDK_ROOT)


def test_without_pdk_root_the_command_fails(tmp_path, layouts, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    arguments = [str(PROBE), "--lef", *map(str, LEFS), "--gds", *map(str, layouts), "--out", str(tmp_path / "probe.gds")]
    assert merge.main(arguments) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out
    assert not (tmp_path / "probe.gds").exists()
