import importlib.util
import os
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from fidra.layout.build import generator
from fidra.layout.layers import OWN_MAP
from fidra.qa.hardening import (KIT_CDL, KIT_GDS, KIT_REPORT, LAYERS, Extraction, Junction, QaError, Schematic, check,
                                contact_pitch, devices, guard_strips, junction_spacing, junctions, kit_report, least_distance,
                                main, name_nets, node_spacing, read_layout, Report, row_well, storage_loops, Strip, summary)
from fidra.description import Description, DescriptionError, Port, parse
from fidra.description import read as read_description
from fidra.rules import ROOT, load

RULES = load()
DBU = 0.001


def described(copies, shared=(), ports=("D",)):
    return Description("probe", {port: Port("input") for port in ports}, copies=copies, shared=list(shared))


COPIES = described({"a": ["x_a", "y_a"], "b": ["x_b"], "c": ["x_c"]}, ["vote"], ("D", "VSS"))
PAIR = described({"a": ["x_a"], "b": ["x_b"]})
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
CASES = ROOT / "tests" / "cases" / "qa"
SPEC = importlib.util.spec_from_file_location("junction_cases", CASES / "junctions.py")
junction_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(junction_cases)


def region(*boxes):
    """A region of boxes given in um."""
    found = db.Region()
    for x0, y0, x1, y1 in boxes:
        found.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    return found


def drains(**nets):
    return {net.upper(): (region(*boxes), DBU) for net, boxes in nets.items()}


def spacing(limit=2.0, **nets):
    """node_spacing on nets named by their copy's letter after the last underscore."""
    copies = {}
    for net in nets:
        if net.rpartition("_")[2] in "abc" and "_" in net:
            copies.setdefault(net.rpartition("_")[2], []).append(net)
    return node_spacing("probe", drains(**nets), described(copies, ["vote"], ("D", "VSS")), limit)


def cell(ptap=((0, 0.12, 4.8, 0.48),), ntap=((0, 4.13, 4.8, 4.49),), nmos=((0.5, 0.81, 4.3, 1.89),),
         pmos=((0.5, 2.51, 4.3, 3.8),), contacts=None, nwell=((-0.24, 2.2, 5.04, 4.73),), width=4.8):
    """A probe cell's regions, as an Extraction holds them."""
    if contacts is None:
        contacts = [(x + 0.16, 0.22, x + 0.32, 0.38) for x in (0, 0.48, 0.96, 1.44, 1.92, 2.4, 2.88, 3.36, 3.84, 4.32)]
        contacts += [(x0, 4.23, x1, 4.39) for x0, _, x1, _ in contacts]
    return SimpleNamespace(name="probe", dbu=DBU, boundary=db.Box(0, 0, round(width / DBU), 5040), ptap=region(*ptap),
                           ntap=region(*ntap), nmos=region(*nmos), pmos=region(*pmos), contacts=region(*contacts),
                           nwell=region(*nwell))


def rules_of(findings):
    return [finding.rule for finding in findings]


# DISTANCE

def test_the_distance_is_measured_corner_to_corner():
    # 1.2 um across and 1.6 um up: 2.0 um
    assert least_distance(region((0, 0, 1, 1)), region((2.2, 2.6, 3, 3)), DBU) == (2.0, 1.6, 1.8)


def test_the_least_of_several_polygons_wins_in_either_order():
    near, far = region((0, 0, 1, 1)), region((1.5, 0, 2, 1), (5, 0, 6, 1))
    assert least_distance(near, far, DBU)[0] == 0.5
    assert least_distance(far, near, DBU)[0] == 0.5


def test_overlapping_regions_are_0_apart():
    assert least_distance(region((0, 0, 1, 1)), region((0.5, 0.5, 2, 2)), DBU)[0] == 0.0


def test_an_empty_region_fails():
    with pytest.raises(QaError, match="empty region"):
        least_distance(db.Region(), region((0, 0, 1, 1)), DBU)


# NODE SPACING

def junction(net, *boxes, devices=()):
    """A junction of boxes in um on net, serving (device, net across) devices."""
    return Junction(net.upper(), region(*boxes), [(device, across.upper()) for device, across in devices])


def spacing(*found, limit=2.0):
    """junction_spacing with the groups named by the letter after a net's last underscore."""
    group_of = {item.net: item.net.rpartition("_")[2].lower() for item in found if "_" in item.net}
    return junction_spacing("probe", list(found), group_of, limit, DBU)


def pair(least):
    return least[0], {least[1].net, least[2].net}


def test_a_spacing_at_the_limit_passes():
    least, findings = spacing(junction("x_a", (0, 0, 1, 1)), junction("x_b", (3, 0, 4, 1)))
    assert pair(least) == (2.0, {"X_A", "X_B"}) and findings == []


def test_a_spacing_one_grid_step_below_the_limit_is_a_finding_naming_nets_and_devices():
    _, findings = junction_spacing("probe", [junction("x_a", (0, 0, 1, 1), devices=[("MNA", "VSS")]),
                                             junction("x_b", (2.995, 0, 4, 1), devices=[("MNB", "y_b"), ("MPB", "y_b")])],
                                   {"X_A": "a", "X_B": "b", "Y_B": "b"}, 2.0, DBU, {"X_A": "x_a", "X_B": "x_b"})
    assert [str(finding) for finding in findings] == [
        "probe: node spacing 1.995 um against 2.0 um, x_a at MNA of group a and x_b at MNB, MPB of group b, at (1.998, 1.000)"]


def test_the_least_pair_wins_in_either_order():
    # x_a to x_b 2.5 um, x_b to x_c 2.0 um, x_a to x_c 5.0 um
    found = [junction("x_a", (0, 0, 1, 1)), junction("x_b", (3.5, 0, 4, 1)), junction("x_c", (6, 0, 7, 1))]
    for order in (found, found[::-1]):
        least, _ = spacing(*order, limit=1.0)
        assert pair(least) == (2.0, {"X_B", "X_C"})


def test_every_pair_below_the_limit_is_a_finding():
    _, findings = spacing(junction("x_a", (0, 0, 1, 1)), junction("x_b", (1.5, 0, 2, 1)), junction("x_c", (2.5, 0, 3, 1)))
    assert sorted(finding.value for finding in findings) == [0.5, 0.5, 1.5]


def test_a_far_pair_is_still_the_least_when_no_pair_is_nearer():
    least, findings = spacing(junction("x_a", (0, 0, 1, 1)), junction("x_b", (10, 0, 11, 1)))
    assert pair(least) == (9.0, {"X_A", "X_B"}) and findings == []


def test_junctions_of_one_group_and_of_no_group_are_not_measured():
    least, findings = spacing(junction("x_a", (0, 0, 1, 1)), junction("y_a", (1, 0, 2, 1)), junction("vote", (2, 0, 3, 1)),
                              junction("vss", (3, 0, 4, 1), devices=[("MN", "x_b")]), junction("x_b", (10, 0, 11, 1)))
    assert pair(least) == (8.0, {"Y_A", "X_B"}) and findings == []


def test_a_junction_of_a_group_net_is_that_groups_alone():
    assert junction("x_a", devices=[("MN", "y_b")]).groups({"X_A": "a", "Y_B": "b"}) == {"a"}


def test_a_shared_junction_takes_the_group_across_its_device():
    assert junction("d", devices=[("MNT", "x_a")]).groups({"X_A": "a"}) == {"a"}


def test_a_merged_shared_junction_takes_the_groups_of_every_device_it_serves():
    served = [("MN1", "x_a"), ("MN2", "y_b"), ("MN3", "vss"), ("MN4", "q")]
    assert junction("d", devices=served).groups({"X_A": "a", "Y_B": "b"}) == {"a", "b"}


def test_a_device_whose_sides_are_both_shared_gives_a_junction_of_no_group():
    assert junction("d", devices=[("MN", "q")]).groups({"X_A": "a"}) == set()


def test_a_rail_junction_belongs_to_no_group():
    assert junction("vss", devices=[("MN1", "x_a"), ("MN2", "y_b")]).groups({"X_A": "a", "Y_B": "b"}) == set()


def test_the_two_sides_of_one_device_are_not_measured_against_each_other():
    least, findings = spacing(junction("x_a", (0, 0, 1, 1), devices=[("MN", "x_b")]), junction("x_b", (1.13, 0, 2, 1), devices=[("MN", "x_a")]))
    assert least is None and findings == []


def test_two_pieces_of_one_net_are_not_measured_against_each_other():
    group_of = {"X_A": "a", "Y_B": "b"}
    found = [junction("d", (0, 0, 1, 1), devices=[("MN1", "x_a")]), junction("d", (1.5, 0, 2, 1), devices=[("MN2", "y_b")])]
    assert junction_spacing("probe", found, group_of, 2.0, DBU) == (None, [])


def nets(**boxes):
    return [junction(net, *shapes) for net, shapes in boxes.items()]


def test_a_net_in_no_copy_fails():
    with pytest.raises(QaError, match="the net stray is in no copy"):
        node_spacing("probe", nets(x_a=[(0, 0, 1, 1)], x_b=[(5, 0, 6, 1)], stray=[(9, 0, 10, 1)]), PAIR, 2.0, DBU)


def test_a_net_in_two_copies_fails(tmp_path):
    twice = {"ports": {"D": {"direction": "input"}}, "copies": {"a": ["x_a"], "b": ["x_a", "x_b"]}}
    with pytest.raises(DescriptionError, match="listed in copies a and b"):
        parse(twice, tmp_path / "probe.yaml")


def test_a_yaml_with_one_copy_fails():
    with pytest.raises(QaError, match="fewer than two copies"):
        node_spacing("probe", nets(x_a=[(0, 0, 1, 1)]), described({"a": ["x_a"]}), 2.0, DBU)


def test_a_listed_net_missing_from_the_layout_fails():
    with pytest.raises(QaError, match="lists the net x_c, which has no source or drain"):
        node_spacing("probe", nets(x_a=[(0, 0, 1, 1)], y_a=[(1, 0, 2, 1)], x_b=[(5, 0, 6, 1)]), COPIES, 2.0, DBU)


# DRAWN CASES

# (case, node spacing findings as (value, nets)); the layouts come from tests/cases/qa/junctions.py.
DRAWN = [
    ("shared_1p9", [(1.9, ["D", "y_b"])]),
    ("shared_2p1", []),
    ("both_shared", []),
    ("transmission_gate", []),
    ("two_pieces", []),
    ("shared_vss", []),
]


def drawn_report(case, tmp_path):
    schematic = junction_cases.CASES[case][0]
    gds = junction_cases.draw(case, tmp_path / f"{case}.gds")
    description = read_description(CASES / f"{schematic}.yaml")
    return check("probe", read_layout(gds), Schematic(CASES / f"{schematic}.cdl"), RULES, description)


@pytest.mark.parametrize("case, expected", DRAWN)
def test_drawn_junctions_are_measured_by_the_rule(case, expected, tmp_path):
    report = drawn_report(case, tmp_path)
    found = [(round(finding.value, 3), [word for word in finding.what.split() if word in ("D", "y_b", "x_a", "Q", "VSS")])
             for finding in report.findings if finding.rule == "node spacing"]
    assert found == expected


def test_the_shared_junction_of_the_drawn_case_is_copy_as(tmp_path):
    report = drawn_report("shared_1p9", tmp_path)
    distance, first, second, *_ = report.spacing
    assert (distance, first.net, second.net) == (1.9, "D", "Y_B")
    assert first.devices == [("M1", "X_A")] and second.devices == [("M2", "VSS")]


def test_a_drawn_device_between_two_shared_nets_has_junctions_of_no_group(tmp_path):
    schematic = Schematic(CASES / "both_shared.cdl")
    layout = read_layout(junction_cases.draw("both_shared", tmp_path / "both_shared.gds"))
    extraction = Extraction(layout, "probe")
    reference = schematic.circuit("probe")
    named = name_nets(extraction, schematic, reference, "probe")
    found = junctions(extraction, named, devices(reference.circuit_by_name("probe"), schematic.spelling))
    group_of = {"X_A": "a", "Y_B": "b"}
    assert {item.net: item.groups(group_of) for item in found if item.net in ("D", "Q")} == {"D": set(), "Q": set()}


def test_a_drawn_cell_without_nwell_is_a_finding(tmp_path):
    report = drawn_report("shared_no_nwell", tmp_path)
    assert [str(finding) for finding in report.findings if finding.rule == "row well"] == ["probe: row well, no NWell drawn"]


# GUARD STRIPS

def test_the_template_cell_has_no_finding():
    findings = []
    strips = guard_strips(cell(), RULES, findings)
    assert findings == []
    assert (strips["ptap"].width, strips["ptap"].enclosure, strips["ptap"].pitch) == (0.36, 0.33, 0.48)
    assert (strips["ntap"].width, strips["ntap"].enclosure, strips["ntap"].pitch) == (0.36, 0.33, 0.48)


@pytest.mark.parametrize("width, found", [(0.36, []), (0.355, ["guard width"])])
def test_a_strip_just_narrower_than_guard_width_is_a_finding(width, found):
    findings = []
    guard_strips(cell(ptap=((0, 0.12, 4.8, 0.12 + width),)), RULES, findings)
    assert rules_of(findings) == found


@pytest.mark.parametrize("bottom, found", [(0.79, []), (0.785, ["guard enclosure"])])
def test_mos_activ_just_closer_than_guard_enclosure_is_a_finding(bottom, found):
    findings = []
    guard_strips(cell(nmos=((0.5, bottom, 4.3, 1.89),)), RULES, findings)
    assert rules_of(findings) == found


def test_the_narrower_strip_is_taken_in_either_order():
    wide, narrow = (0, 0.12, 2.4, 0.48), (2.4, 0.12, 4.8, 0.4)
    for order in ((wide, narrow), (narrow, wide)):
        assert guard_strips(cell(ptap=order), RULES)["ptap"].width == 0.28


def test_a_strip_short_of_the_cell_is_a_finding():
    findings = []
    guard_strips(cell(ptap=((0, 0.12, 4.32, 0.48),)), RULES, findings)
    assert [finding.what for finding in findings] == ["no ptap strip spans the cell"]


def test_a_cell_without_a_strip_is_a_finding():
    findings = []
    assert guard_strips(cell(ntap=()), RULES, findings)["ntap"] is None
    assert [finding.what for finding in findings] == ["no ntap strip"]


# TAP PITCH

def strip_contacts(*xs):
    return region(*[(x - 0.08, 0.22, x + 0.08, 0.38) for x in xs])


def pitch(*xs, width=4.8):
    strip = next(region((0, 0.12, width, 0.48)).each())
    found = contact_pitch(strip, strip_contacts(*xs), db.Box(0, 0, round(width / DBU), 5040))
    return None if found is None else round(found[0] * DBU, 6)


@pytest.mark.parametrize("second, found", [(1.2, []), (1.205, [("tap pitch", 0.965)])])
def test_contacts_tap_pitch_apart_pass_and_a_step_further_fail(second, found):
    findings = []
    contacts = [(x - 0.08, 0.22, x + 0.08, 0.38) for x in (0.24, second, 2.16, 3.12, 4.08)]
    contacts += [(0.16 + 0.48 * k, 4.23, 0.32 + 0.48 * k, 4.39) for k in range(9)]
    guard_strips(cell(width=4.32, ptap=((0, 0.12, 4.32, 0.48),), ntap=((0, 4.13, 4.32, 4.49),), contacts=contacts), RULES, findings)
    assert [(finding.rule, finding.value) for finding in findings] == found


def test_each_end_counts_twice_its_distance_to_the_first_contact():
    assert pitch(0.48, 1.44, 2.4, width=2.88) == 0.96
    assert pitch(0.485, 1.44, 2.4, width=2.88) == 0.97
    assert pitch(0.48, 1.44, 2.395, width=2.88) == 0.97


def test_the_widest_gap_wins_in_either_order():
    assert pitch(0.24, 0.72, 1.92, 2.4, width=2.64) == 1.2
    assert pitch(2.4, 1.92, 0.72, 0.24, width=2.64) == 1.2


def test_a_strip_without_contacts_is_a_finding():
    findings = []
    guard_strips(cell(contacts=[(x + 0.16, 0.22, x + 0.32, 0.38) for x in (0, 0.48, 0.96, 1.44, 1.92, 2.4, 2.88, 3.36, 3.84, 4.32)]),
                 RULES, findings)
    assert [(finding.rule, finding.what) for finding in findings] == [("tap pitch", "ntap strip without contacts")]


# ROW WELL

@pytest.mark.parametrize("top, margin, found", [(4.73, 0.31, []), (4.735, 0.305, ["row well"])])
def test_a_well_just_closer_to_the_row_edge_than_half_nw_b_is_a_finding(top, margin, found):
    findings = []
    assert row_well(cell(nwell=((-0.24, 2.2, 5.04, top),)), RULES, findings)[0] == margin
    assert rules_of(findings) == found


def test_the_least_margin_wins_in_either_order():
    low, high = (-0.24, 0.2, 5.04, 1.0), (-0.24, 2.2, 5.04, 4.9)
    assert row_well(cell(nwell=(low, high)), RULES)[0] == 0.14
    assert row_well(cell(nwell=(high, low)), RULES)[0] == 0.14


def test_a_cell_without_nwell_has_no_margin():
    assert row_well(cell(nwell=()), RULES) is None


# FLIP-FLOP STORAGE

# A master-slave flip-flop of inverters and transmission gates: master m and mn, slave s and sn.
FLIP_FLOP = [("m", "clkn", "D"), ("m", "clkp", "D"), ("mn", "m", "VSS"), ("mn", "m", "VDD"), ("k", "mn", "VSS"),
             ("m", "clkp", "k"), ("s", "clkp", "mn"), ("s", "clkn", "mn"), ("sn", "s", "VSS"), ("sn", "s", "VDD"),
             ("j", "sn", "VDD"), ("s", "clkn", "j"), ("Q", "sn", "VSS"), ("Q", "sn", "VDD"), ("clkn", "CLK", "VSS"),
             ("clkp", "clkn", "VSS")]


def test_the_master_is_the_loop_nearest_d_and_the_slave_the_loop_nearest_q():
    assert storage_loops(FLIP_FLOP, ["D"], ["Q"]) == (["m", "mn"], ["s", "sn"])
    assert storage_loops(list(reversed(FLIP_FLOP)), ["D"], ["Q"]) == (["m", "mn"], ["s", "sn"])


def test_a_latch_alone_has_no_master_and_slave():
    assert storage_loops(FLIP_FLOP[:6], ["D"], ["mn"]) is None


# CELLS

@pytest.fixture(scope="module")
def dtmr_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("qa") / "fidra_dtmr_1.gds"
    generator("fidra_dtmr_1").draw().write(path)
    return path


def dtmr_report(gds, cdl=None):
    cdl = cdl or ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.cdl"
    description = read_description(ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.yaml")
    return check("fidra_dtmr_1", read_layout(gds), Schematic(cdl), RULES, description)


def test_the_least_spacing_of_the_flip_flop_agrees_with_a_hand_calculation(dtmr_gds):
    # A flip-flop's columns run 1.215 um over the clock inverters, 0.51 um across the break and 4.91 um over the
    # latches, 6.635 um; with 0.15 um of Activ at each end it is centred in 15 sites (7.2 um) 0.13 um in.
    # Copy a's flip-flop starts at site 32 (15.36 um), so its data column D is at 15.36 + 0.13 + 0.15 + 6.635 = 22.275 um,
    # and D's junction at the MT gate ends with the Activ at 22.425 um. After the gap of 4 sites, copy c's flip-flop
    # starts at site 51 (24.48 um), and clockp_c at its Activ, 24.61 um: 2.185 um apart.
    report = dtmr_report(dtmr_gds)
    distance, first, second, x, _ = report.spacing
    assert (distance, {first.net, second.net}) == (pytest.approx(2.185, abs=1e-6), {"D", "CLOCKP_C"})
    assert x == pytest.approx((22.425 + 24.61) / 2, abs=1e-3)
    assert report.findings == []


def test_a_flip_flop_yaml_without_copies_is_a_finding(dtmr_gds):
    description = read_description(ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.yaml")
    description.copies = {}
    schematic = Schematic(ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.cdl")
    report = check("fidra_dtmr_1", read_layout(dtmr_gds), schematic, RULES, description)
    assert [str(finding) for finding in report.findings] == [
        "fidra_dtmr_1: groups, a clock pin and fewer than two groups listed under copies in the YAML"]


def test_the_summary_gives_both_strips(dtmr_gds):
    printed = summary(dtmr_report(dtmr_gds))
    assert "ptap width 0.360, enclosure 0.330, pitch 0.480" in printed
    assert "ntap width 0.360, enclosure 0.440, pitch 0.480" in printed


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(QaError, match="the layout .*fidra_dtmr_1.gds is missing"):
        read_layout(tmp_path / "fidra_dtmr_1.gds")


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "fidra_dtmr_1.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    with pytest.raises(QaError, match="can't read the layout"):
        read_layout(garbled)


def test_a_missing_cdl_fails(tmp_path):
    with pytest.raises(QaError, match="the schematic .*fidra_dtmr_1.cdl is missing"):
        Schematic(tmp_path / "fidra_dtmr_1.cdl")


def test_a_layout_that_does_not_match_its_cdl_fails(dtmr_gds, tmp_path):
    # The voter's first NMOS takes slave_b in place of slave_a at its gate.
    text = (ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.cdl").read_text()
    line = next(line for line in text.splitlines() if line.startswith("MNV0 "))
    assert " slave_a " in line
    changed = tmp_path / "fidra_dtmr_1.cdl"
    changed.write_text(text.replace(line, line.replace(" slave_a ", " slave_b ")))
    with pytest.raises(QaError, match="fidra_dtmr_1: the layout does not match its schematic"):
        dtmr_report(dtmr_gds, changed)


def test_a_cell_missing_from_the_cdl_fails(dtmr_gds, tmp_path):
    other = tmp_path / "other.cdl"
    other.write_text(".SUBCKT fidra_other_1 A VDD VSS\n.ENDS\n")
    with pytest.raises(QaError, match="has no subcircuit fidra_dtmr_1"):
        dtmr_report(dtmr_gds, other)


def test_a_yaml_without_copies_fails(dtmr_gds):
    description = read_description(ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.yaml")
    description.copies = None
    schematic = Schematic(ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.cdl")
    with pytest.raises(QaError, match="fidra_dtmr_1: the YAML has no copies mapping"):
        check("fidra_dtmr_1", read_layout(dtmr_gds), schematic, RULES, description)


def test_devices_drawn_in_a_cell_whose_schematic_has_none_fail(dtmr_gds, tmp_path):
    empty = tmp_path / "fidra_dtmr_1.cdl"
    empty.write_text(".SUBCKT fidra_dtmr_1 D CLK Q VDD VSS\n.ENDS\n")
    with pytest.raises(QaError, match="the layout holds 96 devices, where its schematic .* has none"):
        dtmr_report(dtmr_gds, empty)


def test_the_command_fails_on_a_finding_and_names_it(dtmr_gds, tmp_path, capsys):
    # A copy of the YAML in which master_a and d1_b change copies gives pairs of one copy's nets side by side.
    description = (ROOT / "cells" / "fidra_dtmr_1" / "fidra_dtmr_1.yaml").read_text()
    swapped = description.replace("[clockn_a, clockp_a, master_a,", "[clockn_a, clockp_a, d1_b,", 1)
    swapped = swapped.replace("b: [d1_b, d2_b,", "b: [master_a, d2_b,", 1)
    assert swapped.count("master_a") == description.count("master_a")
    (tmp_path / "fidra_dtmr_1.yaml").write_text(swapped)
    status = main(["fidra_dtmr_1", "--gds", str(dtmr_gds), "--yaml", str(tmp_path / "{cell}.yaml")])
    printed = capsys.readouterr().out
    assert status == 1
    assert "qa: fidra_dtmr_1: node spacing" in printed and "findings" in printed


def test_a_clean_run_passes_and_never_says_node_spacing(dtmr_gds, capsys):
    # The masters_too_close fault is caught by these words in the output, so a clean run must not print them.
    assert main(["fidra_dtmr_1", "--gds", str(dtmr_gds)]) == 0
    printed = capsys.readouterr().out
    assert "node spacing" not in printed and "qa: 1 cells, 0 findings" in printed


def test_the_command_fails_on_a_cell_it_cannot_measure(tmp_path, capsys):
    assert main(["fidra_dtmr_1", "--gds", str(tmp_path / "{cell}.gds")]) == 1
    assert "cells that could not be measured" in capsys.readouterr().out


def test_the_layer_numbers_are_the_drawn_ones():
    assert {name: LAYERS[name] for name in OWN_MAP if name in LAYERS} == {name: OWN_MAP[name] for name in OWN_MAP if name in LAYERS}
    assert set(OWN_MAP) - set(LAYERS) == {"Metal1pin", "Metal2pin"}


# THE KIT

@pytest.fixture(scope="module")
def kit():
    if not (PDK_ROOT / KIT_GDS).is_file():
        pytest.fail(f"the kit's library is not under PDK_ROOT ({PDK_ROOT})")
    layout, schematic = read_layout(PDK_ROOT / KIT_GDS), Schematic(PDK_ROOT / KIT_CDL)
    names = sorted(circuit.name.lower() for circuit in schematic.netlist.each_circuit())
    return [check(name, layout, schematic, RULES) for name in names]


def test_a_kit_report_without_a_flip_flop_lists_the_cell_and_no_flip_flop():
    strip = Strip("ptap", True, 0.36, 0.33, 0.48)
    report = Report("sg13g2_inv_1", True, None, {"ptap": strip, "ntap": strip}, (0.31, 0.0, 0.0), True, None, None, [])
    text = kit_report([report])
    flip_flops, cells = text.split("\nCells\n")
    assert "master nodes" in flip_flops and "sg13g2_inv_1" not in flip_flops
    assert any(line.split()[:2] == ["sg13g2_inv_1", "matched"] for line in cells.splitlines())


def test_the_kit_report_is_the_committed_one(kit):
    assert kit_report(kit) == KIT_REPORT.read_text()


def test_the_kit_flip_flop_names_its_master_and_slave_by_the_cdl(kit):
    report = next(report for report in kit if report.cell == "sg13g2_dfrbp_1")
    assert report.loops == (["net4", "net6"], ["net2", "net5"])
    assert report.closest[1:3] == ("net4", "net12")


def test_every_kit_cell_with_devices_matches_its_schematic(kit):
    assert sorted(report.cell for report in kit if not report.matched) == [f"sg13g2_fill_{n}" for n in (1, 2, 4, 8)]
