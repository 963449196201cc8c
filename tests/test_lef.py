import re
from pathlib import Path

import klayout.db as db
import pytest

from fidra import lef
from fidra.layout.layers import LAYERS
from fidra.description import parse
from fidra.description import read as read_description
from fidra.lef import LefError, library, macro, main, site
from fidra.rules import RulesError

CASES = Path(__file__).resolve().parent / "cases" / "lef"
INPUT = {"direction": "input"}
INPUT_A = {"A": INPUT}
SUPPLIES = {"VDD": {"direction": "inout", "use": "power"}, "VSS": {"direction": "inout", "use": "ground"}}
TWO_SITES = (0, 0, 960, 5040)
TRIANGLE = db.Polygon([db.Point(640, 1260), db.Point(800, 1260), db.Point(800, 2100)])


def pin(net, left, bottom, right, top, metal="Metal1"):
    box = db.Box(left, bottom, right, top)
    return [(metal, box), (f"{metal}pin", box), (f"{metal}text", db.Text(net, db.Trans((left + right) // 2, (bottom + top) // 2)))]


PIN_A = pin("A", 160, 1260, 320, 2100)
RAILS = pin("VSS", 0, -240, 960, 360) + pin("VDD", 0, 4260, 960, 5280)


def write(path, shapes, name="probe", unit=0.001):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = unit
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    layout.write(str(path))
    return path


def probe(tmp_path, shapes=PIN_A, ports=INPUT_A, boundary=TWO_SITES, **fields):
    gds = write(tmp_path / "probe.gds", [("prBoundary", db.Box(*boundary)), *RAILS, *shapes])
    return macro("probe", gds, parse({**fields, "ports": {**ports, **SUPPLIES}}, tmp_path / "probe.yaml"))


# ABSTRACT OF A SMALL CELL

def test_probe_cell(tmp_path):
    shapes = [("prBoundary", db.Box(*TWO_SITES)), *RAILS, *pin("CK", 160, 1260, 320, 2100),
              *pin("Y", 640, 2520, 800, 3360), *pin("Y", 640, 2520, 800, 3840, "Metal2"),
              ("Metal1", db.Box(640, 1260, 800, 2100)), ("Metal2", db.Box(160, 2520, 320, 3360))]
    gds = write(tmp_path / "probe.gds", shapes)
    text = library(macro("probe", gds, read_description(CASES / "probe.yaml")))
    assert text == (CASES / "probe.lef").read_text()


def test_obstructions_do_not_depend_on_drawing_order(tmp_path):
    first, second = ("Metal1", db.Box(160, 2520, 320, 3360)), ("Metal1", db.Box(640, 1260, 800, 2100))
    text = probe(tmp_path / "forward", PIN_A + [first, second])
    assert text == probe(tmp_path / "backward", PIN_A + [second, first])
    assert text.endswith("  OBS\n    LAYER Metal1 ;\n      RECT 0.64 1.26 0.8 2.1 ;\n      RECT 0.16 2.52 0.32 3.36 ;\n  END\nEND probe\n")


def test_pin_pieces_do_not_depend_on_drawing_order(tmp_path):
    first, second = pin("A", 160, 2520, 320, 3360), pin("A", 640, 1260, 800, 2100)
    text = probe(tmp_path / "forward", first + second)
    assert text == probe(tmp_path / "backward", second + first)
    assert "        RECT 0.64 1.26 0.8 2.1 ;\n        RECT 0.16 2.52 0.32 3.36 ;\n" in text


def test_pins_follow_the_description_not_the_drawing(tmp_path):
    a, b = pin("A", 160, 1260, 320, 2100), pin("B", 640, 1260, 800, 2100)
    text = probe(tmp_path / "forward", a + b, {"A": INPUT, "B": INPUT})
    assert text == probe(tmp_path / "backward", b + a, {"A": INPUT, "B": INPUT})
    assert text.index("  PIN A\n") < text.index("  PIN B\n") < text.index("  PIN VDD\n")


def test_site():
    assert site() == (CASES / "site.lef").read_text()


# FAULTS IN THE GDS

def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match=f"{re.escape(str(tmp_path / 'probe.gds'))} is missing"):
        macro("probe", tmp_path / "probe.gds", {"ports": SUPPLIES})


@pytest.mark.parametrize("content", [b"MACRO probe\nEND probe\n", b""], ids=["text", "empty"])
def test_file_that_is_not_gds(tmp_path, content):
    gds = tmp_path / "probe.gds"
    gds.write_bytes(content)
    with pytest.raises(LefError, match=f"can't read {re.escape(str(gds))}: "):
        macro("probe", gds, {"ports": SUPPLIES})


def test_truncated_gds(tmp_path):
    gds = write(tmp_path / "probe.gds", [("prBoundary", db.Box(*TWO_SITES)), *RAILS, *PIN_A])
    gds.write_bytes(gds.read_bytes()[:-40])
    with pytest.raises(LefError, match=f"can't read {re.escape(str(gds))}: "):
        macro("probe", gds, {"ports": SUPPLIES})


def test_gds_in_another_database_unit(tmp_path):
    gds = write(tmp_path / "probe.gds", [("prBoundary", db.Box(0, 0, 1920, 10080))], unit=0.0005)
    with pytest.raises(LefError, match="probe.gds has a database unit of 0.0005 um, not 0.001 um"):
        macro("probe", gds, {"ports": SUPPLIES})


def test_cell_missing_from_the_gds(tmp_path):
    gds = write(tmp_path / "probe.gds", [("prBoundary", db.Box(*TWO_SITES))])
    with pytest.raises(LefError, match="probe.gds has no cell other"):
        macro("other", gds, {"ports": SUPPLIES})


# FAULTS IN THE BOUNDARY

def test_gds_without_boundary(tmp_path):
    gds = write(tmp_path / "probe.gds", RAILS)
    with pytest.raises(LefError, match="probe has no boundary"):
        macro("probe", gds, {"ports": SUPPLIES})


@pytest.mark.parametrize("top, height", [(5045, "5.045"), (5035, "5.035"), (10080, "10.08")])
def test_boundary_of_the_wrong_height(tmp_path, top, height):
    with pytest.raises(LefError, match=f"probe is {height} um tall, not the 5.04 um of a FidraSite row"):
        probe(tmp_path, boundary=(0, 0, 960, top))


@pytest.mark.parametrize("boundary, corner", [((5, 0, 965, 5040), "0.005, 0"), ((0, 5, 960, 5045), "0, 0.005"),
                                              ((-480, 0, 480, 5040), "-0.48, 0")])
def test_boundary_off_the_origin(tmp_path, boundary, corner):
    with pytest.raises(LefError, match=f"probe's boundary starts at {corner}, not at the origin"):
        probe(tmp_path, boundary=boundary)


@pytest.mark.parametrize("right, width", [(965, "0.965"), (955, "0.955"), (475, "0.475")])
def test_width_not_a_whole_number_of_sites(tmp_path, right, width):
    with pytest.raises(LefError, match=f"probe is {width} um wide, not a whole number of 0.48 um FidraSite sites"):
        probe(tmp_path, boundary=(0, 0, right, 5040))


# A PIN'S OWN WIRING

VIA_LOW, VIA_HIGH = ("Via1", db.Box(145, 1585, 335, 1775)), ("Via1", db.Box(625, 3265, 815, 3455))
WIRE = [("Metal2", db.Box(140, 1580, 340, 3460)), ("Metal2", db.Box(340, 3260, 820, 3460))]
FAR_METAL1 = ("Metal1", db.Box(640, 3200, 800, 3600))


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def test_a_pins_metal2_joined_through_via1_is_part_of_the_pin(tmp_path):
    text = probe(tmp_path, PIN_A + [VIA_LOW, VIA_HIGH, *WIRE, FAR_METAL1])
    pin_a = section(text, "  PIN A\n", "  END A\n")
    assert "      LAYER Metal2 ;\n        RECT 0.14 1.58 0.34 3.26 ;\n        RECT 0.14 3.26 0.82 3.46 ;\n" in pin_a
    assert "        RECT 0.64 3.2 0.8 3.6 ;\n" in pin_a
    assert "  OBS" not in text


def test_metal2_that_no_via_joins_stays_an_obstruction(tmp_path):
    text = probe(tmp_path, PIN_A + [VIA_HIGH, *WIRE, FAR_METAL1])
    assert "LAYER Metal2" not in section(text, "  PIN A\n", "  END A\n")
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 0.64 3.2 0.8 3.6 ;\n    LAYER Metal2 ;\n" in text


def test_metal1_that_touches_a_pin_is_part_of_the_pin(tmp_path):
    text = probe(tmp_path, PIN_A + [("Metal1", db.Box(320, 1260, 640, 1420))])
    assert "        RECT 0.16 1.26 0.64 1.42 ;\n        RECT 0.16 1.42 0.32 2.1 ;\n" in section(text, "  PIN A\n", "  END A\n")
    assert "  OBS" not in text


def test_a_supply_bar_on_a_rail_stays_an_obstruction(tmp_path):
    text = probe(tmp_path, PIN_A + [("Metal1", db.Box(640, 0, 800, 1000))])
    assert "RECT 0.64 0.36 0.8 1 ;" not in section(text, "  PIN VSS\n", "  END VSS\n")
    assert "  OBS\n    LAYER Metal1 ;\n      RECT 0.64 0.36 0.8 1 ;\n" in text


def test_two_pins_joined_through_metal2_fail(tmp_path):
    shapes = PIN_A + pin("B", 640, 3200, 800, 3600) + [VIA_LOW, VIA_HIGH, *WIRE]
    with pytest.raises(LefError, match="probe: pins A and B share Metal1"):
        probe(tmp_path, shapes, {"A": INPUT, "B": INPUT})


# A PIN'S COLUMNS
# Pin A lies in site 0 of an eight-site cell, so it keeps its own wiring in sites 0 and 1, up to 0.96 um.

EIGHT_SITES = (0, 0, 3840, 5040)


def bus(right):
    return [VIA_LOW, ("Metal2", db.Box(140, 1580, right, 1780))]


def test_a_pins_metal2_past_its_columns_is_an_obstruction(tmp_path):
    text = probe(tmp_path, PIN_A + bus(3000), boundary=EIGHT_SITES)
    assert "      LAYER Metal2 ;\n        RECT 0.14 1.58 0.96 1.78 ;\n    END\n" in section(text, "  PIN A\n", "  END A\n")
    assert "  OBS\n    LAYER Metal2 ;\n      RECT 0.96 1.58 3 1.78 ;\n  END\n" in text


def test_a_pins_metal2_that_ends_at_its_columns_stays_in_the_pin(tmp_path):
    text = probe(tmp_path, PIN_A + bus(960), boundary=EIGHT_SITES)
    assert "        RECT 0.14 1.58 0.96 1.78 ;\n" in section(text, "  PIN A\n", "  END A\n")
    assert "  OBS" not in text


def test_a_pins_metal2_one_nanometre_past_its_columns_leaves_it_to_the_obstructions(tmp_path):
    text = probe(tmp_path, PIN_A + bus(961), boundary=EIGHT_SITES)
    assert "        RECT 0.14 1.58 0.96 1.78 ;\n" in section(text, "  PIN A\n", "  END A\n")
    assert "  OBS\n    LAYER Metal2 ;\n      RECT 0.96 1.58 0.961 1.78 ;\n" in text


def test_a_pin_in_the_middle_keeps_a_site_on_each_side(tmp_path):
    shapes = pin("A", 1600, 1260, 1760, 2100) + [("Via1", db.Box(1585, 1585, 1775, 1775)),
                                                  ("Metal2", db.Box(140, 1580, 3700, 1780))]
    text = probe(tmp_path, shapes, boundary=EIGHT_SITES)
    assert "        RECT 0.96 1.58 2.4 1.78 ;\n" in section(text, "  PIN A\n", "  END A\n")
    assert "      RECT 0.14 1.58 0.96 1.78 ;\n      RECT 2.4 1.58 3.7 1.78 ;\n" in section(text, "  OBS\n", "END probe")


def test_a_pin_in_the_last_site_keeps_its_columns_inside_the_cell(tmp_path):
    shapes = pin("A", 3520, 1260, 3680, 2100) + [("Via1", db.Box(3505, 1585, 3695, 1775)),
                                                  ("Metal2", db.Box(2000, 1580, 3700, 1780))]
    text = probe(tmp_path, shapes, boundary=EIGHT_SITES)
    assert "        RECT 2.88 1.58 3.7 1.78 ;\n" in section(text, "  PIN A\n", "  END A\n")
    assert "  OBS\n    LAYER Metal2 ;\n      RECT 2 1.58 2.88 1.78 ;\n" in text


def test_two_pins_joined_far_from_both_fail(tmp_path):
    shapes = PIN_A + pin("B", 3520, 1260, 3680, 2100) + [VIA_LOW, ("Via1", db.Box(3505, 1585, 3695, 1775)),
                                                         ("Metal2", db.Box(140, 1580, 3700, 1780))]
    with pytest.raises(LefError, match="probe: pins A and B share Metal1"):
        probe(tmp_path, shapes, {"A": INPUT, "B": INPUT}, boundary=EIGHT_SITES)


# FAULTS IN THE PINS AND OBSTRUCTIONS

@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_pin_piece_without_label(tmp_path, metal):
    box = db.Box(160, 1260, 320, 2100)
    with pytest.raises(LefError, match=f"probe: the {metal}pin piece at 0.16, 1.26 has no label"):
        probe(tmp_path, [(metal, box), (f"{metal}pin", box)])


def test_pin_piece_with_two_labels(tmp_path):
    with pytest.raises(LefError, match="probe: the Metal1pin piece at 0.16, 1.26 has labels A, B"):
        probe(tmp_path, PIN_A + [("Metal1text", db.Text("B", db.Trans(240, 1500)))], {"A": INPUT, "B": INPUT})


def test_pin_for_a_port_not_described(tmp_path):
    with pytest.raises(LefError, match="probe has pin shapes of A, which its description does not list"):
        probe(tmp_path, ports={})


def test_described_port_without_pin_shape(tmp_path):
    with pytest.raises(LefError, match="probe: port B has no pin shape"):
        probe(tmp_path, ports={"A": INPUT, "B": INPUT})


def test_pin_that_is_not_manhattan(tmp_path):
    shapes = [("Metal1", TRIANGLE), ("Metal1pin", TRIANGLE), ("Metal1text", db.Text("A", db.Trans(760, 1400)))]
    with pytest.raises(LefError, match="probe: a Metal1 shape of pin A at 0.64, 1.26 is not Manhattan"):
        probe(tmp_path, shapes)


@pytest.mark.parametrize("metal", ["Metal1", "Metal2"])
def test_obstruction_that_is_not_manhattan(tmp_path, metal):
    with pytest.raises(LefError, match=f"probe: a {metal} obstruction at 0.64, 1.26 is not Manhattan"):
        probe(tmp_path, PIN_A + [(metal, TRIANGLE)])


def test_obstruction_path_at_45_degrees(tmp_path):
    path = db.Path([db.Point(640, 1260), db.Point(840, 1460)], 100)
    with pytest.raises(LefError, match="probe: a Metal2 obstruction at 0.605, 1.225 is not Manhattan"):
        probe(tmp_path, PIN_A + [("Metal2", path)])


# COMMAND LINE

def test_main_writes_the_site(tmp_path):
    target = tmp_path / "tech" / "fidra_site.lef"
    assert main(["--site", str(target)]) == 0
    assert target.read_text() == (CASES / "site.lef").read_text()


def test_main_returns_1_for_a_cell_without_description(tmp_path, capsys):
    assert main(["probe", "--gds", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path / "{cell}.lef")]) == 1
    assert "fidra.lef: " in capsys.readouterr().err
    assert not (tmp_path / "probe.lef").exists()


def test_main_returns_1_for_a_missing_gds(tmp_path, capsys):
    assert main(["fidra_fill_1", "--gds", str(tmp_path / "{cell}.gds"), "--out", str(tmp_path / "{cell}.lef")]) == 1
    assert f"fidra.lef: {tmp_path / 'fidra_fill_1.gds'} is missing" in capsys.readouterr().err
    assert not (tmp_path / "fidra_fill_1.lef").exists()


def test_main_returns_1_for_broken_rules(tmp_path, monkeypatch, capsys):
    def broken():
        raise RulesError("rules/fidra.yaml has no section 'template'")
    monkeypatch.setattr(lef, "load", broken)
    assert main(["--site", str(tmp_path / "site.lef")]) == 1
    assert "fidra.lef: rules/fidra.yaml has no section 'template'" in capsys.readouterr().err
