"""Path current check tests"""

from pathlib import Path

import pytest

from kimira import sizing
from kimira.study import pathcheck
from kimira.sizing import NFET, PFET
from kimira.study import widths as stack_widths
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


STRENGTHS = {"carry": 1.0, "sum": 0.4}


def drawn_rows():
    widths = stack_widths.load_table(stack_widths.TABLE)
    return sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, 1.0, 0.4, widths)


def names():
    return pathcheck.deck(drawn_rows(), "kimira__mfa_1", 3.34, STRENGTHS)[1]


def currents(path):
    return read_measures(path.read_text(), list(names().values()), "path check")


def judged(ratio, stage="sum", kind=NFET):
    """Results with every path at its reference, except one at the given ratio."""
    values = {name: 100e-6 for name in names().values()}
    for (s, k, path), name in names().items():
        if (s, k) == (stage, kind) and path != "reference":
            values[name] = ratio * 100e-6
    return pathcheck.judge(values, names())


# Paths of each stage
def test_paths():
    assert pathcheck.paths("carry") == [("CA1", "CB1"), ("CA2", "CC"), ("CB2", "CC")]
    assert pathcheck.paths("sum") == [("SA1", "SCO"), ("SB1", "SCO"), ("SC1", "SCO"), ("SA2", "SB2", "SC2")]


def test_deck_draws_each_finger():
    text, _ = pathcheck.deck(drawn_rows(), "kimira__mfa_1", 3.34, STRENGTHS)
    assert "@" not in text
    assert text.count("Xpcarry_0_CA1_") == 3 and text.count("Xncarry_0_CA1_") == 1
    assert "Xnsum_ref nsum_ref_d vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.375" in text
    assert "psum_ref" not in text and "pcarry_ref" not in text


# The fixture against a hand calculation and against the p/n study's own deck
def test_fixture_ratios_by_hand():
    results = {(entry["stage"], entry["kind"]): entry for entry in pathcheck.judge(currents(FIXTURES / "path_ok.txt"),
                                                                                   names())}
    assert results[("carry", NFET)]["ratio"] == pytest.approx(1.682896 / 1.755072, rel=1e-6)
    assert results[("carry", PFET)]["ratio"] == pytest.approx(1.746079 / 1.755072, rel=1e-6)
    assert results[("sum", NFET)]["path"] == ("SA2", "SB2", "SC2")
    assert results[("sum", PFET)]["ratio"] == pytest.approx(1.141747 / 1.145239, rel=1e-6)
    assert all(entry["passed"] for entry in results.values())


def test_reference_current_lies_between_the_pn_study_currents():
    # The p/n study measured the same 0.42/0.15 nfet at |VDS| = 0.9 V and 1.8 V in another deck
    pn = read_measures((FIXTURES / "pn_round_ok.txt").read_text(), ["idsat_n", "idmid_n"], "pn")
    assert pn["idmid_n"] < currents(FIXTURES / "path_ok.txt")["ncarry_ref"] < pn["idsat_n"]


# A pull-up that matches a pfet reference still misses the nfet's current (review row M5)
def test_pull_up_matching_its_pfet_reference_fails():
    # This run had pull-ups sized to a 1.403/0.30 pfet reference (85.3 uA), and the sum
    # stage's nfet reference of 0.42/0.30 carries 136.0 uA
    values = currents(FIXTURES / "path_pfet_reference.txt")
    assert abs(read_measures((FIXTURES / "path_pfet_reference.txt").read_text(), ["psum_ref"], "old")["psum_ref"]) == \
        pytest.approx(85.2847e-6)
    entry = next(entry for entry in pathcheck.judge(values, names()) if (entry["stage"], entry["kind"]) == ("sum", PFET))
    assert entry["ratio"] == pytest.approx(0.8269742 / 1.360160, rel=1e-6)
    assert not entry["passed"]


# The weakest path is the worst, in either order
@pytest.mark.parametrize("first, second", [(90e-6, 120e-6), (120e-6, 90e-6)])
def test_worst_is_the_weakest(first, second):
    values = {name: 100e-6 for name in names().values()}
    values["nsum_0"], values["nsum_3"] = first, second
    for name in ("nsum_1", "nsum_2"):
        values[name] = 130e-6
    entry = next(entry for entry in pathcheck.judge(values, names()) if (entry["stage"], entry["kind"]) == ("sum", NFET))
    assert entry["current"] == pytest.approx(90e-6)
    assert entry["path"] == (("SA1", "SCO") if first < second else ("SA2", "SB2", "SC2"))


# Limit of 10% on each side
@pytest.mark.parametrize("ratio, passed", [(0.91, True), (1.09, True), (0.89, False), (1.11, False)])
def test_limit(ratio, passed):
    entry = next(entry for entry in judged(ratio) if (entry["stage"], entry["kind"]) == ("sum", NFET))
    assert entry["passed"] is passed


def test_dead_reference_fails():
    values = {name: 100e-6 for name in names().values()}
    values["ncarry_ref"] = 0.0
    with pytest.raises(ValueError, match="carry nfet_01v8: the reference inverter carries no current"):
        pathcheck.judge(values, names())


# Measurements
def test_missing_measure_fails():
    with pytest.raises(ValueError, match="missing measurement nsum_2"):
        currents(CASES / "path_missing.txt")


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match="measurement pcarry_1 is garbled"):
        currents(CASES / "path_garbled.txt")


# Open rows of the pending list
def test_listed_misses_are_open():
    rows = pathcheck.listed(CASES / "pending_paths.txt")
    assert set(rows) == {"carry_n", "sum_n", "sum_p"}
    results = pathcheck.judge(currents(FIXTURES / "path_pfet_reference.txt"), names())
    assert pathcheck.verdict(results, rows) == (["carry_n", "sum_n", "sum_p"], [])


def test_unlisted_miss_fails():
    rows = {"carry_n": "too strong", "sum_p": "too weak"}
    results = pathcheck.judge(currents(FIXTURES / "path_pfet_reference.txt"), names())
    open_items, problems = pathcheck.verdict(results, rows)
    assert open_items == ["carry_n", "sum_p"]
    assert len(problems) == 1 and "sum nfet_01v8 path SA1-SCO carries 0.765 times" in problems[0]


def test_drawn_cell_has_no_open_row():
    results = pathcheck.judge(currents(FIXTURES / "path_ok.txt"), names())
    assert pathcheck.verdict(results, {}) == ([], [])


def test_stale_row_fails():
    open_items, problems = pathcheck.verdict(judged(1.0), {"sum_p": "old reason"})
    assert open_items == []
    assert problems == ["sizing:path:sum_p passes now, so its row must leave signoff/pending"]


def test_unknown_row_fails():
    _, problems = pathcheck.verdict(judged(1.0), {"nokit_n": "no such item"})
    assert problems == ["signoff/pending lists sizing:path:nokit_n, which is no item of this check"]


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="pending list"):
        pathcheck.listed(tmp_path / "pending")
