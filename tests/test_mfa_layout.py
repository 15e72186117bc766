"""Adder layout generator"""

import klayout.db as db
import pytest

from kimira.cells.mfa import Template, landing_blocked
from kimira.tech import load_rules, load_template


@pytest.fixture(scope="module")
def template():
    return Template(load_rules(), load_template())


def met1_box(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def test_template_numbers(template):
    assert template.pitch == pytest.approx(0.43)
    assert template.x0 == pytest.approx(0.28)
    assert template.met1_rows == [3, 5, 7, 9, 11, 13]
    assert template.stub == {"n": (2, 3), "p": (13, 14)}


@pytest.mark.parametrize("gap, blocked", [(0.14, False), (0.135, True)])
def test_landing_beside_met1(template, gap, blocked):
    # Landing pad is 0.29 wide; put met1 to its right at the given gap
    edge = 1.0 + 0.145 + gap
    assert landing_blocked(met1_box(edge, 0.9, edge + 0.2, 1.1), template, 1.0, 1.0) is blocked


@pytest.mark.parametrize("gap, blocked", [(0.14, False), (0.135, True)])
def test_landing_below_met1(template, gap, blocked):
    edge = 1.0 + 0.115 + gap
    assert landing_blocked(met1_box(0.8, edge, 1.2, edge + 0.14), template, 1.0, 1.0) is blocked
