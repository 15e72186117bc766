"""Header switch layout generator"""

from pathlib import Path

import klayout.db as db
import pytest

from kimira.cells import hdr
from kimira.layout.cell import Template
from kimira.tech import load_rules, load_template

CASES = Path(__file__).parent / "cases" / "hdr"


@pytest.fixture(scope="module")
def template():
    return Template(load_rules(), load_template())


def read(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(cell)


def region(layout, cell, layer, datatype):
    return db.Region(cell.shapes(layout.layer(layer, datatype)))


def test_committed_switches_fit_their_budgets(tmp_path):
    for cell, budget in hdr.BUDGET.items():
        floor = hdr.build(cell, tmp_path / f"{cell}.gds", hdr.TABLE, log=print)
        assert floor.sites <= budget


def test_fingers_sit_in_the_well_half(tmp_path, template):
    floor = hdr.build("kimira__hdr_1", tmp_path / "hdr.gds", hdr.TABLE, log=print)
    layout, cell = read(tmp_path / "hdr.gds", "kimira__hdr_1")
    diff = region(layout, cell, 65, 20)
    assert diff.count() == 1
    box = diff.bbox()
    assert box.bottom >= round((template.nwell_bottom + 0.18) * 1000)
    assert box.top == round(template.p_top * 1000)
    poly = region(layout, cell, 66, 20)
    gates = (poly & diff).count()
    assert gates == floor.fingers


def test_kapwr_strip_spans_the_cell_at_the_flop_height(tmp_path, template):
    floor = hdr.build("kimira__hdr_2", tmp_path / "hdr.gds", hdr.TABLE, log=print)
    layout, cell = read(tmp_path / "hdr.gds", "kimira__hdr_2")
    strip = region(layout, cell, 69, 16).bbox()
    assert (strip.left, strip.right) == (0, round(floor.width * 1000))
    assert strip.center().y == round(template.y(template.always_on_row) * 1000)
    labels = {shape.text_string for shape in cell.shapes(layout.layer(69, 5)).each() if shape.is_text()}
    assert labels == {"KAPWR"}


def test_sources_and_drains_alternate():
    floor = hdr.Floor(Template(load_rules(), load_template()), load_rules(), 4, 1.0)
    assert [floor.region_net(index) for index in range(5)] == ["KAPWR", "VPWR", "KAPWR", "VPWR", "KAPWR"]


@pytest.mark.parametrize("name, message", [
    ("wrong_gate.csv", "gate is A"),
    ("two_rows.csv", "exactly one device row"),
    ("width_mismatch.csv", "are not 10"),
])
def test_bad_tables_fail(tmp_path, name, message):
    with pytest.raises(hdr.HeaderError, match=message):
        hdr.build("kimira__hdr_1", tmp_path / "hdr.gds", CASES / name, log=print)


def test_budget_just_met_and_just_past(tmp_path):
    floor = hdr.build("kimira__hdr_1", tmp_path / "hdr.gds", CASES / "at_budget.csv", log=print)
    assert floor.sites == 14
    with pytest.raises(hdr.HeaderError, match="15 sites, over its budget of 14"):
        hdr.build("kimira__hdr_1", tmp_path / "hdr.gds", CASES / "over_budget.csv", log=print)


def test_finger_taller_than_the_well_half_fails():
    with pytest.raises(hdr.HeaderError, match="below the n-well half's floor"):
        hdr.Floor(Template(load_rules(), load_template()), load_rules(), 9, 1.05)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        hdr.build("kimira__hdr_1", tmp_path / "hdr.gds", tmp_path / "none.csv", log=print)
