"""Header switch width choice tests"""

import pytest

from kimira.study import switchsize
from kimira.study.switchsize import choose_fingers


# Fewest fingers within the limit
def test_fewest_passing_fingers():
    print("choosing among 7, 9 and 11 fingers at 4.5%")
    assert choose_fingers({7: 5.49, 9: 4.39, 11: 3.6}, 4.5) == 9


@pytest.mark.parametrize("droops", [
    {15: 2.74, 19: 2.19, 21: 2.0},
    {21: 2.0, 19: 2.19, 15: 2.74},
])
def test_order_of_the_droops_does_not_matter(droops):
    print(f"choosing from {list(droops)} at 2.25%")
    assert choose_fingers(droops, 2.25) == 19


def test_droop_on_the_limit_passes():
    assert choose_fingers({8: 4.51, 9: 4.5}, 4.5) == 9


def test_only_passing_counts_are_chosen():
    # A smaller count that fails is passed over for a larger one that meets the limit
    assert choose_fingers({9: 4.6, 10: 4.4, 12: 4.7}, 4.5) == 10


# Nothing to choose
def test_no_count_within_the_limit_fails():
    with pytest.raises(ValueError, match=r"no finger count meets the droop limit of 2.25%: the least droop is "
                                         r"2.300% at 19 fingers"):
        choose_fingers({15: 2.74, 19: 2.3}, 2.25)


def test_empty_table_fails():
    with pytest.raises(ValueError, match="no finger counts"):
        choose_fingers({}, 4.5)


@pytest.mark.parametrize("droops, message", [
    ({9: float("nan")}, "is not a number"),
    ({9: -0.1}, "is not a number of at least 0"),
    ({9.0: 4.0}, "is not a positive whole number"),
    ({0: 4.0}, "is not a positive whole number"),
])
def test_bad_entries_fail(droops, message):
    with pytest.raises(ValueError, match=message):
        choose_fingers(droops, 4.5)


@pytest.mark.parametrize("limit", [0, -1, float("inf"), "4.5"])
def test_bad_limit_fails(limit):
    with pytest.raises(ValueError, match="is not a positive number"):
        choose_fingers({9: 4.0}, limit)


# Worse corner, pairing and limits of the study
def rows(*entries):
    return [{"switch": switch, "fingers": count, "corner": corner, "droop_pct": droop}
            for switch, count, corner, droop in entries]


@pytest.mark.parametrize("order", [1, -1])
def test_worse_corner_is_taken_in_either_order(order):
    entries = [(1, 9, "tt", 4.2), (1, 9, "ss", 3.6), (1, 8, "tt", 4.6), (1, 8, "ss", 4.7)][::order]
    droops, corners = switchsize.worst_droops(rows(*entries), 1)
    assert droops == {9: 4.2, 8: 4.7}
    assert corners == {9: "tt", 8: "ss"}
    assert switchsize.choose_fingers(droops, 4.5) == 9


def test_other_switch_is_ignored_and_none_measured_fails():
    with pytest.raises(ValueError, match="no droop was measured for kimira__hdr_2"):
        switchsize.worst_droops(rows((1, 9, "tt", 4.2)), 2)


def test_pairs_repeat_the_last_count():
    assert switchsize.pairs([8, 9, 10], [17, 18, 19, 20]) == [(8, 17), (9, 18), (10, 19), (10, 20)]
    assert switchsize.pairs([9], [19]) == [(9, 19)]
    with pytest.raises(ValueError):
        switchsize.pairs([], [19])


def test_study_limits_take_the_margin():
    limits = switchsize.study_limits()
    assert limits[1] == pytest.approx(4.5)
    assert limits[2] == pytest.approx(2.25)


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "switch_droop_hdr1"\nfigure = "switch.droop_hdr1_pct"\nmax = 5\n')
    with pytest.raises(ValueError, match="switch_droop_hdr2"):
        switchsize.study_limits(path)


def test_committed_sweep_chose_the_committed_fingers():
    from kimira.sizing import load_table
    from kimira.table import read_rows
    chosen = {record["cell"]: int(record["fingers"])
              for _, record in read_rows(switchsize.ROOT / "doc" / "switch_sweep.csv", switchsize.SWEEP_COLUMNS,
                                         "switch sweep") if record["chosen"] == "yes"}
    table = {row["cell"]: row["fingers"] for row in load_table(switchsize.ROOT / "cells" / "kimira__hdr.devices.csv")}
    assert chosen == table
