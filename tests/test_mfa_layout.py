"""Adder layout generator"""

import klayout.db as db
import pytest

from kimira.layout.cell import Template, landing_blocked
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


# Plans built from small stick diagrams
from pathlib import Path

from kimira.layout.cell import Plan, _distance
from kimira.layout.stick import StickError, read_stick

CASES = Path(__file__).parent / "cases" / "stick"


def devices(wide, narrow):
    def row(kind, gate, rail, out, finger):
        return {"kind": kind, "gate": gate, "terminal_a": rail, "terminal_b": out, "fingers": 1, "finger_um": finger}
    return {
        "MPW": row("pfet_01v8_hvt", "A", "VPWR", "Y", wide),
        "MNW": row("nfet_01v8", "A", "VGND", "Y", 0.42),
        "MPN": row("pfet_01v8_hvt", "B", "VPWR", "Z", narrow),
        "MNN": row("nfet_01v8", "B", "VGND", "Z", 0.42),
    }


@pytest.mark.parametrize("wide, narrow", [(0.94, 0.845), (0.845, 0.94)])
def test_step_takes_the_narrower_width(template, wide, narrow):
    plan = Plan(template, read_stick(CASES / "step.stick", "step_pair"), devices(wide, narrow))
    heights = plan.height["p"]
    assert heights[2] == wide
    assert heights[3] == min(wide, narrow)
    assert heights[4] == narrow


def test_widths_meeting_at_one_region_fail(template):
    with pytest.raises(StickError, match="finger widths"):
        Plan(template, read_stick(CASES / "clash.stick", "step_pair"), devices(0.94, 0.845))


def test_contact_rows_keep_licon_14_and_licon_9(template):
    plan = Plan(template, read_stick(CASES / "step.stick", "step_pair"), devices(0.94, 0.845))
    boxes = plan.diffusion_boxes("n") + plan.diffusion_boxes("p")
    for group in plan.groups:
        assert group.rows
        x = template.x(group.pad)
        for row in group.rows:
            y = template.y(row)
            licon = (x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            assert min(_distance(licon, box) for box in plan.diffusion_boxes("n")) >= 0.19 - 1e-9
            assert min(_distance(licon, box) for box in plan.diffusion_boxes("p")) >= 0.235 - 1e-9
    assert boxes


@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 1, 1), (1.2, 0, 2, 1), 0.2),
    ((1.2, 0, 2, 1), (0, 0, 1, 1), 0.2),
    ((0, 0, 1, 1), (1.3, 1.4, 2, 2), 0.5),
    ((0, 0, 1, 1), (0.5, 0.5, 2, 2), 0.0),
])
def test_distance(first, second, expected):
    assert _distance(first, second) == pytest.approx(expected)


# Contact placement that must back-track
def crowded_devices():
    def row(gate, first, second, fingers):
        return {"kind": "pfet_01v8_hvt", "gate": gate, "terminal_a": first, "terminal_b": second,
                "fingers": fingers, "finger_um": 0.705}
    return {"MQ": row("Q", "VPWR", "q", 1), "MX1": row("X", "n0", "n1", 1), "MY": row("Y", "n1", "n2", 2),
            "MZ": row("Z", "n1", "n3", 2), "MW": row("W", "n1", "n4", 2), "MX2": row("X", "n1", "n5", 1)}


def test_crowded_groups_back_track(template):
    plan = Plan(template, read_stick(CASES / "crowded.stick", "crowded"), crowded_devices())
    pads = [group.pad for group in plan.groups]
    assert [group.net for group in plan.groups] == ["Q", "X", "Y", "Z", "W", "X"]
    # The first X contact sits in the break's gap, two columns from its own poly
    assert pads[1] == plan.groups[1].slots[0] - 2
    assert all(later - earlier >= 4 for earlier, later in zip(pads, pads[1:]))


def test_crowded_groups_without_a_gap_fail(template, tmp_path):
    # Joined to the lead unit, the first X group has no gap and no column of its own two slots from Q
    text = (CASES / "crowded.stick").read_text().replace("break\n", "").replace("p  n0 MX1", "p  q  MX1")
    stick = tmp_path / "joined.stick"
    stick.write_text(text)
    devices = crowded_devices()
    devices["MX1"]["terminal_a"] = "q"
    with pytest.raises(StickError, match="gate group X at slots 3..3 has no room for a contact"):
        Plan(template, read_stick(stick, "crowded"), devices)


from kimira.layout.cell import RouteError, _widen_pins
from kimira.layout.canvas import Canvas


class _Grid:
    """A template stand-in whose slot i and row j lie at (i, j) um."""

    def x(self, i):
        return float(i)

    def y(self, j):
        return float(j)


def test_pin_takes_its_whole_li1_shape():
    canvas = Canvas("kimira__pins_1")
    canvas.box("li1", 0.5, 0.9, 3.5, 1.1)
    canvas.box("li1", 2.9, 1.1, 3.1, 2.5)
    canvas.box("li1", 5.0, 0.9, 5.5, 1.1)
    canvas.box("li1", 0.915, 0.915, 1.085, 1.085, "pin")
    canvas.merge()
    _widen_pins(canvas, _Grid(), {"A": (1, 1)})
    pin = canvas.region("li1", "pin")
    assert (pin ^ canvas.region("li1").interacting(db.Region(db.Box(1000, 1000, 1001, 1001)))).is_empty()
    assert pin.area() == 3000 * 200 + 200 * 1400


def test_pin_off_li1_fails():
    canvas = Canvas("kimira__pins_1")
    canvas.box("li1", 0.5, 0.9, 3.5, 1.1)
    with pytest.raises(RouteError, match="pin B lies on 0 li1 shapes"):
        _widen_pins(canvas, _Grid(), {"B": (4, 2)})
