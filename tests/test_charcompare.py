"""Comparison tables of the mirror adders against the kit's"""

from pathlib import Path

import pytest
from liberty.parser import select_cell

from kimira.char import compare, liberty

CASES = Path(__file__).parent / "cases"


def library(name):
    return liberty.read(CASES / name)


def test_worst_of_the_senses_is_taken_point_by_point():
    ours = select_cell(library("compare_small.lib"), "kimira__mfa_1")
    # The positive arc is slower at (0, 0), the negative one at (0, 1)
    _, grid = compare.worst_table(ours, "SUM", "A", "cell_rise")
    assert grid == [[0.5, 0.6], [0.1, 0.1]]


def test_figures_and_ratios():
    small = library("compare_small.lib")
    figures, rows = compare.compare(small, small, "kimira__mfa_1", "sky130_fd_sc_hd__fa_1", slew_row=1)
    assert figures["area"] == (50.0, 20.0)
    assert figures["cap_CIN"] == pytest.approx((11.0, 4.5))
    mean, least, greatest = figures["cell_rise_CIN_COUT_ratio"]
    assert (least, greatest) == pytest.approx((0.5, 1.0))
    assert mean == pytest.approx((0.5 + 1.0 + 1.0 + 0.5) / 4)
    assert figures["energy_CIN_COUT"] == pytest.approx((0.06 * 1000, 0.006 * 1000))
    assert set(rows) == set(compare.DELAYS + compare.SLEWS)


def test_entry_just_inside_the_grid_is_read():
    ours = select_cell(library("compare_small.lib"), "kimira__mfa_1")
    assert compare.energy(ours, "SUM", "A", 1, 1) == pytest.approx(0.08)


@pytest.mark.parametrize("point", [(2, 1), (1, 2)])
def test_entry_just_past_the_grid_fails(point):
    ours = select_cell(library("compare_small.lib"), "kimira__mfa_1")
    with pytest.raises(ValueError, match="lies past"):
        compare.energy(ours, "SUM", "A", *point)


def test_energy_is_rise_plus_fall():
    ours = select_cell(library("compare_small.lib"), "kimira__mfa_1")
    assert compare.energy(ours, "COUT", "CIN", 1, 1) == pytest.approx(0.08)


def test_other_index_fails():
    small = library("compare_small.lib")
    other = library("compare_other_index.lib")
    with pytest.raises(ValueError, match="index differs"):
        compare.compare(small, other, "kimira__mfa_1", "sky130_fd_sc_hd__fa_1")


def test_missing_arc_fails():
    ours = select_cell(library("compare_small.lib"), "kimira__mfa_1")
    with pytest.raises(ValueError, match="no arc from D"):
        compare.worst_table(ours, "SUM", "D", "cell_rise")
