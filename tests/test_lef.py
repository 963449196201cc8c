import klayout.db as db
import pytest

from fidra.layout import Cell
from fidra.layout.build import generator
from fidra.layout.layers import LAYERS
from fidra.lef import LefError, library, macro, main, read_description, site
from fidra.rules import ROOT

CELLS = sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
SUPPLIES = {"VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}

TWO_SITES = """\
MACRO probe
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN probe 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE FidraSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 1.26 0.32 2.1 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.26 0.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.36 ;
    END
  END VSS
END probe
"""


def description(*inputs):
    return {"ports": {**{name: {"direction": "input"} for name in inputs}, **SUPPLIES}}


def pin(cell, net, x0, y0, x1, y1):
    cell.m1(x0, y0, x1, y1, net=net)
    cell.label(net, (x0 + x1) / 2, (y0 + y1) / 2)


def pin_a(cell):
    pin(cell, "A", 0.16, 1.26, 0.32, 2.1)


def bare_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for name, box in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    layout.write(str(path))
    return path


def probe_macro(tmp_path, draw, ports=("A",)):
    cell = Cell("probe", 2)
    draw(cell)
    return macro("probe", cell.write(tmp_path / "probe.gds"), description(*ports))


# ABSTRACT OF A SMALL CELL

def test_two_site_cell_with_one_input(tmp_path):
    assert probe_macro(tmp_path, pin_a) == TWO_SITES


def test_unlabelled_metal1_is_an_obstruction(tmp_path):
    def draw(cell):
        pin_a(cell)
        cell.m1(0.64, 2.52, 0.8, 3.36)

    text = probe_macro(tmp_path, draw)
    assert text.endswith("  OBS\n    LAYER Metal1 ;\n      RECT 0.64 2.52 0.8 3.36 ;\n  END\nEND probe\n")


def test_obstructions_do_not_depend_on_drawing_order(tmp_path):
    first, second = (0.16, 2.52, 0.32, 3.36), (0.64, 1.26, 0.8, 2.1)

    def forward(cell):
        pin_a(cell)
        cell.m1(*first)
        cell.m1(*second)

    def backward(cell):
        pin_a(cell)
        cell.m1(*second)
        cell.m1(*first)

    text = probe_macro(tmp_path / "forward", forward)
    assert text == probe_macro(tmp_path / "backward", backward)
    assert "      RECT 0.64 1.26 0.8 2.1 ;\n      RECT 0.16 2.52 0.32 3.36 ;\n" in text


def test_pin_pieces_do_not_depend_on_drawing_order(tmp_path):
    first, second = (0.16, 2.52, 0.32, 3.36), (0.64, 1.26, 0.8, 2.1)

    def forward(cell):
        pin(cell, "A", *first)
        pin(cell, "A", *second)

    def backward(cell):
        pin(cell, "A", *second)
        pin(cell, "A", *first)

    text = probe_macro(tmp_path / "forward", forward)
    assert text == probe_macro(tmp_path / "backward", backward)
    assert "        RECT 0.64 1.26 0.8 2.1 ;\n        RECT 0.16 2.52 0.32 3.36 ;\n" in text


def test_pins_do_not_depend_on_drawing_order(tmp_path):
    def forward(cell):
        pin(cell, "A", 0.16, 1.26, 0.32, 2.1)
        pin(cell, "B", 0.64, 1.26, 0.8, 2.1)

    def backward(cell):
        pin(cell, "B", 0.64, 1.26, 0.8, 2.1)
        pin(cell, "A", 0.16, 1.26, 0.32, 2.1)

    text = probe_macro(tmp_path / "forward", forward, ("A", "B"))
    assert text == probe_macro(tmp_path / "backward", backward, ("A", "B"))
    assert text.index("  PIN A\n") < text.index("  PIN B\n") < text.index("  PIN VDD\n")


def test_site():
    assert site() == (ROOT / "tech" / "fidra_site.lef").read_text()


# FAULTS IN THE LAYOUT

def test_pin_piece_without_label(tmp_path):
    with pytest.raises(LefError, match="the Metal1pin piece at 0.16, 1.26 has no label"):
        probe_macro(tmp_path, lambda cell: cell.m1(0.16, 1.26, 0.32, 2.1, net="A"))


def test_pin_piece_with_two_labels(tmp_path):
    def draw(cell):
        pin_a(cell)
        cell.label("B", 0.24, 1.5)

    with pytest.raises(LefError, match="the Metal1pin piece at 0.16, 1.26 has labels A, B"):
        probe_macro(tmp_path, draw, ("A", "B"))


def test_cell_missing_from_the_gds(tmp_path):
    gds = Cell("probe", 2).write(tmp_path / "probe.gds")
    with pytest.raises(LefError, match="has no cell other"):
        macro("other", gds, description())


def test_gds_without_boundary(tmp_path):
    gds = bare_gds(tmp_path / "probe.gds", [("Metal1", db.Box(0, 0, 960, 360))])
    with pytest.raises(LefError, match="probe has no boundary"):
        macro("probe", gds, description())


def test_width_not_a_whole_number_of_sites(tmp_path):
    gds = bare_gds(tmp_path / "probe.gds", [("prBoundary", db.Box(0, 0, 700, 5040))])
    with pytest.raises(LefError, match="probe is 0.7 by 5.04 um, not a row of FidraSite sites"):
        macro("probe", gds, description())


def test_pin_for_a_port_not_described(tmp_path):
    with pytest.raises(LefError, match="probe has pin shapes of A, which its description does not list"):
        probe_macro(tmp_path, pin_a, ())


def test_described_port_without_pin_shape(tmp_path):
    with pytest.raises(LefError, match="probe: port B has no pin shape"):
        probe_macro(tmp_path, pin_a, ("A", "B"))


# FAULTS IN THE DESCRIPTION

def test_description_without_ports(tmp_path):
    path = tmp_path / "probe.yaml"
    path.write_text("name: probe\nclass: core\n")
    with pytest.raises(LefError, match="lists no ports"):
        read_description(path)


def test_missing_description(tmp_path):
    with pytest.raises(LefError, match="probe.yaml is missing"):
        read_description(tmp_path / "probe.yaml")


def test_garbled_description(tmp_path):
    path = tmp_path / "probe.yaml"
    path.write_text("ports: {A: [input\n")
    with pytest.raises(LefError, match="can't read"):
        read_description(path)


def test_main_returns_1_for_a_cell_without_description(tmp_path):
    assert main(["probe", "--gds", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path / "{cell}.lef")]) == 1
    assert not (tmp_path / "probe.lef").exists()


def test_main_returns_1_for_a_missing_gds(tmp_path):
    assert main(["fidra_fill_1", "--gds", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path / "{cell}.lef")]) == 1


# COMMITTED ABSTRACTS

@pytest.mark.parametrize("name", CELLS)
def test_committed_lef_matches_a_fresh_gds(tmp_path, name):
    gds = generator(name).draw().write(tmp_path / f"{name}.gds")
    text = library(macro(name, gds, read_description(ROOT / "cells" / name / f"{name}.yaml")))
    assert text == (ROOT / "cells" / name / f"{name}.lef").read_text()


def test_main_writes_the_committed_lef_and_site(tmp_path):
    generator("fidra_fill_1").draw().write(tmp_path / "fidra_fill_1.gds")
    arguments = ["fidra_fill_1", "--gds", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path / "lef" / "{cell}.lef")]
    assert main(arguments + ["--site", str(tmp_path / "fidra_site.lef")]) == 0
    assert (tmp_path / "lef" / "fidra_fill_1.lef").read_text() == (ROOT / "cells" / "fidra_fill_1" / "fidra_fill_1.lef").read_text()
    assert (tmp_path / "fidra_site.lef").read_text() == (ROOT / "tech" / "fidra_site.lef").read_text()
