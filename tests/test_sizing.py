"""Sizing table and schematic tests"""

from pathlib import Path

import pytest

from kimira import sizing
from kimira.schematic import netlist
from kimira.spice import run_ngspice
from kimira.sizing import NFET, PFET, split_fingers
from kimira.study import widths as stack_widths

CASES = Path(__file__).parent / "cases"


# Finger split at and around each limit
@pytest.mark.parametrize("width, kind, fingers, finger", [
    (0.735, NFET, 2, 0.42),
    (0.645, NFET, 1, 0.645),
    (0.65, NFET, 1, 0.65),
    (0.655, NFET, 2, 0.42),
    (1.3, NFET, 2, 0.65),
    (0.97, PFET, 1, 0.97),
    (0.975, PFET, 1, 0.975),
    (0.98, PFET, 2, 0.49),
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


# Measured fingers of each stage
@pytest.fixture(scope="module")
def widths():
    return stack_widths.load_table(stack_widths.TABLE)


def rows_of(widths, fanout=3, drive=1, carry=1.0, sum_strength=0.4, cell="kimira__mfa_1"):
    return {row["device"]: row for row in sizing.cell_rows(cell, 3.34, fanout, drive, carry, sum_strength, widths)}


def test_core_fingers_at_the_chosen_point(widths):
    fingers = sizing.core_fingers(widths, 1.0, 0.4)
    assert fingers[("CA1", NFET)] == (1, pytest.approx(0.65))
    assert fingers[("CC", PFET)] == (3, pytest.approx(0.975))
    assert fingers[("SA1", NFET)] == (1, pytest.approx(0.46))
    assert fingers[("SA2", NFET)] == (1, pytest.approx(0.63))
    assert fingers[("SCO", PFET)] == (2, pytest.approx(0.96))
    assert fingers[("SC2", PFET)] == (3, pytest.approx(0.975))


@pytest.mark.parametrize("carry, sum_strength, words", [
    (1.0, 0.3, "sum strength 0.3 is refused"),
    (0.8, 0.4, "no carry nfet_01v8 2-stack at strength 0.8"),
])
def test_refused_or_unmeasured_strength_fails(widths, carry, sum_strength, words):
    with pytest.raises(ValueError, match=words):
        sizing.cell_rows("kimira__mfa_1", 3.34, 3, 1, carry, sum_strength, widths)


@pytest.mark.parametrize("strength, nfet, pfet", [
    (1.0, (0.42, 0.15), (1.4028, 0.15)),
    (1.25, (0.525, 0.15), (1.7535, 0.15)),
    (0.75, (0.42, 0.2), (1.4028, 0.2)),
    (0.4, (0.42, 0.375), (1.4028, 0.375)),
])
def test_reference_inverter(strength, nfet, pfet):
    reference = sizing.reference_inverter(strength, 3.34)
    assert reference[NFET] == pytest.approx(nfet)
    assert reference[PFET] == pytest.approx(pfet)


@pytest.mark.parametrize("strength", [0.0, -0.5, float("nan")])
def test_strength_must_be_positive(strength):
    with pytest.raises(ValueError, match="strength"):
        sizing.reference_inverter(strength, 3.34)


# Widths of the whole cell
def test_cin_width(widths):
    assert sizing.cin_width(sizing.core_fingers(widths, 1.0, 0.4)) == pytest.approx(0.65 + 0.46 + 0.63)


def test_cell_at_fanout_three(widths):
    rows = rows_of(widths)
    assert len(rows) == 28
    assert (rows["MNCO"]["width_um"], rows["MNCO"]["fingers"], rows["MNCO"]["finger_um"]) == (0.58, 1, 0.58)
    assert (rows["MPCO"]["fingers"], rows["MPCO"]["finger_um"]) == (2, 0.975)
    assert rows["MPCB1"]["terminal_a"] == "cp1" and rows["MPCB1"]["terminal_b"] == "con"
    pfet = sum(row["fingers"] for row in rows.values() if row["kind"] == PFET)
    nfet = sum(row["fingers"] for row in rows.values() if row["kind"] == NFET)
    assert (nfet, pfet) == (14, 36)


def test_raised_output_nfet_keeps_the_ratio(widths):
    rows = rows_of(widths, fanout=6)
    assert rows["MNCO"]["width_um"] == pytest.approx(1.74 / 6, abs=1e-4)
    assert rows["MNCO"]["finger_um"] == pytest.approx(0.42)
    assert rows["MPCO"]["width_um"] == pytest.approx(3.34 * 0.42, abs=1e-4)


def test_x2_doubles_only_the_output_inverters(widths):
    single = rows_of(widths)
    double = rows_of(widths, drive=2, cell="kimira__mfa_2")
    for device, row in single.items():
        factor = 2 if device[2:] in ("CO", "SO") else 1
        assert double[device]["width_um"] == pytest.approx(factor * row["width_um"], abs=2e-3)


# One finger width for fingers within the tolerance of the widest
def aligned(first, second, kind=PFET):
    rows = [{"kind": kind, "fingers": 1, "finger_um": first, "width_um": first},
            {"kind": kind, "fingers": 1, "finger_um": second, "width_um": second}]
    return [row["finger_um"] for row in sizing.align_fingers(rows)]


@pytest.mark.parametrize("narrow, raised", [(0.946, True), (0.945, False)])
def test_alignment_at_the_tolerance(narrow, raised):
    # 0.975 less 3% is 0.94575
    assert aligned(0.975, narrow) == ([0.975, 0.975] if raised else [0.975, narrow])
    assert aligned(narrow, 0.975) == ([0.975, 0.975] if raised else [narrow, 0.975])


def test_alignment_keeps_kinds_apart():
    rows = [{"kind": NFET, "fingers": 1, "finger_um": 0.64, "width_um": 0.64},
            {"kind": PFET, "fingers": 1, "finger_um": 0.975, "width_um": 0.975}]
    assert [row["finger_um"] for row in sizing.align_fingers(rows)] == [0.64, 0.975]


# Width in sites against the budgets (review row M3)
def test_chosen_point_fits_its_budget(widths):
    rows = sizing.table_rows(3.34, 3, 1.0, 0.4, widths)
    # 36 fingers of 0.43 um and two 0.475 um strip ends are 16.43 um, 35.7 sites
    assert sizing.sites(rows, "kimira__mfa_1") == 36
    assert sizing.sites(rows, "kimira__mfa_2") == 40
    sizing.check_budget(rows)


def test_carry_above_one_is_over_budget(widths):
    rows = sizing.table_rows(3.34, 3, 1.25, 0.4, widths)
    assert sizing.sites(rows, "kimira__mfa_1") > sizing.BUDGET["kimira__mfa_1"]
    with pytest.raises(ValueError, match="kimira__mfa_1 needs about 45 sites, over its budget of 36"):
        sizing.check_budget(rows)


def test_width_step_counts_as_a_break(widths):
    # At fan-out 4 the output pfets are 0.725 um, too narrow to join the 0.975 um strip
    rows = sizing.table_rows(3.34, 4, 1.0, 0.4, widths)
    assert sizing.sites(rows, "kimira__mfa_1") == 37


def test_sites_of_an_unknown_cell_fail(widths):
    with pytest.raises(ValueError, match="nokit_cell"):
        sizing.sites(sizing.table_rows(3.34, 3, 1.0, 0.4, widths), "nokit_cell")


# Table round trip and loader errors
def test_table_round_trip(tmp_path, widths):
    rows = sizing.table_rows(3.34, 3, 1.0, 0.4, widths)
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
def test_netlist_has_one_line_per_finger(widths):
    rows = list(rows_of(widths, drive=2, cell="kimira__mfa_2").values())
    lines = netlist(rows, "kimira__mfa_2", "table.csv").splitlines()
    assert lines[0] == "* Generated by kimira.schematic from table.csv"
    assert lines[1] == ".subckt kimira__mfa_2 A B CIN VGND VNB VPB VPWR COUT SUM"
    assert lines[-1] == ".ends"
    devices = lines[2:-1]
    assert len(devices) == 16 + 40
    assert "XMPCA1_0 cp1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.975 l=0.15" in devices
    assert "XMNCO_1 COUT con VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15" in devices
    assert not any(" m=" in line or " nf=" in line for line in devices)


def test_netlist_unknown_cell_fails(widths):
    with pytest.raises(ValueError, match="nokit_cell"):
        netlist(list(rows_of(widths).values()), "nokit_cell", "table.csv")


# A finger below the smallest bin stops ngspice, and the run must raise. The deck loads
# only the transistor models of the tt corner (0.4 s, against 10 s for the whole library),
# and the same deck at 0.42 um runs, so the narrow finger alone makes it fail.
FET_MODELS = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "models_global.spice", "models_fet.spice"]


def fet_deck(width):
    combined = "$PDK_ROOT/sky130A/libs.tech/combined"
    return "\n".join(
        [f"Finger of {width} um", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
         ".param process_mc_factor=1 mismatch_factor=1"]
        + [f".include {combined}/continuous/{name}" for name in FET_MODELS]
        + [f".include {combined}/corners/tt.spice", "Vd d 0 1.8",
           f"X1 d d 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15", ".control", "op", ".endc", ".end", ""])


@pytest.mark.ngspice
def test_finger_below_bin_stops_ngspice(tmp_path):
    run_ngspice(fet_deck(0.42), tmp_path, "smallest")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_ngspice(fet_deck(0.3675), tmp_path, "narrow")
    assert "could not find a valid modelname" in (tmp_path / "narrow.log").read_text()
