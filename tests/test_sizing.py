"""Sizing table and schematic tests"""

from pathlib import Path

import pytest

from kimira import sizing
from kimira.schematic import netlist
from kimira.spice import run_ngspice
from kimira.sizing import NFET, PFET, split_fingers

CASES = Path(__file__).parent / "cases"


# Finger split at and around each limit
@pytest.mark.parametrize("width, kind, fingers, finger", [
    (0.735, NFET, 2, 0.42),
    (0.645, NFET, 1, 0.645),
    (0.65, NFET, 1, 0.65),
    (0.655, NFET, 2, 0.42),
    (1.3, NFET, 2, 0.65),
    (0.995, PFET, 1, 0.995),
    (1.0, PFET, 1, 1.0),
    (1.005, PFET, 2, 0.505),
    (2.772, PFET, 3, 0.925),
])
def test_split_at_limits(width, kind, fingers, finger):
    assert split_fingers(width, kind) == (fingers, pytest.approx(finger, abs=1e-9))


# Fingers just below and above the smallest model bin
def test_finger_below_bin_is_raised():
    assert split_fingers(0.83, NFET) == (2, pytest.approx(0.42, abs=1e-9))


def test_finger_above_bin_is_kept():
    assert split_fingers(0.85, NFET) == (2, pytest.approx(0.425, abs=1e-9))


def test_finger_snaps_up_to_grid():
    assert split_fingers(1.262, NFET) == (2, pytest.approx(0.635, abs=1e-9))
    assert split_fingers(0.4201, PFET) == (1, pytest.approx(0.425, abs=1e-9))


@pytest.mark.parametrize("width, kind", [(0.0, NFET), (-0.42, PFET), (float("nan"), NFET), (0.42, "nokit_fet")])
def test_split_rejects_bad_input(width, kind):
    with pytest.raises(ValueError):
        split_fingers(width, kind)


# Per-stage strengths at the finger floor and just above it
def test_sum_stage_at_floor():
    widths = sizing.core_widths(3.34, 1.0, 0.5)
    assert widths[("SA1", NFET)] == pytest.approx(0.42)
    assert widths[("SA2", NFET)] == pytest.approx(0.63)
    assert widths[("SA2", PFET)] == pytest.approx(3 * 0.5 * 3.34 * 0.42)
    assert widths[("CA1", NFET)] == pytest.approx(0.84)
    sizing.check_rule(3.34, 1.0, 0.5)


def test_sum_stage_just_above_floor():
    sizing.check_rule(3.34, 1.0, 0.51)
    rows = {row["device"]: row for row in sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, 1.0, 0.51)}
    assert (rows["MNSA1"]["fingers"], rows["MNSA1"]["finger_um"]) == (1, pytest.approx(0.43))
    assert (rows["MNSA2"]["fingers"], rows["MNSA2"]["finger_um"]) == (1, pytest.approx(0.645))


def test_three_stack_split_below_floor_is_refused():
    # 0.55 gives a 0.693 um three-stack nfet, split into two fingers of 0.3465 um
    with pytest.raises(ValueError, match="sum strength 0.55: nfet_01v8 SA2"):
        sizing.check_rule(3.34, 1.0, 0.55)


@pytest.mark.parametrize("carry, sum_strength, stage", [(1.0, 0.45, "sum"), (0.45, 0.5, "carry"), (0.8, 0.5, "carry")])
def test_strength_below_floor_is_refused(carry, sum_strength, stage):
    # 0.8 gives a 0.672 um nfet, split into two fingers of 0.336 um
    with pytest.raises(ValueError, match=f"{stage} strength"):
        sizing.check_rule(3.34, carry, sum_strength)
    with pytest.raises(ValueError, match=f"{stage} strength"):
        sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, carry, sum_strength)


@pytest.mark.parametrize("carry, sum_strength", [(0.0, 0.5), (1.0, -0.5), (float("nan"), 0.5)])
def test_strength_must_be_positive(carry, sum_strength):
    with pytest.raises(ValueError, match="strength"):
        sizing.check_rule(3.34, carry, sum_strength)


@pytest.mark.parametrize("strength, nfet, pfet", [
    (1.0, (0.42, 0.15), (1.4028, 0.15)),
    (1.25, (0.525, 0.15), (1.7535, 0.15)),
    (0.75, (0.42, 0.2), (1.4028, 0.2)),
    (0.5, (0.42, 0.3), (1.4028, 0.3)),
])
def test_reference_inverter(strength, nfet, pfet):
    reference = sizing.reference_inverter(strength, 3.34)
    assert reference[NFET] == pytest.approx(nfet)
    assert reference[PFET] == pytest.approx(pfet)


# Widths of the whole cell
def test_cin_width():
    assert sizing.cin_width(3.3, 1.0) == pytest.approx(0.84 + 0.42 + 0.63)
    assert sizing.cin_width(3.3, 1.0, 1.0) == pytest.approx(2.94)


def test_cell_at_fanout_three():
    rows = {row["device"]: row for row in sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, 1.0)}
    assert len(rows) == 28
    assert (rows["MNCO"]["width_um"], rows["MNCO"]["fingers"], rows["MNCO"]["finger_um"]) == (0.63, 1, 0.63)
    assert rows["MPCO"]["fingers"] == 3
    assert rows["MNSB2"]["width_um"] == pytest.approx(0.63)
    assert rows["MPSA2"]["width_um"] == pytest.approx(3 * 0.5 * 3.34 * 0.42, abs=1e-4)
    assert rows["MPCB1"]["terminal_a"] == "cp1" and rows["MPCB1"]["terminal_b"] == "con"
    pfet = sum(row["fingers"] for row in rows.values() if row["kind"] == PFET)
    nfet = sum(row["fingers"] for row in rows.values() if row["kind"] == NFET)
    assert (nfet, pfet) == (19, 38)


def test_raised_output_nfet_keeps_the_ratio():
    rows = {row["device"]: row for row in sizing.cell_rows("kimira__mfa_1", 3.34, 6, 1, 0.5)}
    assert rows["MNCO"]["width_um"] == pytest.approx(1.47 / 6, abs=1e-4)
    assert rows["MNCO"]["finger_um"] == pytest.approx(0.42)
    assert rows["MPCO"]["width_um"] == pytest.approx(3.34 * 0.42, abs=1e-4)


def test_old_sizes_need_both_strengths_at_one():
    rows = {row["device"]: row for row in sizing.cell_rows("kimira__mfa_1", 3.3, 4, 1, 1.0, 1.0)}
    assert (rows["MNCO"]["width_um"], rows["MNCO"]["fingers"], rows["MNCO"]["finger_um"]) == (0.735, 2, 0.42)


def test_x2_doubles_only_the_output_inverters():
    single = {row["device"]: row for row in sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, 1.0)}
    double = {row["device"]: row for row in sizing.cell_rows("kimira__mfa_2", 3.34, 3, 2, 1.0)}
    for device, row in single.items():
        factor = 2 if device[2:] in ("CO", "SO") else 1
        assert double[device]["width_um"] == pytest.approx(factor * row["width_um"], abs=2e-4)


# Table round trip and loader errors
def test_table_round_trip(tmp_path):
    rows = sizing.table_rows(3.34, 3, 1.0)
    path = tmp_path / "table.csv"
    sizing.write_table(rows, path, "test")
    assert path.read_text().splitlines()[0] == "# Generated by kimira.sizing: test"
    loaded = sizing.load_table(path)
    assert [row["device"] for row in loaded] == [row["device"] for row in rows]
    assert [row["finger_um"] for row in loaded] == [row["finger_um"] for row in rows]


def test_table_missing_column_fails():
    with pytest.raises(ValueError, match="missing column finger_um"):
        sizing.load_table(CASES / "sizing_missing_column.csv")


def test_table_garbled_number_fails():
    with pytest.raises(ValueError, match="finger_um"):
        sizing.load_table(CASES / "sizing_garbled_number.csv")


def test_table_short_row_fails():
    with pytest.raises(ValueError, match="wrong count of fields"):
        sizing.load_table(CASES / "sizing_short_row.csv")


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sizing.load_table(tmp_path / "absent.csv")


# Schematic text
def test_netlist_has_one_line_per_finger():
    rows = sizing.cell_rows("kimira__mfa_1", 3.3, 4, 1, 1.0, 1.0)
    lines = netlist(rows, "kimira__mfa_1", "table.csv").splitlines()
    assert lines[0] == "* Generated by kimira.schematic from table.csv"
    assert lines[1] == ".subckt kimira__mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM"
    assert lines[-1] == ".ends"
    devices = lines[2:-1]
    assert len(devices) == 28 + 48
    assert "XMPCA1_0 cp1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.925 l=0.15" in devices
    assert "XMNCO_1 COUT con VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in devices
    assert not any(" m=" in line or " nf=" in line for line in devices)


def test_netlist_unknown_cell_fails():
    with pytest.raises(ValueError, match="nokit_cell"):
        netlist(sizing.cell_rows("kimira__mfa_1", 3.3, 4, 1, 1.0), "nokit_cell", "table.csv")


# A finger below the smallest bin stops ngspice, and the run must raise
@pytest.mark.ngspice
def test_finger_below_bin_stops_ngspice(tmp_path):
    deck = "\n".join([
        "Finger below the smallest model bin",
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "Vd d 0 1.8",
        "X1 d d 0 0 sky130_fd_pr__nfet_01v8 w=0.3675 l=0.15",
        ".control", "op", ".endc", ".end", ""])
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_ngspice(deck, tmp_path, "narrow")
