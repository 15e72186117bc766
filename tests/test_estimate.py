"""Estimated parasitics tests"""

from pathlib import Path

import pytest

from kimira import sizing
from kimira.study import estimate

CASES = Path(__file__).parent / "cases"


# Wiring read from an extraction
def test_wiring_by_hand():
    wiring = estimate.extracted_wiring(CASES / "estimate_small.spice")
    assert wiring == {"A": pytest.approx(1.5e-15), "Y": pytest.approx(1.2e-15)}


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError, match="capacitance '0.5x-15' is not a number"):
        estimate.extracted_wiring(CASES / "estimate_garbled.spice")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        estimate.extracted_wiring(tmp_path / "absent.spice")


def test_extraction_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt bare A VGND\n.ends\n")
    with pytest.raises(ValueError, match="no capacitors"):
        estimate.extracted_wiring(path)


# Calibration against the nets of the sizing rows
def drawn_rows():
    return sizing.load_table(estimate.TABLE)


def test_connections_of_the_drawn_cell():
    # A has 4 nfet and 11 pfet fingers, CIN 3 and 8
    counts = estimate.connections(drawn_rows(), "kimira__mfa_1")
    assert counts["A"] == 15 and counts["CIN"] == 11 and counts["COUT"] == 3
    assert "VPWR" not in counts


def test_calibration_with_a_foreign_net_fails():
    with pytest.raises(ValueError, match="nets Y are not in the sizing rows"):
        estimate.calibrate(CASES / "estimate_small.spice", drawn_rows(), "kimira__mfa_1")


def test_committed_calibration_reads():
    table = estimate.load_calibration()
    assert set(table) == set(estimate.connections(drawn_rows(), "kimira__mfa_1"))
    cin = next(line for line in estimate.CALIBRATION.read_text().splitlines() if line.startswith("CIN,"))
    assert table["CIN"] == pytest.approx(float(cin.split(",")[2]) / 11, rel=1e-3)


def test_garbled_calibration_fails():
    with pytest.raises(ValueError, match="ff_per_connection '0.3z003' is not a number"):
        estimate.load_calibration(CASES / "wirecap_garbled.csv")


def test_calibration_missing_column_fails():
    with pytest.raises(ValueError, match="missing column ff_per_connection"):
        estimate.load_calibration(CASES / "wirecap_missing_column.csv")


# Estimated netlist
def test_half_region_from_the_rules():
    # poly 0.15, two licon.11 gaps of 0.055 and a 0.17 licon give a 0.43 um pitch
    assert estimate.half_region_um() == pytest.approx((0.43 - 0.15) / 2)


def test_netlist_geometry_and_wiring():
    rows = drawn_rows()
    calibration = {net: 0.1 for net in estimate.connections(rows, "kimira__mfa_1")}
    text = estimate.netlist(rows, "kimira__mfa_1", calibration, "table.csv")
    lines = text.splitlines()
    assert lines[0] == "* Estimated parasitics by kimira.study.estimate from table.csv"
    # Half of a 0.28 um region: 0.14 x 0.65 um, and a perimeter of 0.65 + 2 x 0.14 um
    assert "XMNCA1_0 cn1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.091 pd=0.93 ps=0.93" in lines
    counts = estimate.connections(rows, "kimira__mfa_1")
    assert f"Cwire_CIN CIN VGND {0.1 * counts['CIN']:.5g}f" in lines
    assert sum(line.startswith("X") for line in lines) == 50


def test_net_missing_from_calibration_fails():
    rows = drawn_rows()
    with pytest.raises(ValueError, match="the wiring calibration has no nets"):
        estimate.netlist(rows, "kimira__mfa_1", {"A": 0.1}, "table.csv")
