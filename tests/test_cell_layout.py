"""Stick-diagram cell generator"""

from pathlib import Path

import klayout.db as db
import pytest

from kimira.cells import mfa, rdfxtp
from kimira.layout.cell import Plan, Style, Template, build
from kimira.layout.stick import StickError, read_stick
from kimira.sizing import load_table
from kimira.tech import load_layers, load_rules, load_template

CASES = Path(__file__).parent / "cases" / "stick"
STICK = CASES / "nor_tail.stick"


@pytest.fixture(scope="module")
def template():
    return Template(load_rules(), load_template())


def device(kind, gate, first, second, fingers=1, finger=0.42):
    return {"kind": kind, "gate": gate, "terminal_a": first, "terminal_b": second,
            "fingers": fingers, "finger_um": finger}


def nor_devices():
    p, n = "pfet_01v8_hvt", "nfet_01v8"
    return {"MPA": device(p, "A", "KAPWR", "x"), "MPB": device(p, "B", "x", "Y"),
            "MNA": device(n, "A", "VGND", "Y"), "MNB": device(n, "B", "Y", "VGND"),
            "MPI": device(p, "Y", "VPWR", "Z"), "MNI": device(n, "Y", "VGND", "Z")}


def table(path, devices):
    lines = ["cell,device,kind,gate,terminal_a,terminal_b,bulk,stack,width_um,fingers,finger_um"]
    for name, row in devices.items():
        bulk = "VPB" if row["kind"].startswith("p") else "VNB"
        lines.append(f"nor_tail,{name},{row['kind']},{row['gate']},{row['terminal_a']},{row['terminal_b']},"
                     f"{bulk},1,{row['finger_um'] * row['fingers']},{row['fingers']},{row['finger_um']}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Contactless inner nodes
def test_shared_node_takes_no_stub(template):
    plan = Plan(template, read_stick(STICK, "nor_tail"), nor_devices(), {"x"})
    assert "x" not in {net for _, net, _ in plan.regions}
    assert "x" in {net for _, net, _ in Plan(template, read_stick(STICK, "nor_tail"), nor_devices()).regions}


def test_node_of_a_two_finger_device_needs_a_contact(template):
    devices = nor_devices()
    devices["MPA"]["fingers"] = 2
    with pytest.raises(StickError, match="inner net x touches 2 gates of its region and 3 device fingers"):
        Plan(template, read_stick(STICK, "nor_tail"), devices, {"x"})


def test_node_that_drives_a_gate_needs_a_contact(template):
    devices = nor_devices()
    devices["MNI"]["gate"] = "x"
    with pytest.raises(StickError, match="and drives gates, so it needs a contact"):
        Plan(template, read_stick(STICK, "nor_tail"), devices, {"x"})


def test_node_in_two_regions_needs_a_contact(template):
    with pytest.raises(StickError, match="inner net Y is drawn as 2 diffusion regions"):
        Plan(template, read_stick(STICK, "nor_tail"), nor_devices(), {"Y"})


def test_unknown_contactless_net_fails(template):
    with pytest.raises(StickError, match="inner net w is drawn as 0 diffusion regions"):
        Plan(template, read_stick(STICK, "nor_tail"), nor_devices(), {"w"})


# Gate contact rows, whose npc band must clear the stub contacts
def test_gate_rows_clear_the_stub_contacts(template):
    npc = 0.085 + 0.1
    n_top = 0.34 - 0.085 + 0.08 + 0.17
    p_bottom = 2.38 + 0.085 - 0.08 - 0.17
    assert template.gate_rows == [5, 6, 7, 8, 9, 10, 11]
    assert template.y(5) - npc - n_top >= 0.09 - 1e-9
    assert template.y(4) - npc - n_top < 0.09
    assert p_bottom - template.y(11) - npc >= 0.09 - 1e-9
    assert p_bottom - template.y(12) - npc < 0.09


# The KAPWR strip
def test_always_on_row(template):
    assert template.always_on_row == 13
    assert template.y(template.always_on_row) == pytest.approx(2.21)


def test_strip_and_vias(tmp_path):
    out = tmp_path / "nor_tail.gds"
    style = Style(pins=("A", "B", "Z"), contactless=frozenset({"x"}), always_on=True)
    width = build("nor_tail", out, STICK, table(tmp_path / "table.csv", nor_devices()), style, log=lambda _: None)
    layout = db.Layout()
    layout.read(str(out))
    layers = load_layers()
    cell = layout.top_cell()

    def region(name, purpose="drawing"):
        return db.Region(cell.shapes(layout.layer(*layers.layer(name, purpose))))

    strip = region("met2")
    assert strip.count() == 1
    assert strip.bbox() == db.Box(0, 2080, round(width * 1000), 2340)
    assert (region("met2", "pin") ^ strip).is_empty()
    # One via for the one KAPWR region, none for the VPWR region
    vias = region("via")
    assert vias.count() == 1
    assert vias.bbox().center().y == 2210
    labels = [shape.text_string for shape in cell.shapes(layout.layer(*layers.layer("met2", "label"))).each()]
    assert labels == ["KAPWR"]


@pytest.mark.parametrize("always_on, message", [(False, "KAPWR regions need an always-on cell"),
                                                (True, "KAPWR regions are missing")])
def test_always_on_must_match_the_diagram(tmp_path, always_on, message):
    devices = nor_devices()
    if always_on:
        devices["MPA"]["terminal_a"] = "VPWR"
        text = STICK.read_text().replace("p  KAPWR MPA", "p  VPWR MPA")
        stick = tmp_path / "plain.stick"
        stick.write_text(text)
    else:
        stick = STICK
    style = Style(pins=("A", "B", "Z"), contactless=frozenset({"x"}), always_on=always_on)
    with pytest.raises(StickError, match=message):
        build("nor_tail", tmp_path / "out.gds", stick, table(tmp_path / "table.csv", devices), style,
              log=lambda _: None)


# The block's KAPWR strip lies over the p contact row, so gate-less pins take the n stub in every cell
@pytest.mark.parametrize("always_on", [True, False])
def test_pin_without_a_gate_sits_on_the_n_stub(tmp_path, always_on):
    devices, stick = nor_devices(), STICK
    if not always_on:
        devices["MPA"]["terminal_a"] = "VPWR"
        stick = tmp_path / "plain.stick"
        stick.write_text(STICK.read_text().replace("p  KAPWR MPA", "p  VPWR MPA"))
    out = tmp_path / "nor_tail.gds"
    style = Style(pins=("A", "B", "Z"), contactless=frozenset({"x"}), always_on=always_on)
    build("nor_tail", out, stick, table(tmp_path / "table.csv", devices), style, log=lambda _: None)
    layout = db.Layout()
    layout.read(str(out))
    index = layout.layer(*load_layers().layer("li1", "label"))
    places = {shape.text_string: shape.text_trans.disp.y for shape in layout.top_cell().shapes(index).each()}
    assert places["Z"] == 510


# A pin net's met1 is part of the pin, with a label on it
def test_met1_of_a_pin_net_is_pin(tmp_path):
    out = tmp_path / "kimira__mfa_1.gds"
    build("kimira__mfa_1", out, mfa.STICK, mfa.TABLE, mfa.STYLE, log=lambda _: None)
    layout = db.Layout()
    layout.read(str(out))
    layers = load_layers()
    cell = layout.top_cell()
    met1 = db.Region(cell.shapes(layout.layer(*layers.layer("met1", "drawing"))))
    pins = db.Region(cell.shapes(layout.layer(*layers.layer("met1", "pin"))))
    labels = {shape.text_string: shape.text_trans.disp for shape in
              cell.shapes(layout.layer(*layers.layer("met1", "label"))).each()}
    assert "SUM" in labels
    point = labels["SUM"]
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    sum_met1 = met1.interacting(probe)
    assert sum_met1.count() == 1
    assert (pins.interacting(probe) ^ sum_met1).is_empty()
    # The pin stays clear of the rails
    assert all(box.top < 2720 - 240 and box.bottom > 240 for box in (polygon.bbox() for polygon in pins.interacting(probe).each()))


def test_pin_without_a_stub_fails(tmp_path):
    style = Style(pins=("A", "x"), contactless=frozenset({"x"}), always_on=True)
    with pytest.raises(StickError, match="pin x has no gate and no n contact stub"):
        build("nor_tail", tmp_path / "out.gds", STICK, table(tmp_path / "table.csv", nor_devices()), style,
              log=lambda _: None)


# The committed cells
def test_adders_have_no_met2():
    assert not mfa.STYLE.always_on
    assert mfa.STYLE.contactless == frozenset({"cn1", "sn2"})


def test_flop_table_and_diagram_agree(template):
    devices = {row["device"]: row for row in load_table(rdfxtp.TABLE) if row["cell"] == "kimira__rdfxtp_1"}
    plan = Plan(template, read_stick(rdfxtp.STICK, "kimira__rdfxtp_1"), devices, rdfxtp.STYLE.contactless)
    assert len(devices) == 28
    supplies = {device["terminal_a"] for device in devices.values() if device["kind"].startswith("pfet")}
    assert supplies >= {"KAPWR", "VPWR"}
    assert plan.count == 47


# Diffusion of each side lies only under columns that hold a finger of that side
@pytest.mark.parametrize("cell", ["kimira__mfa_1", "kimira__mfa_2"])
def test_adders_have_no_diffusion_under_the_other_sides_columns(template, cell):
    devices = {row["device"]: row for row in load_table(mfa.TABLE) if row["cell"] == cell}
    plan = Plan(template, read_stick(mfa.STICK, cell), devices, mfa.STYLE.contactless)
    empty = [(slot.index, side) for slot in plan.slots if slot.kind == "gate"
             for side in ("n", "p") if not slot.device[side] and plan.has_diffusion(side, slot.index)]
    assert empty == []
    # Every column holds a pfet, so the p side is one strip
    assert all(slot.device["p"] for slot in plan.slots if slot.kind == "gate")


def test_diffusion_under_an_empty_column_is_seen(template, tmp_path):
    # The n line runs VGND under the pfet-only column, as the first drawn adder did
    devices = {row["device"]: row for row in load_table(mfa.TABLE) if row["cell"] == "kimira__mfa_1"}
    text = mfa.STICK.read_text()
    stick = tmp_path / "merged.stick"
    stick.write_text(text.replace("n  VGND .     .   .     VGND MNCA2", "n  VGND .     VGND .     VGND MNCA2", 1))
    plan = Plan(template, read_stick(stick, "kimira__mfa_1"), devices, mfa.STYLE.contactless)
    assert any(not slot.device["n"] and plan.has_diffusion("n", slot.index)
               for slot in plan.slots if slot.kind == "gate")
