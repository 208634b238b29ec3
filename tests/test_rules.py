import json

import pytest

from obt import rules
from obt.kit import KitError


def test_fresh_extraction_equals_committed_table():
    assert rules.build() == rules.TABLE.read_text()


def test_table_loads_every_used_rule():
    table = rules.load()
    assert set(rules.USED) <= set(table)
    assert table["Cnt_a"] == 0.16


def test_default_file_wins_over_tech_file(tmp_path):
    # the deck merges tech.merge(default)
    tech = tmp_path / "tech.json"
    default = tmp_path / "default.json"
    tech.write_text(json.dumps({"drc_rules": {"M1_a": 0.20, "M1_b": 0.18}}))
    default.write_text(json.dumps({"drc_rules": {"M1_a": 0.16}}))
    assert rules.extract(tech, default, ["M1_a", "M1_b"]) == {"M1_a": 0.16, "M1_b": 0.18}
    assert rules.extract(default, tech, ["M1_a", "M1_b"]) == {"M1_a": 0.20, "M1_b": 0.18}


def test_missing_file_fails(tmp_path):
    present = tmp_path / "default.json"
    present.write_text(json.dumps({"drc_rules": {"M1_a": 0.16}}))
    with pytest.raises(rules.RuleError, match="missing"):
        rules.extract(tmp_path / "absent.json", present, ["M1_a"])


def test_garbled_json_fails(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"drc_rules": {"M1_a": 0.16}}))
    bad = tmp_path / "bad.json"
    bad.write_text('{"drc_rules": {"M1_a": 0.16,')
    with pytest.raises(rules.RuleError, match="not valid JSON"):
        rules.extract(good, bad, ["M1_a"])


def test_unknown_rule_name_fails():
    tech, default = rules.deck_files()
    with pytest.raises(rules.RuleError, match="M1_zz"):
        rules.extract(tech, default, ["M1_a", "M1_zz"])


def test_non_numeric_rule_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text(json.dumps({"drc_rules": {"M1_a": "0.16"}}))
    with pytest.raises(rules.RuleError, match="not a number"):
        rules.extract(path, path, ["M1_a"])


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        rules.build("nokit")


@pytest.mark.parametrize("key, message", [("generator", "generator"), ("Gat_c", "Gat_c")])
def test_table_missing_an_entry_fails(tmp_path, key, message):
    path = tmp_path / "table.json"
    table = json.loads(rules.TABLE.read_text())
    del table[key]
    path.write_text(json.dumps(table))
    with pytest.raises(rules.RuleError, match=message):
        rules.load(path)
