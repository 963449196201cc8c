import os
import re
import shutil
from pathlib import Path

import pytest
import yaml

from fidra.rules import HEADER, KIT_FILE, KITS, OWN_FILE, ROOT, RulesError, kit_table, load, main

KIT = "ihp-sg13g2"
CASES = Path(__file__).resolve().parent / "cases" / "rules"


@pytest.fixture
def root(tmp_path):
    (tmp_path / "rules").mkdir()
    shutil.copy(ROOT / KIT_FILE, tmp_path / KIT_FILE)
    shutil.copy(ROOT / OWN_FILE, tmp_path / OWN_FILE)
    return tmp_path


def installed_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's rule table can't be read"
    assert (Path(pdk_root) / KITS[KIT]).is_file(), f"{KIT} is not installed under {pdk_root}"
    return pdk_root


def fake_kit(tmp_path, case):
    source = tmp_path / KITS[KIT]
    source.parent.mkdir(parents=True)
    shutil.copy(CASES / case, source)
    return tmp_path


def own_data():
    return yaml.safe_load((ROOT / OWN_FILE).read_text())


def write_own(root, data):
    (root / OWN_FILE).write_text(yaml.safe_dump(data, sort_keys=False))


def kit_data(root):
    return yaml.safe_load((root / KIT_FILE).read_text())


def write_kit(root, data):
    (root / KIT_FILE).write_text(yaml.safe_dump(data, sort_keys=False))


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
    assert header == f"{root / OWN_FILE} breaks the hardening rules:"
    return [line.strip() for line in lines]


# KIT RULE TABLE

def test_unknown_kit_is_refused_by_kit_table(tmp_path):
    with pytest.raises(RulesError, match="unknown kit 'nokit'"):
        kit_table("nokit", tmp_path)


def test_main_returns_1_for_an_unknown_kit(tmp_path):
    assert main(["--kit", "nokit", "--out", str(tmp_path / "nokit.yaml")]) == 1
    assert not (tmp_path / "nokit.yaml").exists()


@pytest.mark.parametrize("pdk_root", [None, ""])
def test_missing_pdk_root_is_refused(pdk_root):
    with pytest.raises(RulesError, match="PDK_ROOT is not set"):
        kit_table(KIT, pdk_root)


def test_main_returns_1_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--out", str(tmp_path / "sg13g2.yaml")]) == 1
    assert not (tmp_path / "sg13g2.yaml").exists()


def test_pdk_root_without_the_kit_table_is_refused(tmp_path):
    with pytest.raises(RulesError, match=re.escape(f"the kit's rule table {tmp_path / KITS[KIT]} is missing")):
        kit_table(KIT, tmp_path)


@pytest.mark.parametrize("case", ["garbled.json", "no_drc_rules.json", "list.json", "rule_list.json"])
def test_unreadable_kit_table_is_refused(tmp_path, case):
    with pytest.raises(RulesError, match="can't read the kit's rule table"):
        kit_table(KIT, fake_kit(tmp_path, case))


def test_kit_table_without_numeric_rules_is_refused(tmp_path):
    with pytest.raises(RulesError, match="holds no numeric rule"):
        kit_table(KIT, fake_kit(tmp_path, "no_numeric_rules.json"))


def test_kit_table_keeps_only_numeric_rules(tmp_path):
    assert kit_table(KIT, fake_kit(tmp_path, "mixed.json")) == {"NW_a": 0.62, "Cnt_a": 0.16, "Act_b": 0.21, "grid": 0.005}


def test_main_writes_the_table_to_out(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, "mixed.json")))
    target = tmp_path / "kit.yaml"
    assert main(["--out", str(target)]) == 0
    text = target.read_text()
    assert text.startswith(HEADER)
    assert yaml.safe_load(text) == {"kit": KIT, "unit": "um",
                                    "rules": {"NW_a": 0.62, "Cnt_a": 0.16, "Act_b": 0.21, "grid": 0.005}}


def test_installed_kit_table_is_written_and_loads(tmp_path, monkeypatch):
    pdk_root = installed_kit()
    monkeypatch.setenv("PDK_ROOT", pdk_root)
    (tmp_path / "rules").mkdir()
    shutil.copy(ROOT / OWN_FILE, tmp_path / OWN_FILE)
    assert main(["--out", str(tmp_path / KIT_FILE)]) == 0
    rules = load(tmp_path)
    assert rules.kit == kit_table(KIT, pdk_root)
    assert rules["guard_width"] == 0.36


# LOADING

def test_committed_rules_load():
    rules = load()
    assert rules["site_height"] == 5.04
    assert rules["guard_width"] == 0.36
    assert rules["NW_b"] == 0.62


def test_unknown_name_is_a_key_error(root):
    with pytest.raises(KeyError, match="no rule or template value named NW_z"):
        load(root)["NW_z"]


def test_unknown_kit_is_refused_by_load(root):
    with pytest.raises(RulesError, match="unknown kit 'nokit'"):
        load(root, "nokit")


@pytest.mark.parametrize("name", [KIT_FILE, OWN_FILE])
def test_missing_rules_file_is_named(root, name):
    (root / name).unlink()
    with pytest.raises(RulesError, match=re.escape(f"{root / name} is missing")):
        load(root)


@pytest.mark.parametrize("name", [KIT_FILE, OWN_FILE])
def test_garbled_rules_file_is_named(root, name):
    shutil.copy(CASES / "garbled.yaml", root / name)
    with pytest.raises(RulesError, match=re.escape(f"can't read {root / name}")):
        load(root)


@pytest.mark.parametrize("name", [KIT_FILE, OWN_FILE])
@pytest.mark.parametrize("text", ["", "- 0.48\n- 5.04\n"], ids=["empty", "list"])
def test_rules_file_without_a_mapping_is_refused(root, name, text):
    (root / name).write_text(text)
    with pytest.raises(RulesError, match=re.escape(f"{root / name} holds no mapping")):
        load(root)


def test_kit_table_of_another_kit_is_refused(root):
    data = kit_data(root)
    data["kit"] = "nokit"
    write_kit(root, data)
    with pytest.raises(RulesError, match=f"is for kit 'nokit', not '{KIT}'"):
        load(root)


@pytest.mark.parametrize("rules", [None, {}, [0.62]], ids=["absent", "empty", "list"])
def test_kit_table_without_rules_is_refused(root, rules):
    data = kit_data(root)
    data["rules"] = rules
    write_kit(root, data)
    with pytest.raises(RulesError, match=re.escape(f"{root / KIT_FILE} has no rules")):
        load(root)


@pytest.mark.parametrize("value", ["0.62", True, None])
def test_kit_rule_that_is_not_a_number_is_refused(root, value):
    data = kit_data(root)
    data["rules"]["NW_b"] = value
    write_kit(root, data)
    with pytest.raises(RulesError, match=re.escape(f"{root / KIT_FILE}: rules.NW_b is not a number")):
        load(root)


@pytest.mark.parametrize("section", ["template", "hardening"])
@pytest.mark.parametrize("content", [None, {}], ids=["absent", "empty"])
def test_missing_section_is_refused(root, section, content):
    data = own_data()
    data[section] = content
    write_own(root, data)
    with pytest.raises(RulesError, match=f"has no section '{section}'"):
        load(root)


@pytest.mark.parametrize("section, name", [("template", "site_width"), ("hardening", "guard_width")])
@pytest.mark.parametrize("value", ["wide", "0.36", True, None], ids=["word", "quoted", "bool", "null"])
def test_value_that_is_not_a_number_is_refused(root, section, name, value):
    data = own_data()
    data[section][name]["value"] = value
    write_own(root, data)
    with pytest.raises(RulesError, match=f"{section}.{name} has no numeric value"):
        load(root)


def test_entry_without_a_value_is_refused(root):
    data = own_data()
    data["template"]["mos_side"] = 0.11
    write_own(root, data)
    with pytest.raises(RulesError, match="template.mos_side has no numeric value"):
        load(root)


@pytest.mark.parametrize("section, name", [("template", "nwell_top"), ("hardening", "tap_pitch")])
@pytest.mark.parametrize("set_by", [None, "", 0.96], ids=["absent", "empty", "number"])
def test_entry_without_set_by_is_refused(root, section, name, set_by):
    data = own_data()
    if set_by is None:
        del data[section][name]["set_by"]
    else:
        data[section][name]["set_by"] = set_by
    write_own(root, data)
    with pytest.raises(RulesError, match=f"{section}.{name} names no rule that sets it"):
        load(root)


@pytest.mark.parametrize("section, name", [("template", "ptap_top"), ("template", "tap_contact_pitch"),
                                           ("hardening", "guard_enclosure"), ("hardening", "node_spacing"), ("hardening", "tau_min")])
def test_section_lacking_a_value_is_refused(root, section, name):
    data = own_data()
    del data[section][name]
    write_own(root, data)
    with pytest.raises(RulesError, match=re.escape(f"{root / OWN_FILE}: the {section} section lacks {name}")):
        load(root)


# HARDENING RULES

# Each case sits on its limit or 0.005 um inside it; the committed strips already sit on guard_width.
@pytest.mark.parametrize("changes", [
    pytest.param({"ntap_top": 4.495}, id="guard_width-ptap-on-limit-ntap-wider"),
    pytest.param({"ptap_bottom": 0.115}, id="guard_width-ntap-on-limit-ptap-wider"),
    pytest.param({"guard_width": 0.355}, id="guard_width-both-inside"),
    pytest.param({"nmos_bottom": 0.79}, id="guard_enclosure-ptap-on-limit"),
    pytest.param({"ptap_bottom": 0.14, "ptap_top": 0.5}, id="guard_enclosure-ptap-strip-raised-to-limit"),
    pytest.param({"pmos_top": 3.82}, id="guard_enclosure-ntap-on-limit"),
    pytest.param({"ntap_bottom": 4.11, "ntap_top": 4.47}, id="guard_enclosure-ntap-strip-lowered-to-limit"),
    pytest.param({"guard_enclosure": 0.33}, id="guard_enclosure-both-on-limit"),
    pytest.param({"tap_contact_pitch": 0.96}, id="tap_pitch-pitch-on-limit"),
    pytest.param({"tap_contact_pitch": 0.955}, id="tap_pitch-pitch-inside"),
    pytest.param({"tap_pitch": 0.48}, id="tap_pitch-limit-on-pitch"),
    pytest.param({"node_spacing": 0.005}, id="node_spacing-least-positive"),
])
def test_value_on_or_inside_the_limit_loads(root, changes):
    rules = load(with_values(root, changes))
    for name, value in changes.items():
        assert rules[name] == value


@pytest.mark.parametrize("changes, expected", [
    pytest.param({"ptap_bottom": 0.125, "ntap_top": 4.495},
                 ["ptap1 strip is 0.355 um wide, below guard_width (0.360 um)"], id="guard_width-ptap-narrower"),
    pytest.param({"ptap_top": 0.475}, ["ptap1 strip is 0.355 um wide, below guard_width (0.360 um)"], id="guard_width-ptap-top"),
    pytest.param({"ntap_bottom": 4.135, "ptap_bottom": 0.115},
                 ["ntap1 strip is 0.355 um wide, below guard_width (0.360 um)"], id="guard_width-ntap-narrower"),
    pytest.param({"ntap_top": 4.485}, ["ntap1 strip is 0.355 um wide, below guard_width (0.360 um)"], id="guard_width-ntap-top"),
    pytest.param({"guard_width": 0.365}, ["ptap1 strip is 0.360 um wide, below guard_width (0.365 um)",
                                          "ntap1 strip is 0.360 um wide, below guard_width (0.365 um)"], id="guard_width-both"),
    pytest.param({"nmos_bottom": 0.785}, ["ptap1 strip is 0.305 um from the NMOS Activ, below guard_enclosure (0.310 um)"],
                 id="guard_enclosure-ptap-nearer"),
    pytest.param({"ptap_bottom": 0.145, "ptap_top": 0.505},
                 ["ptap1 strip is 0.305 um from the NMOS Activ, below guard_enclosure (0.310 um)"], id="guard_enclosure-ptap-strip-raised"),
    pytest.param({"pmos_top": 3.825}, ["ntap1 strip is 0.305 um from the PMOS Activ, below guard_enclosure (0.310 um)"],
                 id="guard_enclosure-ntap-nearer"),
    pytest.param({"ntap_bottom": 4.105, "ntap_top": 4.465},
                 ["ntap1 strip is 0.305 um from the PMOS Activ, below guard_enclosure (0.310 um)"], id="guard_enclosure-ntap-strip-lowered"),
    pytest.param({"guard_enclosure": 0.335}, ["ptap1 strip is 0.330 um from the NMOS Activ, below guard_enclosure (0.335 um)",
                                              "ntap1 strip is 0.330 um from the PMOS Activ, below guard_enclosure (0.335 um)"],
                 id="guard_enclosure-both"),
    pytest.param({"tap_contact_pitch": 0.965}, ["tap contact pitch is 0.965 um, over tap_pitch (0.960 um)"], id="tap_pitch-pitch"),
    pytest.param({"tap_pitch": 0.475}, ["tap contact pitch is 0.480 um, over tap_pitch (0.475 um)"], id="tap_pitch-limit"),
    pytest.param({"node_spacing": 0}, ["node_spacing is 0.000 um, not a positive distance"], id="node_spacing-zero"),
    pytest.param({"node_spacing": -2.0}, ["node_spacing is -2.000 um, not a positive distance"], id="node_spacing-negative"),
    pytest.param({"ptap_top": 0.475, "pmos_top": 3.825, "tap_contact_pitch": 0.965, "node_spacing": 0},
                 ["ptap1 strip is 0.355 um wide, below guard_width (0.360 um)",
                  "ntap1 strip is 0.305 um from the PMOS Activ, below guard_enclosure (0.310 um)",
                  "tap contact pitch is 0.965 um, over tap_pitch (0.960 um)",
                  "node_spacing is 0.000 um, not a positive distance"], id="every-check"),
])
def test_value_just_past_the_limit_is_refused(root, changes, expected):
    assert faults(with_values(root, changes)) == expected
