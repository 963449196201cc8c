import os
import re
import shutil

import pytest
import yaml

from fidra.rules import KIT_FILE, KITS, OWN_FILE, ROOT, RulesError, kit_table, load, main, write_kit_table

KIT = "ihp-sg13g2"
needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set, so the kit's rule table can't be read")


@pytest.fixture
def root(tmp_path):
    (tmp_path / "rules").mkdir()
    shutil.copy(ROOT / KIT_FILE, tmp_path / KIT_FILE)
    shutil.copy(ROOT / OWN_FILE, tmp_path / OWN_FILE)
    return tmp_path


def own_data():
    return yaml.safe_load((ROOT / OWN_FILE).read_text())


def write_own(root, data):
    (root / OWN_FILE).write_text(yaml.safe_dump(data, sort_keys=False))


def with_values(root, changes):
    data = own_data()
    for name, value in changes.items():
        section = "template" if name in data["template"] else "hardening"
        data[section][name]["value"] = value
    write_own(root, data)
    return root


def faults(root):
    with pytest.raises(RulesError) as error:
        load(root)
    header, *lines = str(error.value).splitlines()
    assert header == f"{root / OWN_FILE} breaks the kit's rules:"
    return [line.strip() for line in lines]


# KIT RULE TABLE

def test_unknown_kit_is_refused_by_kit_table(tmp_path):
    with pytest.raises(RulesError, match="unknown kit 'nokit'"):
        kit_table("nokit", tmp_path)


def test_unknown_kit_is_refused_by_load():
    with pytest.raises(RulesError, match="unknown kit 'nokit'"):
        load(ROOT, "nokit")


def test_main_returns_1_for_an_unknown_kit(tmp_path):
    assert main(["--kit", "nokit", "--out", str(tmp_path / "nokit.yaml")]) == 1
    assert not (tmp_path / "nokit.yaml").exists()


def test_missing_pdk_root_is_refused():
    with pytest.raises(RulesError, match="PDK_ROOT is not set"):
        kit_table(KIT, None)


def test_main_returns_1_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--out", str(tmp_path / "sg13g2.yaml")]) == 1


def test_pdk_root_without_the_kit_table_is_refused(tmp_path):
    with pytest.raises(RulesError, match="rule table .* is missing"):
        kit_table(KIT, tmp_path)


def test_garbled_kit_table_is_refused(tmp_path):
    source = tmp_path / KITS[KIT]
    source.parent.mkdir(parents=True)
    source.write_text('{"drc_rules": {"NW_a": 0.62')
    with pytest.raises(RulesError, match="can't read the kit's rule table"):
        kit_table(KIT, tmp_path)


@needs_kit
def test_committed_kit_table_matches_the_kit(tmp_path):
    target = tmp_path / "sg13g2.yaml"
    write_kit_table(KIT, os.environ["PDK_ROOT"], target)
    assert target.read_text() == (ROOT / KIT_FILE).read_text()


@needs_kit
def test_main_writes_the_kit_table(tmp_path):
    target = tmp_path / "sg13g2.yaml"
    assert main(["--kit", KIT, "--out", str(target)]) == 0
    assert target.read_text() == (ROOT / KIT_FILE).read_text()


# LOADING

def test_committed_rules_load():
    rules = load()
    assert rules["site_height"] == 5.04
    assert rules["guard_width"] == 0.36
    assert rules["NW_b"] == 0.62


def test_copied_rules_load_cleanly(root):
    assert load(root)["site_width"] == 0.48


@pytest.mark.parametrize("name", [KIT_FILE, OWN_FILE])
def test_missing_rules_file_is_named(root, name):
    (root / name).unlink()
    with pytest.raises(RulesError, match=re.escape(f"{root / name} is missing")):
        load(root)


@pytest.mark.parametrize("name", [KIT_FILE, OWN_FILE])
def test_garbled_rules_file_is_named(root, name):
    (root / name).write_text("template: {site_width: [0.48\n")
    with pytest.raises(RulesError, match=re.escape(f"can't read {root / name}")):
        load(root)


def test_rules_without_template_section_are_refused(root):
    data = own_data()
    del data["template"]
    write_own(root, data)
    with pytest.raises(RulesError, match="has no section 'template'"):
        load(root)


def test_entry_without_numeric_value_is_refused(root):
    data = own_data()
    data["template"]["site_width"]["value"] = "wide"
    write_own(root, data)
    with pytest.raises(RulesError, match="template.site_width has no numeric value"):
        load(root)


def test_entry_without_set_by_is_refused(root):
    data = own_data()
    del data["hardening"]["tap_pitch"]["set_by"]
    write_own(root, data)
    with pytest.raises(RulesError, match="hardening.tap_pitch names no rule that sets it"):
        load(root)


# A stale or hand-edited kit table that lacks a rule should be reported, not crash main with a traceback.
def test_kit_table_without_a_checked_rule_is_refused(root):
    data = yaml.safe_load((root / KIT_FILE).read_text())
    del data["rules"]["NW_d"]
    (root / KIT_FILE).write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(RulesError, match="NW_d"):
        load(root)


# TEMPLATE PAST THE KIT'S RULES

@pytest.mark.parametrize("changes, expected", [
    pytest.param({"nmos_top": 1.895}, ["NMOS Activ to the NWell is 0.305 um, below 0.310 um (NW.d)"], id="NW.d"),
    pytest.param({"pmos_bottom": 2.505}, ["NWell enclosure of PMOS Activ is 0.305 um, below 0.310 um (NW.c)"], id="NW.c"),
    pytest.param({"pmos_top": 3.805}, ["pSD enclosure of the PMOS gate above is 0.295 um, below 0.300 um (pSD.i)"], id="pSD.i"),
    pytest.param({"psd_top": 4.105}, ["pSD to the ntap1 strip is 0.025 um, below 0.030 um (pSD.d1)"], id="pSD.d1"),
    pytest.param({"ntap_top": 4.495}, ["NWell enclosure of the ntap1 strip is 0.235 um, below 0.240 um (NW.e)"], id="NW.e-top"),
    pytest.param({"nwell_top": 4.735}, ["space between mirrored NWells is 0.610 um, below 0.620 um (NW.b)"], id="NW.b"),
    pytest.param({"ptap_bottom": 0.1}, ["space between mirrored ptap1 strips is 0.200 um, below 0.210 um (Act.b)"], id="Act.b-ptap"),
    pytest.param({"nwell_overhang": 0.235}, ["NWell side overhang is 0.235 um, below 0.240 um (NW.e)"], id="NW.e-side"),
    pytest.param({"psd_overhang": 0.175}, ["pSD side overhang is 0.175 um, below 0.180 um (pSD.c)"], id="pSD.c"),
    pytest.param({"mos_side": 0.1}, ["space between MOS Activ of abutted cells is 0.200 um, below 0.210 um (Act.b)"], id="Act.b-side"),
    pytest.param({"ptap_bottom": 0.125}, ["ptap1 strip width is 0.355 um, below 0.360 um (guard_width)"], id="guard_width-ptap"),
    pytest.param({"ntap_bottom": 4.135}, ["ntap1 strip width is 0.355 um, below 0.360 um (guard_width)"], id="guard_width-ntap"),
    pytest.param({"guard_enclosure": 0.335}, ["ptap1 strip to NMOS Activ is 0.330 um, below 0.335 um (guard_enclosure)",
                                              "PMOS Activ to the ntap1 strip is 0.330 um, below 0.335 um (guard_enclosure)"],
                 id="guard_enclosure"),
    pytest.param({"tap_contact_pitch": 0.965}, ["tap contact pitch 0.965 um is over tap_pitch (0.96 um)"], id="tap_pitch"),
    pytest.param({"site_height": 5.045}, ["site height 5.045 um is not twelve tracks of 0.42 um"], id="twelve-tracks"),
])
def test_value_just_past_the_limit_is_refused(root, changes, expected):
    assert faults(with_values(root, changes)) == expected


# Each case moves a value with slack onto its limit; the committed NW.c, pSD.i, pSD.d1, NW.e and NW.b already sit there.
@pytest.mark.parametrize("changes", [
    pytest.param({"nmos_top": 1.85, "nwell_bottom": 2.16}, id="NW.d"),
    pytest.param({"ptap_bottom": 0.105}, id="Act.b-ptap"),
    pytest.param({"mos_side": 0.105}, id="Act.b-side"),
    pytest.param({"guard_enclosure": 0.33}, id="guard_enclosure"),
    pytest.param({"tap_contact_pitch": 0.96}, id="tap_pitch"),
])
def test_value_exactly_at_the_limit_loads(root, changes):
    rules = load(with_values(root, changes))
    for name, value in changes.items():
        assert rules[name] == value
