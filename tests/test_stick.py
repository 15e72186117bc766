"""Stick diagram reader"""

from pathlib import Path

import pytest

from kimira.layout.stick import StickError, check_against_table, read_stick

CASES = Path(__file__).parent / "cases" / "stick"

DEVICES = {
    "MP": {"kind": "pfet_01v8_hvt", "gate": "A", "terminal_a": "VPWR", "terminal_b": "Y", "fingers": 2},
    "MN": {"kind": "nfet_01v8", "gate": "A", "terminal_a": "VGND", "terminal_b": "Y", "fingers": 2},
    "MP2": {"kind": "pfet_01v8_hvt", "gate": "B", "terminal_a": "VPWR", "terminal_b": "Z", "fingers": 1},
    "MN2": {"kind": "nfet_01v8", "gate": "B", "terminal_a": "VGND", "terminal_b": "Z", "fingers": 1},
}


def test_good_diagram_places_a_break():
    diagram = read_stick(CASES / "good.stick", "inv_pair")
    kinds = "".join(slot.kind[0] for slot in diagram.slots)
    assert kinds == "rgrgr" + "grg" + "rgr"
    assert diagram.slots[6].net == {"p": None, "n": None}
    check_against_table(diagram, DEVICES)


def test_device_between_wrong_nets_fails():
    diagram = read_stick(CASES / "wrong_nets.stick", "inv_pair")
    with pytest.raises(StickError, match="MN at slot 1 sits between Y and VPWR"):
        check_against_table(diagram, DEVICES)


def test_missing_finger_fails():
    diagram = read_stick(CASES / "missing_finger.stick", "inv_pair")
    with pytest.raises(StickError, match="MP has 1 fingers drawn and 2 in the table"):
        check_against_table(diagram, DEVICES)


def test_shared_column_with_two_gates_fails():
    devices = dict(DEVICES)
    devices["MN"] = dict(DEVICES["MN"], gate="B")
    diagram = read_stick(CASES / "good.stick", "inv_pair")
    with pytest.raises(StickError, match="joins gates"):
        check_against_table(diagram, devices)


def test_mismatched_join_fails():
    with pytest.raises(StickError, match="starts with Z on p but the row before ends with Y"):
        read_stick(CASES / "bad_join.stick", "inv_pair")


def test_unequal_lines_fail():
    with pytest.raises(StickError, match="5 p tokens and 3 n tokens"):
        read_stick(CASES / "short_n.stick", "inv_pair")


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(StickError, match="no such stick file"):
        read_stick(tmp_path / "none.stick", "inv_pair")
    with pytest.raises(StickError, match="no section for cell nocell"):
        read_stick(CASES / "good.stick", "nocell")
