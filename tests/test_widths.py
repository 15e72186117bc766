"""Stack width search tests"""

from pathlib import Path

import pytest

from kimira.sizing import NFET, PFET
from kimira.study import widths
from kimira.study.widths import Bisection, Choice, Stack

CASES = Path(__file__).parent / "cases"
CARRY_N = Stack("carry", 1.25, NFET, 2)


def model(per_um=100e-6, finger_loss=0.09):
    """Fake path current: linear in width, each finger past the first losing a share."""
    asked = []

    def measure(requests):
        asked.extend(requests.values())
        return {key: per_um * fingers * finger_um * (1 - finger_loss * (fingers - 1))
                for key, (_, fingers, finger_um) in requests.items()}

    return measure, asked


# Bisection on the 5 nm grid
def test_bisection_finds_the_closest_grid_width():
    measure, asked = model()
    choice = widths.search([CARRY_N], {("carry", 1.25): 50e-6}, measure, max_fingers=1)[0]
    assert choice.fingers == 1 and choice.finger_um == pytest.approx(0.5)
    assert len(asked) <= 2 + widths.ROUNDS


def test_search_never_asks_below_the_model_floor():
    measure, asked = model()
    widths.search([CARRY_N, Stack("sum", 0.4, PFET, 3)], {("carry", 1.25): 10e-6, ("sum", 0.4): 400e-6}, measure)
    assert asked and min(finger_um for _, _, finger_um in asked) >= 0.42 - 1e-12


def test_target_below_the_floor_holds_the_floor():
    measure, _ = model()
    choice = widths.search([CARRY_N], {("carry", 1.25): 30e-6}, measure, max_fingers=1)[0]
    assert choice.finger_um == pytest.approx(0.42) and choice.floor
    assert not choice.admitted


# Finger count chosen by current, not by width (review row M2)
def test_two_fingers_are_judged_by_current():
    # By width 2 x 0.42 um would be 4% strong for a target of 0.807 um, but two
    # fingers carry 9% less, so the current asks for wider fingers
    measure, _ = model()
    target = 100e-6 * 0.807
    choice = widths.search([CARRY_N], {("carry", 1.25): target}, measure, max_fingers=3)[0]
    assert choice.fingers == 2
    assert choice.finger_um == pytest.approx(0.445)
    assert abs(choice.ratio - 1) < 0.01


def test_strength_out_of_reach_is_refused():
    measure, _ = model()
    choice = widths.search([CARRY_N], {("carry", 1.25): 1e-3}, measure, max_fingers=2)[0]
    assert not choice.admitted
    assert not widths.admitted([choice], "carry", 1.25)


# Finger counts within the tie: fewest fingers, in either order
def option(fingers, ratio):
    return Choice(CARRY_N, fingers, 0.5, ratio * 100e-6, 100e-6, False)


@pytest.mark.parametrize("order", [0, 1])
def test_tie_goes_to_fewer_fingers(order):
    options = [option(3, 0.995), option(5, 1.003)]
    assert widths.pick(options if order else options[::-1]).fingers == 3


@pytest.mark.parametrize("order", [0, 1])
def test_clear_winner_beats_fewer_fingers(order):
    options = [option(1, 0.959), option(2, 1.001)]
    assert widths.pick(options if order else options[::-1]).fingers == 2


def test_limit_just_inside_and_past():
    assert option(1, 1.0999).admitted and option(1, 0.9001).admitted
    assert not option(1, 1.1001).admitted and not option(1, 0.8999).admitted


# Measures that are missing or wrong
def test_missing_current_fails():
    with pytest.raises(ValueError, match="no current for the carry nfet_01v8 2-stack at 1 fingers"):
        widths.search([CARRY_N], {("carry", 1.25): 50e-6}, lambda requests: {}, max_fingers=1)


def test_current_that_falls_with_width_fails():
    bisection = Bisection(50e-6, 84, 130)
    bisection.record(84, 60e-6)
    with pytest.raises(ValueError, match="current falls"):
        bisection.record(130, 40e-6)


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan")])
def test_dead_or_garbled_current_fails(value):
    with pytest.raises(ValueError, match="carries"):
        Bisection(50e-6, 84, 130).record(84, value)


def test_unfinished_bisection_fails():
    with pytest.raises(ValueError, match="has not finished"):
        Bisection(50e-6, 84, 130).answer()


# The committed table
def test_committed_table_gives_the_drawn_point():
    table = widths.load_table()
    rows = widths.stage_rows(table, "carry", 1.0)
    assert (rows[(NFET, 2)]["fingers"], rows[(NFET, 2)]["finger_um"]) == (1, 0.65)
    assert (rows[(PFET, 2)]["fingers"], rows[(PFET, 2)]["finger_um"]) == (3, 0.975)
    assert widths.lowest_sum_strength(table) == pytest.approx(0.4)


def test_sum_strength_at_the_floor_is_not_the_lowest():
    table = widths.load_table()
    assert table[("sum", 0.35, NFET, 2)]["floor"] and table[("sum", 0.35, NFET, 2)]["admitted"]
    assert widths.lowest_sum_strength(table) > 0.35


def test_scan_that_does_not_reach_the_floor_fails():
    table = {key: row for key, row in widths.load_table().items() if not (key[0] == "sum" and key[1] < 0.4)}
    with pytest.raises(ValueError, match="does not show the floor"):
        widths.lowest_sum_strength(table)


@pytest.mark.parametrize("case, words", [
    ("widths_garbled.csv", "'0.6x5' is not a number"),
    ("widths_duplicate.csv", "a second row"),
    ("widths_flag.csv", "neither yes nor no"),
    ("widths_narrow.csv", "outside the drawable range"),
])
def test_bad_table_fails(case, words):
    with pytest.raises(ValueError, match=words):
        widths.load_table(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        widths.load_table(tmp_path / "absent.csv")
