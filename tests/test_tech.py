from pathlib import Path

import pytest

from kimira.tech import RuleError, load_layers, load_rules, snap_up

CASES = Path(__file__).parent / "cases"

# The rules the layout generators rely on, under the KLayout deck's names
# where the deck has the rule (licon.3, ct.1_a, nsdm.1/2, psdm.1/2,
# 791_m1.4, via.1a_a are the deck's names for the documented licon.1,
# ct.1, nsd/psd.2/1, m1.4 and via.1a).
REQUIRED = """
difftap.1 difftap.3 poly.1a poly.2 licon.3 licon.2 li.1 li.3 ct.1_a ct.2
m1.1 m1.2 nwell.1 nwell.2a nsdm.1 nsdm.2 psdm.1 psdm.2 hvtp.1 hvtp.2 hvtp.3
npc.1 npc.2 poly.4 poly.7 poly.8 difftap.8 difftap.9 licon.4 licon.5a
licon.5c licon.8 licon.8a licon.11 licon.14 licon.15 li.5 li.6 ct.4
791_m1.4 m1.5 m1.6 nsd.5a psd.5a m2.1 m2.2 via.1a_a via.2 via.4a via.5a
m2.4 m2.5 m2.6
""".split()


def test_packaged_tables_load():
    rules = load_rules()
    assert len(rules) == len(rules.names()) > 0
    assert rules.value("poly.1a") == pytest.approx(0.15)
    assert rules.value("li.6") == pytest.approx(0.0561)
    layers = load_layers()
    assert layers.layer("li1") == (67, 20)
    assert layers.layer("prBoundary", "boundary") == (235, 4)


@pytest.mark.parametrize("name", REQUIRED)
def test_required_rule_present(name):
    rules = load_rules()
    assert name in rules.names()
    assert rules.value(name) >= 0


def test_absent_rule_names_rule_and_table():
    rules = load_rules()
    with pytest.raises(RuleError, match=r"poly\.99") as err:
        rules.value("poly.99")
    assert "sky130_rules.csv" in str(err.value)


@pytest.mark.parametrize(
    "case, match",
    [
        ("rules_missing_column.csv", r"line 1: header lacks column\(s\) 'kind'"),
        ("rules_garbled_value.csv", r"line 3, column 'value_um': '0\.2l' is not"),
        ("rules_empty_value.csv", r"line 3, column 'value_um': empty"),
        ("rules_negative_value.csv", r"line 2, column 'value_um'.*negative"),
        ("rules_unknown_kind.csv", r"line 2, column 'kind': unknown kind"),
        ("rules_duplicate.csv", r"line 4, column 'name'.*'poly\.1a'.*line 2"),
    ],
)
def test_bad_rule_table_fails(case, match):
    with pytest.raises(RuleError, match=match) as err:
        load_rules(CASES / case)
    assert case in str(err.value)


@pytest.mark.parametrize(
    "case, match",
    [
        ("layers_missing_column.csv", r"line 1: header lacks .*'gds_layer'"),
        ("layers_duplicate.csv", r"line 3, column 'name'.*'li1' purpose 'pin'"),
    ],
)
def test_bad_layer_table_fails(case, match):
    with pytest.raises(RuleError, match=match):
        load_layers(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="no_such_rules.csv"):
        load_rules(tmp_path / "no_such_rules.csv")
    with pytest.raises(RuleError, match="no_such_layers.csv"):
        load_layers(tmp_path / "no_such_layers.csv")


def test_layer_lookup():
    layers = load_layers()
    assert layers.layer("li1", "pin") == (67, 16)
    assert layers.layer("pwell", "label") == (64, 59)
    with pytest.raises(RuleError, match=r"'li1' purpose 'sparkle'"):
        layers.layer("li1", "sparkle")


def test_snap_up():
    assert snap_up(0.17) == 0.17
    assert snap_up(0.171) == 0.175
    assert snap_up(0.0561 ** 0.5) == 0.24
    assert snap_up(0.33, grid=0.01) == 0.33
