"""Path current check tests"""

from pathlib import Path

import pytest

from kimira import sizing
from kimira.study import pathcheck
from kimira.sizing import NFET, PFET
from kimira.spice import read_measures

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def names():
    rows = sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, 1.0)
    return pathcheck.deck(rows, "kimira__mfa_1", 3.34, {"carry": 1.0, "sum": 0.5})[1]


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
    rows = sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, 1.0)
    text, _ = pathcheck.deck(rows, "kimira__mfa_1", 3.34, {"carry": 1.0, "sum": 0.5})
    assert "@" not in text
    assert text.count("Xpcarry_0_CA1_") == 3 and text.count("Xncarry_0_CA1_") == 2
    assert "Xnsum_ref nsum_ref_d vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3" in text
    assert "Xpsum_ref psum_ref_d 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.403 l=0.3" in text


# The fixture against a hand calculation and against the p/n study's own deck
def test_fixture_ratios_by_hand():
    results = {(entry["stage"], entry["kind"]): entry for entry in pathcheck.judge(currents(FIXTURES / "path_ok.txt"),
                                                                                   names())}
    assert results[("carry", NFET)]["ratio"] == pytest.approx(2.081604 / 1.755072, rel=1e-6)
    assert results[("sum", NFET)]["path"] == ("SA1", "SCO")
    assert results[("sum", NFET)]["ratio"] == pytest.approx(1.040802 / 1.360160, rel=1e-6)
    assert results[("sum", PFET)]["path"] == ("SA2", "SB2", "SC2")


def test_reference_current_lies_between_the_pn_study_currents():
    # The p/n study measured the same 0.42/0.15 nfet at |VDS| = 0.9 V and 1.8 V in another deck
    pn = read_measures((FIXTURES / "pn_round_ok.txt").read_text(), ["idsat_n", "idmid_n", "idsat_p", "idmid_p"], "pn")
    values = currents(FIXTURES / "path_ok.txt")
    assert pn["idmid_n"] < values["ncarry_ref"] < pn["idsat_n"]
    reference_pfet = abs(values["pcarry_ref"]) / 3.34
    assert pn["idmid_p"] < reference_pfet < pn["idsat_p"]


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
    values["pcarry_ref"] = 0.0
    with pytest.raises(ValueError, match="carry pfet_01v8_hvt: the reference inverter carries no current"):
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
    assert set(rows) == {"carry_n", "sum_n"}
    results = pathcheck.judge(currents(FIXTURES / "path_ok.txt"), names())
    assert pathcheck.verdict(results, rows) == (["carry_n", "sum_n"], [])


def test_unlisted_miss_fails():
    rows = {"carry_n": "too strong"}
    open_items, problems = pathcheck.verdict(pathcheck.judge(currents(FIXTURES / "path_ok.txt"), names()), rows)
    assert open_items == ["carry_n"]
    assert len(problems) == 1 and "sum nfet_01v8 path SA1-SCO carries 0.765 times" in problems[0]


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
