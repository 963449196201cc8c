import pytest

from fidra.layout.build import main
from fidra.layout.layers import GDSFACTORY_NAMES, OWN_MAP


def test_own_map_matches_ihp_gdsfactory():
    # Import here, so that a kit which fails to load fails this test instead of the whole file.
    from ihp import LAYER

    assert set(GDSFACTORY_NAMES) == set(OWN_MAP)
    assert {name: tuple(getattr(LAYER, kit_name)) for name, kit_name in GDSFACTORY_NAMES.items()} == OWN_MAP


def test_build_writes_gds_and_lef(tmp_path):
    arguments = ["--out", str(tmp_path / "gds" / "{cell}.gds"), "--lef", str(tmp_path / "lef" / "{cell}.lef"), "--site", str(tmp_path / "fidra_site.lef")]
    assert main(["fidra_fill_1", *arguments]) == 0
    assert (tmp_path / "gds" / "fidra_fill_1.gds").is_file()
    assert "MACRO fidra_fill_1\n" in (tmp_path / "lef" / "fidra_fill_1.lef").read_text()
    assert "  SIZE 0.48 BY 5.04 ;\n" in (tmp_path / "lef" / "fidra_fill_1.lef").read_text()
    assert "SITE FidraSite\n" in (tmp_path / "fidra_site.lef").read_text()


def test_build_stops_at_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit, match="unknown cell fidra_none_1, cells/fidra_none_1/layout.py is missing"):
        main(["fidra_fill_1", "fidra_none_1", "--out", str(tmp_path / "{cell}.gds"), "--lef", str(tmp_path / "{cell}.lef")])
    assert not list(tmp_path.iterdir())
