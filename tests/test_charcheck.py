"""Second simulation and hand calculation of the characteriser's figures"""

import pytest

from kimira import sizing
from kimira.char import check
from kimira.spice import read_measures

TABLE = check.ROOT / "cells" / "kimira__mfa.sizing.csv"


def figures(rise, fall, rise_slew=0.080, fall_slew=0.060):
    return {"rise": rise, "fall": fall, "rise_transition": rise_slew, "fall_transition": fall_slew}


def test_delays_just_inside_the_limit_pass():
    simulated = figures(0.300, 0.400)
    table = figures(0.300 * 1.019, 0.400 * 0.981)
    assert check.compare_delays(table, simulated) == []


def test_delay_just_past_the_limit_fails():
    simulated = figures(0.300, 0.400)
    problems = check.compare_delays(figures(0.300 * 1.021, 0.400), simulated)
    assert len(problems) == 1 and "cell_rise" in problems[0]


def test_slew_just_past_the_limit_fails():
    simulated = figures(0.300, 0.400, rise_slew=0.200)
    assert check.compare_delays(figures(0.300, 0.400, rise_slew=0.2039), simulated) == []
    problems = check.compare_delays(figures(0.300, 0.400, rise_slew=0.2041), simulated)
    assert len(problems) == 1 and "rise_transition" in problems[0]


def test_small_delay_uses_the_floor():
    simulated = figures(0.050, 0.090)
    assert check.compare_delays(figures(0.0519, 0.090), simulated) == []
    assert check.compare_delays(figures(0.0521, 0.090), simulated) != []


def test_swapped_edges_fail():
    simulated = figures(0.300, 0.400)
    problems = check.compare_delays(figures(0.400, 0.300), simulated)
    assert len(problems) == 2


def test_equal_edges_cannot_show_a_swap():
    simulated = figures(0.300, 0.301)
    problems = check.compare_delays(figures(0.300, 0.301), simulated)
    assert any("too close" in problem for problem in problems)


@pytest.mark.parametrize("slow", ["ab", "ba"])
def test_slower_side_state_and_its_slew_are_taken(slow):
    fast = "ba" if slow == "ab" else "ab"
    values = {f"rise_{slow}": 4e-10, f"rise_{fast}": 3e-10, f"fall_{slow}": 5e-10, f"fall_{fast}": 2e-10,
              f"slew_rise_{slow}": 7e-11, f"slew_rise_{fast}": 9e-11,
              f"slew_fall_{slow}": 6e-11, f"slew_fall_{fast}": 8e-11}
    assert check.slowest_delays(values) == pytest.approx(figures(0.4, 0.5, 0.07, 0.06))


def test_instances_follow_the_netlist_port_order():
    lines = check.instances(["COUT", "SUM", "A", "B", "CIN", "VPWR", "VGND", "VPB", "VNB"]).splitlines()
    assert lines[0] == "Xab cout_ab sum_ab high 0 cin vdd 0 vdd 0 kimira__mfa_1"
    assert lines[1] == "Xba cout_ba sum_ba 0 high cin vdd 0 vdd 0 kimira__mfa_1"


def test_instances_with_an_unknown_port_fail():
    with pytest.raises(ValueError, match="do not match"):
        check.instances(["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM", "KAPWR"])


def test_missing_plain_measure_fails():
    text = "rise_ab = 3e-10\nrise_ba = 4e-10\nfall_ab = 5e-10\n"
    with pytest.raises(ValueError, match="fall_ba, slew_rise_ab"):
        read_measures(text, check.MEASURES, "plain delay deck")


def test_hand_capacitance_of_cin():
    rows = sizing.load_table(TABLE)
    # CIN drives 0.65 + 0.46 + 0.63 um of nfet and 2.925 + 1.95 + 2.925 um of pfet, all 0.15 um long
    nfet = 1.74e-6 * (0.15e-6 * 3.9 * 8.854e-12 / 4.148e-9 + 2 * 2.449068e-10)
    pfet = 7.8e-6 * (0.15e-6 * 3.9 * 8.854e-12 / 4.23e-9 + 2 * 5.93202e-11)
    assert check.hand_capacitance(rows, "kimira__mfa_1", "CIN") == pytest.approx((nfet + pfet) * 1e12, rel=1e-3)


def test_hand_capacitance_of_an_unknown_pin_fails():
    with pytest.raises(ValueError, match="no device"):
        check.hand_capacitance(sizing.load_table(TABLE), "kimira__mfa_1", "D")


@pytest.mark.parametrize("share, passes", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_capacitance_limit(share, passes):
    assert (check.compare_capacitance(0.010 * share, 0.010) == []) is passes


PORTS = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]


def test_charge_copies_cover_every_input_and_side_state():
    copies, measures, tags = check.charge_copies(PORTS)
    assert len(tags) == 12
    assert {pin for pin, _ in tags} == {"A", "B", "CIN"}
    assert "X_cin_0v 0 vdd p_cin_0v 0 0 vdd vdd co_cin_0v s_cin_0v kimira__mfa_1" in copies
    assert measures.count("\n") + 1 == 36


def test_charge_copies_with_an_unknown_port_fail():
    with pytest.raises(ValueError, match="do not match"):
        check.charge_copies(PORTS + ["KAPWR"])


def charges(rise, fall, vdd=1.8, pins=("A",)):
    """Meter readings that give each pin the rise and fall capacitance (pF) in all four side states."""
    tags = [(pin, f"{pin.lower()}_{state}") for pin in pins for state in ("00", "0v", "v0", "vv")]
    values = {}
    for _, tag in tags:
        values[f"q0_{tag}"] = 0.0
        values[f"q1_{tag}"] = rise * vdd * 1e-12
        values[f"q2_{tag}"] = (rise - fall) * vdd * 1e-12
    return values, tags


def test_edge_capacitances_from_the_meters():
    values, tags = charges(0.0110, 0.0130)
    found = check.edge_capacitances(values, tags, 1.8)
    assert found[("A", "rise")] == pytest.approx(0.0110)
    assert found[("A", "fall")] == pytest.approx(0.0130)


def test_edge_capacitances_average_the_side_states():
    values, tags = charges(0.0110, 0.0110)
    values["q1_a_00"] = 0.0150 * 1.8e-12
    found = check.edge_capacitances(values, tags, 1.8)
    assert found[("A", "rise")] == pytest.approx(0.0120)


def test_a_meter_that_runs_backwards_fails():
    values, tags = charges(-0.0110, 0.0110)
    with pytest.raises(ValueError, match="not a positive one"):
        check.edge_capacitances(values, tags, 1.8)


@pytest.mark.parametrize("share, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_edge_capacitance_limit(share, passes):
    simulated = {("CIN", "rise"): 0.0110, ("CIN", "fall"): 0.0120}
    table = {("CIN", "rise"): 0.0110 * share, ("CIN", "fall"): 0.0120}
    problems = check.compare_edge_capacitances(table, simulated, "ss")
    assert (problems == []) == passes
    if not passes:
        assert "rise_capacitance of CIN at ss" in problems[0]


def test_swapped_rise_and_fall_capacitance_fail():
    simulated = {("B", "rise"): 0.0150, ("B", "fall"): 0.0170}
    table = {("B", "rise"): 0.0170, ("B", "fall"): 0.0150}
    assert len(check.compare_edge_capacitances(table, simulated, "tt")) == 2


def test_missing_liberty_capacitance_fails():
    with pytest.raises(ValueError, match="no fall_capacitance for A"):
        check.compare_edge_capacitances({("A", "rise"): 0.011}, {("A", "rise"): 0.011, ("A", "fall"): 0.011}, "tt")


def test_garbled_meter_reading_fails():
    values, tags = charges(0.0110, 0.0130)
    text = "\n".join(f"{name} = {value:e}" for name, value in values.items()).replace("q1_a_vv = ", "q1_a_vv = x")
    with pytest.raises(ValueError, match="garbled"):
        read_measures(text, check.charge_names(tags), "plain charge deck")


def test_ss_liberty_before_the_meters_fails():
    # CIN and B of kimira__mfa_1 in the ss Liberty of commit 10043fd, against the charge deck at that commit
    table = {("CIN", "rise"): 0.008692109, ("CIN", "fall"): 0.01380433,
             ("B", "rise"): 0.01673348, ("B", "fall"): 0.01380563}
    simulated = {("CIN", "rise"): 0.01116, ("CIN", "fall"): 0.01125,
                 ("B", "rise"): 0.01676, ("B", "fall"): 0.01673}
    problems = check.compare_edge_capacitances(table, simulated, "ss")
    assert len(problems) == 3 and not any("rise_capacitance of B" in problem for problem in problems)
